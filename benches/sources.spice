* bench sources and loads shared by the whole-mixer benches

vsupply vdd 0 {vdd}
xdut vdd 0 rfp rfn lo ifp ifn iref en lbm_mixer

* RF SOURCE
* 50 ohm per side, the two halves of a 100 ohm differential source
rsourcep sourcep rfp 50
rsourcen sourcen rfn 50

* LO CLOCK
* Period and width stay expressions: a typed 1.1364 ns puts every IF line 28 kHz off the grid.
vlo losource 0 pulse(0 {vdd} 0 30p 30p {0.5/880e6-30p} {1/880e6})
rlo losource lo 50

* IF LOAD
* 1 kohm per side to a floating midpoint draws no common-mode current, like the next filter
rloadp ifp ifmid 1k
rloadn ifn ifmid 1k
cloadp ifp 0 1p
cloadn ifn 0 1p
