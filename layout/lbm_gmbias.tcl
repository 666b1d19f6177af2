# All figures are in um. NMOS at the bottom, PMOS above in one n-well, Ccomp on the right; the replica sits at the
# right of the circuit, next to gate_bias.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# DEVICES

# Mreplica is one of the core's M1/M2 units, Rreplica RS at one sixth of its width, both in the core's orientation.
device replica_unit sg13_lv_nmos w 4 l 0.13 nf 2 conn_gates 1
device replica_resistor rppd w 2 l 5.7 bar 0 guard 0
# Above l 0.13 the generator's full-length Metal2 stripes end 0.105 um from the gate straps (M2.b): shorten them.
device amp_half sg13_lv_pmos w 8 l 2 nf 2 conn_gates 1 viasrc 80 viadrn 80
device bleed sg13_lv_pmos w 4 l 0.5 nf 4 conn_gates 1 viasrc 80 viadrn 80
device bias sg13_lv_pmos w 4 l 0.5 nf 3 conn_gates 1 viasrc 80 viadrn 80
device tail sg13_lv_pmos w 2 l 0.5 nf 1 conn_gates 1 viasrc 80 viadrn 80
device feed sg13_lv_pmos w 3.65 l 1 nf 2 conn_gates 1 viasrc 80 viadrn 80
device diode sg13_lv_pmos w 2 l 0.13 nf 1 conn_gates 1
device sink sg13_lv_nmos w 4 l 4 nf 2 conn_gates 1 viasrc 80 viadrn 80
device nbias sg13_lv_nmos w 4 l 4 nf 1 conn_gates 1 viasrc 80 viadrn 80
# The loads' 0.5 um fingers leave no room for Metal2 stripes: one gate strap below, drains taken up on Metal1.
device load sg13_lv_nmos w 0.5 l 4 nf 1 conn_gates 1 topc 0 viasrc 0 viadrn 0
device off sg13_lv_nmos w 1 l 0.13 nf 1 conn_gates 1
device bias_resistor rppd w 0.5 l 17.2 bar 0 guard 0
device sink_resistor rppd w 1 l 17.2 bar 0 guard 0
device compensation cap_cmim w 25.8 l 25.8

cellname create lbm_gmbias
load lbm_gmbias

# FLOORPLAN

set width 57.5
set y_vss 0.8
set y_vdd 31.6
set y_nmos 8.2
set y_ntap 15.0
set y_small 18.6
set y_amp 26.2
set well_bottom 14.2
set well_top 32.4

# Risers on Metal4
set x_ibias 1.0
set x_disable 2.0
set x_nbias 2.4
set x_tail 8.76
set x_reference 13.0
set x_amp_mirror 20.6
set x_replica_drain 22.8
set x_vdd 27.3
set x_gate_bias 28.6
set x_pin_gate_bias 55.0

# SUPPLY RAILS
# vss: substrate tie along the bottom under a Metal3 rail; vdd: Metal3 rail over the top n-well tie.

hwire psd 0.5 57.0 $y_vss 0.6
hwire psc 0.7 56.8 $y_vss 0.3
hwire m1 0.6 56.9 $y_vss 0.3
hwire m3 0.0 $width $y_vss 1.0
foreach x {3.0 7.0 11.0 15.0 18.0 25.0 32.0 37.0 45.0 50.0} { stack $x $y_vss 1 3 }
pin vss m3 0.3 $y_vss

rect nwell 0.3 $well_bottom 29.3 $well_top
foreach y [list $y_ntap $y_vdd] {
    hwire nsd 0.8 28.8 $y 1.0
    hwire nsc 1.0 28.6 $y 0.3
    hwire m1 0.9 28.7 $y 0.3
}
hwire m3 0.0 $width $y_vdd 1.0
foreach x {3.0 10.0 17.0 24.0} { stack $x $y_vdd 1 3 }
stack $x_vdd $y_ntap 1 4
vwire m4 $x_vdd [expr {$y_ntap - 0.2}] [expr {$y_vdd + 0.2}] 0.4
cut via3 $x_vdd $y_vdd
pin vdd m3 0.3 $y_vdd

# RESISTORS
# Rbias and Rsink lie along the bottom, their vss ends at opposite sides so that each reaches the tie on Metal1.

set y_bias_resistor 2.4
set y_sink_resistor 4.0
place bias_resistor 10.5 $y_bias_resistor 90
place sink_resistor 12.0 $y_sink_resistor 90
# Rbias's 0.5 um heads hold too little Metal2 (M2.d).
foreach x {1.66 19.34} { rect m2 [expr {$x - 0.185}] [expr {$y_bias_resistor - 0.25}] [expr {$x + 0.185}] [expr {$y_bias_resistor + 0.25}] }
vwire m1 1.62 $y_vss $y_bias_resistor 0.3
vwire m1 20.88 $y_vss $y_sink_resistor 0.3

set y_replica_resistor 5.2
set x_replica 27.0
place replica_resistor $x_replica $y_replica_resistor
vwire m1 $x_replica $y_vss [expr {$y_replica_resistor - 3.13}] 0.3

# NBIAS AND SINK
# Msink's middle stripe is its drain (reference), its outer stripes its sources.

set x_sink 5.6
set x_nbias_device 14.0
place sink $x_sink $y_nmos
place nbias $x_nbias_device $y_nmos
set y_sources [expr {$y_nmos - 1.2}]
set y_reference [expr {$y_nmos + 0.8}]
set y_nbias_track [expr {$y_nmos + 2.22}]

# sink_source to Rsink's left end
foreach dx {-4.38 4.38} { cut via2 [expr {$x_sink + $dx}] $y_sources }
hwire m3 1.07 10.13 $y_sources 0.2
cut via2 3.12 $y_sink_resistor
vwire m3 3.12 [expr {$y_sink_resistor - 0.15}] [expr {$y_sources + 0.1}] 0.3

# nbias_source to Rbias's right end
cut via2 [expr {$x_nbias_device + 2.19}] $y_sources
hwire m3 [expr {$x_nbias_device + 2.0}] 19.53 $y_sources 0.2
cut via2 19.38 $y_bias_resistor
vwire m3 19.38 [expr {$y_bias_resistor - 0.15}] [expr {$y_sources + 0.1}] 0.3

# nbias: Mnbias's drain joins its gate strap; the strap track takes Msink's gate and Mfeed's drain
# The strap's via bumps stand 0.2 um from a 0.2 um bridge (M2.b): fill the gap within the strap.
rect m2 [expr {$x_nbias_device - 2.29}] [expr {$y_nmos + 1.5}] [expr {$x_nbias_device - 2.09}] [expr {$y_nbias_track + 0.145}]
rect m2 [expr {$x_nbias_device - 2.29}] [expr {$y_nbias_track - 0.145}] [expr {$x_nbias_device - 1.8}] [expr {$y_nbias_track + 0.145}]
cut via2 $x_sink $y_nbias_track
cut via2 $x_nbias_device $y_nbias_track
hwire m3 1.0 16.4 $y_nbias_track 0.2
cut via3 $x_nbias $y_nbias_track

# reference from Msink's drain to its riser
cut via2 $x_sink $y_reference
hwire m3 [expr {$x_sink - 0.15}] [expr {$x_reference + 0.15}] $y_reference 0.2
cut via3 $x_reference $y_reference

# LOADS AND POWER-DOWN

set x_load 20.6
set y_load1 9.0
set y_load2 11.4
set x_load_drain [expr {$x_load - 2.19}]
set x_load_source [expr {$x_load + 2.19}]
set x_vss_riser 23.5
place load $x_load $y_load1
place load $x_load $y_load2
# With one gate strap the generator centres the loads' stripes 0.095 um up and their strap 0.375 um down.
foreach y [list $y_load1 $y_load2] {
    hwire m1 [expr {$x_load_source - 0.13}] [expr {$x_vss_riser + 0.15}] [expr {$y + 0.095}] 0.26
    cut via2 $x_load [expr {$y - 0.375}]
}
vwire m1 $x_vss_riser $y_vss [expr {$y_load2 + 0.225}] 0.3

# Mload1 is a diode: its drain joins its gate strap on Metal1, and both gate straps join on Metal3 (amp_mirror).
rect m1 [expr {$x_load_drain - 0.13}] [expr {$y_load1 - 0.48}] [expr {$x_load_drain + 0.13}] [expr {$y_load1 + 0.1}]
vwire m3 $x_load [expr {$y_load1 - 0.525}] [expr {$y_load2 - 0.225}] 0.2
cut via3 $x_load [expr {$y_load2 - 0.375}]

# Mload2's drain goes up on Metal1 past its stripe to reach Metal2 clear of the gate strap.
set y_gate_bias_low [expr {$y_load2 + 0.7}]
rect m1 [expr {$x_load_drain - 0.13}] [expr {$y_load2}] [expr {$x_load_drain + 0.13}] [expr {$y_load2 + 0.62}]
cut via1 $x_load_drain [expr {$y_load2 + 0.45}]
rect m2 [expr {$x_load_drain - 0.13}] [expr {$y_load2 + 0.3}] [expr {$x_load_drain + 0.13}] [expr {$y_load2 + 0.86}]

# gate_bias from Mload2's drain and Moff's drain to its riser
cut via2 $x_load_drain $y_gate_bias_low
hwire m3 [expr {$x_load_drain - 0.15}] [expr {$x_gate_bias + 0.2}] $y_gate_bias_low 0.2
cut via3 $x_gate_bias $y_gate_bias_low

set x_off 24.7
set y_off 6.0
place off $x_off $y_off
# Its gate straps hold too little Metal2 (M2.d): widen them outward.
rect m2 [expr {$x_off - 0.255}] [expr {$y_off - 1.065}] [expr {$x_off + 0.255}] [expr {$y_off - 0.575}]
rect m2 [expr {$x_off - 0.255}] [expr {$y_off + 0.575}] [expr {$x_off + 0.255}] [expr {$y_off + 1.065}]
hwire m1 $x_vss_riser [expr {$x_off - 0.2}] $y_off 0.26
cut via2 [expr {$x_off + 0.255}] $y_off
vwire m3 [expr {$x_off + 0.255}] [expr {$y_off - 0.15}] [expr {$y_gate_bias_low + 0.1}] 0.2

# disable along the bottom to Moff's gate
set y_disable 1.7
hwire m3 [expr {$x_disable - 0.2}] [expr {$x_off + 0.1}] $y_disable 0.2
cut via2 $x_off [expr {$y_off - 0.72}]
vwire m3 $x_off $y_disable [expr {$y_off - 0.57}] 0.2
cut via3 $x_disable $y_disable
vwire m4 $x_disable 0.0 [expr {$y_disable + 0.2}] 0.4
pin disable m4 $x_disable 0.2

# REPLICA
# Middle stripe drain (replica_drain), outer stripes the source down to Rreplica, gate strap on top to gate_bias.

set y_replica 11.6
set y_replica_source [expr {$y_replica - 1.3}]
set y_replica_drain_low [expr {$y_replica + 1.2}]
set y_replica_gate [expr {$y_replica + 2.22}]
place replica_unit $x_replica $y_replica
foreach dx {-0.51 0.51} { cut via2 [expr {$x_replica + $dx}] $y_replica_source }
hwire m3 [expr {$x_replica - 0.66}] [expr {$x_replica + 0.66}] $y_replica_source 0.2
cut via2 $x_replica [expr {$y_replica_resistor + 3.13}]
vwire m3 $x_replica [expr {$y_replica_resistor + 2.98}] [expr {$y_replica_source + 0.1}] 0.2
cut via2 $x_replica $y_replica_drain_low
hwire m3 [expr {$x_replica_drain - 0.2}] [expr {$x_replica + 0.15}] $y_replica_drain_low 0.2
cut via3 $x_replica_drain $y_replica_drain_low
cut via2 $x_replica $y_replica_gate
hwire m3 [expr {$x_replica - 0.15}] [expr {$x_gate_bias + 0.2}] $y_replica_gate 0.2
cut via3 $x_gate_bias $y_replica_gate
pin replica_drain m3 [expr {$x_replica - 1.0}] $y_replica_drain_low

# SMALL PMOS ROW
# The 2 um devices and Mfeed sit lower, so that every bottom gate strap lies on the ibias track.

set y_ibias [expr {$y_small - 2.22}]
set y_vdd_track 17.45
set y_small_top [expr {$y_small - 1.0 + 1.22}]
set x_feed 2.4
set x_bias 6.0
set x_tail_device 9.2
set x_reference_diode 13.0
set x_diode 15.0
set x_bleed 19.6
place feed $x_feed [expr {$y_small - 0.175}]
place bias $x_bias $y_small
place tail $x_tail_device [expr {$y_small - 1.0}]
place diode $x_reference_diode [expr {$y_small - 1.0}]
place diode $x_diode [expr {$y_small - 1.0}]
place bleed $x_bleed $y_small

foreach x [list $x_feed $x_bias $x_tail_device $x_bleed] { cut via2 $x $y_ibias }
hwire m3 0.8 21.7 $y_ibias 0.2
cut via3 $x_ibias $y_ibias
vwire m4 $x_ibias 0.0 [expr {$y_ibias + 0.2}] 0.4
pin ibias m4 $x_ibias 0.2

# Mbias is the ibias diode: drains (stripes 0 and 2) down to the gate strap
foreach dx {-1.32 0.44} {
    rect m2 [expr {$x_bias + $dx - 0.1}] [expr {$y_ibias - 0.145}] [expr {$x_bias + $dx + 0.1}] [expr {$y_small - 1.5}]
}
rect m2 [expr {$x_bias - 1.42}] [expr {$y_ibias - 0.145}] [expr {$x_bias - 0.95}] [expr {$y_ibias + 0.145}]
rect m2 [expr {$x_bias + 0.1}] [expr {$y_ibias - 0.145}] [expr {$x_bias + 0.8}] [expr {$y_ibias + 0.145}]

# vdd to every source
foreach x [list [expr {$x_feed - 1.38}] [expr {$x_feed + 1.38}] [expr {$x_bias - 0.44}] [expr {$x_bias + 1.32}] \
        [expr {$x_tail_device + 0.44}] [expr {$x_reference_diode + 0.255}] [expr {$x_diode + 0.255}] \
        [expr {$x_bleed - 1.76}] $x_bleed [expr {$x_bleed + 1.76}]] {
    cut via2 $x $y_vdd_track
}
hwire m3 0.8 [expr {$x_vdd + 0.2}] $y_vdd_track 0.2
cut via3 $x_vdd $y_vdd_track

# Mfeed's middle stripe (nbias) and Mtail's drain (tail) to their risers
set y_feed_drain 19.2
set y_tail_drain 18.2
cut via2 $x_feed $y_feed_drain
cut via3 $x_feed $y_feed_drain
square m3 $x_feed $y_feed_drain 0.4
vwire m4 $x_nbias [expr {$y_nbias_track - 0.2}] [expr {$y_feed_drain + 0.2}] 0.4
cut via2 $x_tail $y_tail_drain
cut via3 $x_tail $y_tail_drain
square m3 $x_tail $y_tail_drain 0.4

# Mreference and Mdiode: drains up to their top gate straps; the bottom straps hold too little Metal2 (M2.d).
foreach x [list $x_reference_diode $x_diode] {
    rect m2 [expr {$x - 0.355}] [expr {$y_small - 0.2}] [expr {$x - 0.155}] [expr {$y_small_top + 0.145}]
    rect m2 [expr {$x - 0.355}] [expr {$y_small_top - 0.145}] [expr {$x - 0.05}] [expr {$y_small_top + 0.145}]
    rect m2 [expr {$x - 0.255}] [expr {$y_ibias - 0.345}] [expr {$x + 0.255}] [expr {$y_ibias + 0.145}]
    cut via2 $x $y_small_top
}
cut via3 $x_reference_diode $y_small_top
square m3 $x_reference_diode $y_small_top 0.4

# replica_drain: Mdiode and Mbleed's inner stripes
foreach dx {-0.88 0.88} { cut via2 [expr {$x_bleed + $dx}] $y_small_top }
hwire m3 [expr {$x_diode - 0.15}] [expr {$x_replica_drain + 0.15}] $y_small_top 0.2
cut via3 $x_replica_drain $y_small_top

# AMPLIFIER
# Mamp1 (A) and Mamp2 (B) as 2-finger units A B B A; outer stripes the tail, middle stripes the drains.

set y_amp_mirror [expr {$y_amp + 1.6}]
set y_gate_bias_high [expr {$y_amp - 1.6}]
set y_amp_gate_a [expr {$y_amp - 4.22}]
set y_amp_gate_b [expr {$y_amp + 4.22}]
set index 0
foreach kind {A B B A} {
    set x [expr {6.0 + $index * 6.0}]
    place amp_half $x $y_amp
    cut via2 [expr {$x - 2.38}] $y_amp
    cut via2 [expr {$x + 2.38}] $y_amp
    if {$kind eq "A"} {
        cut via2 $x $y_amp_mirror
        cut via2 $x $y_amp_gate_a
    } else {
        cut via2 $x $y_gate_bias_high
        cut via2 $x $y_amp_gate_b
    }
    incr index
}
hwire m3 3.45 26.55 $y_amp 0.2
hwire m3 5.8 24.2 $y_amp_mirror 0.2
hwire m3 11.8 [expr {$x_gate_bias + 0.2}] $y_gate_bias_high 0.2
hwire m3 5.8 24.2 $y_amp_gate_a 0.2
hwire m3 11.8 18.2 $y_amp_gate_b 0.2
cut via3 $x_tail $y_amp
cut via3 $x_amp_mirror $y_amp_mirror
cut via3 $x_replica_drain $y_amp_gate_a
cut via3 $x_reference $y_amp_gate_b
cut via3 $x_gate_bias $y_gate_bias_high
pin tail m3 4.5 $y_amp
pin amp_mirror m3 7.0 $y_amp_mirror
pin reference m3 15.0 $y_amp_gate_b

vwire m4 $x_tail [expr {$y_tail_drain - 0.2}] [expr {$y_amp + 0.2}] 0.4
vwire m4 $x_reference [expr {$y_reference - 0.2}] [expr {$y_amp_gate_b + 0.2}] 0.4
vwire m4 $x_amp_mirror [expr {$y_load2 - 0.575}] [expr {$y_amp_mirror + 0.2}] 0.4
vwire m4 $x_replica_drain [expr {$y_replica_drain_low - 0.2}] [expr {$y_amp_gate_a + 0.2}] 0.4
vwire m4 $x_gate_bias [expr {$y_gate_bias_low - 0.2}] [expr {$y_gate_bias_high + 0.2}] 0.4

# COMPENSATION
# Top plate gate_bias, bottom plate vss; gate_bias leaves the top plate on TopMetal1 at the left (to the
# amplifier) and at the bottom right (the pin).

set x_cap 43.5
set y_cap 16.6
place compensation $x_cap $y_cap
hwire m6 27.6 31.5 $y_gate_bias_high 2.0
square via5 $x_gate_bias $y_gate_bias_high 0.62
square m5 $x_gate_bias $y_gate_bias_high 0.8
cut via4 $x_gate_bias $y_gate_bias_high

vwire m6 $x_pin_gate_bias 0.2 5.0 2.0
square via5 $x_pin_gate_bias 1.0 0.62
square m5 $x_pin_gate_bias 1.0 0.8
cut via4 $x_pin_gate_bias 1.0
vwire m4 $x_pin_gate_bias 0.0 1.2 0.4
pin gate_bias m4 $x_pin_gate_bias 0.2

vwire m5 40.0 [expr {$y_vss - 0.2}] [expr {$y_cap - 13.0}] 1.0
stack 40.0 $y_vss 3 5

# OUTPUT

select top cell
gds write build/layout/lbm_gmbias.gds
quit -noprompt
