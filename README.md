# lobandmixer

lobandmixer is a double-balanced 900 MHz downconversion mixer for the receive chain of a sub-GHz radio on
IHP SG13G2. It runs from one 1.08 to 1.32 V supply over -40 to 85 C and converts RF at 900 MHz to an IF of
20 MHz with an LO of 880 MHz. A Gilbert cell does not fit under 1.2 V, so the mixer is a current folded mirror
mixer: the transconductor and the switching quad sit in separate branches joined by PMOS current mirrors, and
no branch stacks more than two transistors.

```
 vdd ──┬────────────┬───────────────┬─────────────────────────────────────
       │            │               │
     bleed       M3 (diode) ═══════ M4 (k = 3)             lbm_mirror
       │            │               │
       └──── dp ────┘               sp ──┬── M7 (gp) ───── ifp ──┬── RL ── vss
              │                          └── M8 (gn) ───── ifn ──┼── RL ── vss
 rfp ── Cc ── M1                    sn ──┬── M9 (gn) ───── ifp   │   lbm_load
  │           │                          └── M10 (gp) ──── ifn   │   CM sense, CMFB amplifier
 50 ohm       RS                    (sn comes from M6, the rfn half)  └─► vtrim ─► bleed
  │           │        lbm_gm                                 lbm_quad
 vss         vss   (M1's gate bias from lbm_gmbias's replica loop)

 lo ── lbm_lobuf (inverter chain, coupling caps, vbq) ── gp, gn ── quad gates
 iref ── lbm_bias ── 50 uA to every block
```

The transconductor, the mirrors and the quad are drawn as one cell, lbm_core (see Drawn core).

## Results

Every figure below comes from one `signoff run` of each configuration, as `.ci/run` runs them on a clean
clone of this commit, at the corners tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). In signoff/lobandmixer.toml the drawn core lbm_core is simulated
from its merged extraction (see Drawn core), and lbm_gmbias, lbm_load, lbm_lobuf and lbm_bias from their
schematics with estimated wire loads; signoff labels such a run "schematic" because those four blocks have
no layout. The rows marked own are the project's, not the specification's. Both configurations end in
SIGNOFF PASS; the stretch row nf_ssb is printed as missed, which gates nothing, and stands in
`signoff/pending`. The datasheet (doc/datasheet.rst) holds the same figures with the model's curves.

| row | limit | worst (corner) | range | bench | status |
|---|---|---|---|---|---|
| function_tt, IF purity at typical | at least 30 dB | 74.5 dB (tt) | | conversion | met, extracted core |
| function, IF purity | at least 30 dB | 72.5 dB (slow_cold) | 72.5 to 81.7 dB | conversion | met, extracted core |
| conv_gain | 3 to 12 dB | 4.47 dB (slow_cold) | 4.47 to 5.51 dB | conversion | met, extracted core |
| iip3 | at least -5 dBm | +2.24 dBm (slow_cold) | +2.24 to +3.71 dBm | twotone | met, extracted core |
| icp1db | at least -16 dBm | -7.76 dBm (slow_cold) | -7.76 to -6.04 dBm | compression | met, extracted core |
| iip2, 16 mismatch samples at tt | at least +25 dBm | +55.5 dBm (sample 8) | +55.5 to +70.0 dBm | twotone | met, extracted core |
| cmfb_pm | at least 55 deg | 77.4 deg (tt) | 77.4 to 77.9 deg | cmfb | met, extracted core |
| cmfb_cm | at most 50 mV | 3.37 mV (tt) | 2.38 to 3.37 mV | cmfb | met, extracted core |
| power | at most 8 mW | 4.59 mW (tt) | | conversion | met, extracted core |
| model_gain | at most 0.5 dB | 0.085 dB (slow_cold) | 0.036 to 0.085 dB | model | met, model against extracted core |
| nf_ssb, stretch | at most 15 dB | 24.5 dB (slow_cold), an estimate | 24.1 to 24.5 dB | noise | missed; out of reach after three attempts (doc/attempts.rst) |
| iip3_stretch | at least 0 dBm | +2.24 dBm (slow_cold) | | twotone | met, extracted core |
| gm_loop_pm, own | at least 60 deg | 101.3 deg (fast_hot) | 101.3 to 110.4 deg | gm_loop | met |
| gm_startup, own | at most 1 mV | below 1 uV | | gm_loop | met |
| gm_diode, own | 150 to 260 uA | 198 uA (slow_cold) | 198 to 213 uA | gm_loop | met |
| lobuf_loop_pm, own | at least 60 deg | 86.3 deg (tt) | 86.3 to 88.5 deg | lobuf_loop | met |
| lobuf_startup, own | at most 1 mV | below 1 uV | | lobuf_loop | met |
| model_conv_gain, own | 3 to 12 dB | 4.56 dB (slow_cold) | 4.56 to 5.55 dB | model | met, model |
| model_iip3, own | at least -5 dBm | +4.48 dBm (slow_cold) | +4.48 to +6.47 dBm | model | met, model |

The loop benches load lbm_gmbias and lbm_lobuf with the extracted core. The trim current of the CMFB stays
between 118 and 162 uA per side of its 0 to 250 uA range with the pair on (cmfb, three corners). On the
schematic core (the first cut's run) the gain was 4.82 to 5.68 dB, so the drawn core costs 0.2 to 0.35 dB.
signoff/lbm_core.toml judges the core alone and signs off (SIGNOFF PASS):

| item or row | limit | result |
|---|---|---|
| DRC, kit KLayout deck | no error | 0 errors |
| LVS, Magic and netgen | match | match |
| core_gain, own: folded current gain at 900 MHz, pair on | at least -4.80 dB (0.5 dB below the schematic's worst corner, -4.30 dB at fast_hot) | -4.54 dB (fast_hot), -4.09 to -4.54 dB on the extraction |
| lu_b, own: every part of each N+ area within 20 um of a substrate tie | 0 | 0 |
| wide-metal spacing, own (Metal1, Metal2 to 5, TopMetal2) | 0 | 0 in every rule |
| fault substrate_ring_left_out | caught | caught by lu_b |

The core is 57.8 x 106.5 um (6156 um2). `signoff/pending` lists all that is open.

## Model

model/lbm_mixer.va is a Verilog-A model with lbm_mixer's pins, compiled by OpenVAF into
build/model/lbm_mixer.osdi, which the configuration loads. It is a tanh-switched multiplier: the differential
RF voltage v at the pins goes through v + a2 v^2 + a3 v^3 (held at the cubic's peak beyond it), is multiplied
by gm and by tanh((lo - lo_threshold)/lo_slope), and drives the IF pins, each with r_out to v_cm and c_out
to vss; the RF input is r_in with c_in, the supply a constant current. The model bench (lobandmixer.model)
fits it at each corner from runs of the transistors through the netlist that signoff simulates. The fitted
values below are those the model bench printed in the signoff run of the Results (extracted core):

| parameter | from | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gm | frozen LO, pair on, IF pins held at ground, .ac at 900 MHz on the extracted core, CMFB closed | 7.33 mS | 6.92 mS | 7.81 mS |
| a3 | the same circuit, two tones at 900 and 905 MHz at -20 and -23 dBm, IM3 against the fundamental | -1.63 /V^2 | -2.19 /V^2 | -1.63 /V^2 |
| a2 | the same, the 5 MHz product read through the 900 MHz transfer | 0.0007 /V | 0.0011 /V | 0.0004 /V |
| lo_slope | the quad's share of the gain at 13 frozen gate drives, along the gate drive of a running LO (0.99 of a square's fundamental), matched by the tanh with the bench's LO pulse | 192 mV | 185 mV | 210 mV |
| r_out, c_out | IF impedance with the LO running, from a 20 MHz test current, less the bench's load | 632 ohm, 362 fF | 632 ohm, 414 fF | 622 ohm, 316 fF |
| r_in, c_in | input admittance at 900 MHz, pair on | 99 ohm, 47 fF | 108 ohm, 47 fF | 91 ohm, 47 fF |

The bench then runs the conversion bench on the model and on the transistors and prints the difference
(model_gain), and the two-tone bench on the model for its own IIP3 row. The model's gain and IIP3 have rows
of their own at the specification's limits, since a slip in the core moves the fit with it (the fault
mirror_copy_diode). The model's cubic comes from the pair fully on, so it leaves out the quad's distortion
while it switches: its IIP3 is 2.2 to 3.0 dB above the transistors', and its compression is softer above
-10 dBm. `make model` runs the long sweeps on the model at slow_cold with the transistors' spot points
(doc/model.rst), and `make datasheet` writes doc/datasheet.rst and its plots.

## Bench CPU time

Each figure is the time of the runs on one core each while eight ran at once, taken from the file times of
each run folder of the `signoff run` that `.ci/run` made on a clean clone, with the core's merged extraction.
The whole `.ci/run` took 23.2 minutes on 8 cores and about 146 CPU-minutes, faults included, so a 2-core
machine needs about 75 minutes.

| bench | runs | mean time of one run | CPU-minutes |
|---|---|---|---|
| conversion | 3 | 125 s | 6.2 |
| twotone (1.1 us: two levels and no RF) | 3 + 16 samples | 291 s | 92.0 |
| compression (13 levels of 50 ns) | 3 | 256 s | 12.8 |
| cmfb (.ac at three frozen states and a 300 ns step) | 3 | 171 s | 8.5 |
| model (fit runs, a transistor conversion, the model's conversion and two-tone) | 3 | 230 s | 11.5 |
| noise | 3 | 2 s | 0.1 |
| gm_loop, lobuf_loop | 3 each | 7 s, 12 s | 1.0 |
| faults of lobandmixer (mirror_copy_diode reruns the model bench at three corners) | | 268 s of wall time | about 13 |
| lbm_core: DRC, LVS, core_gain, layout_rules, its fault | once | 17 s in all | 0.3 |

Magic's netlist with every finger a device of its own would run about 3.4 times slower. The merged netlist
runs the conversion in about the time of the schematic.

## Drawn core

lbm_core holds the signal path: the termination, the coupling caps (two 25.8 um units per side), the gate
resistors, M1/M2 with RS, the mirrors with their bleeds and bleed bias, and the quad. Its xschem schematic
places lbm_gm, lbm_mirror and lbm_quad, and the transconductor's replica loop is a leaf of its own,
lbm_gmbias. `layout/lbm_core.tcl` draws it with the kit's Magic device generators:

![lbm_core](doc/lbm_core.png)

The picture is written by `make picture` (tools/layout_png.py) from the GDS, and the three block symbols in
cells/ by `make symbols` (xschem's own symbol maker).

| part | matching |
|---|---|
| M1, M2 | 2-finger units in common centroid (D A B B A A B B A A B B A D), dummies wholly on vss, tie ring |
| mirrors | 16 half units in one row, every group symmetric about the centre; bleeds as matched pairs beside them, MB0 off the axis |
| quad | cross-coupled 2 x 2, sources taken out at the gate end and drains at the far end |
| resistors, caps | mirrored pairs, not interleaved and without dummies; the caps beside the pair on the RF side |

Every net pair (rfp/rfn, dp/dn, sp/sn, gp/gn, ifp/ifn) is mirror-symmetric about the centre line. Magic's
C-only extraction of this layout (`make pex`) finds 62 and 64 fF of wiring on dp and dn and 55 and 54 fF on
sp and sn. `make pex` merges the parallel
fingers of Magic's C-only netlist into one instance per device (summed w, ng the finger count, junction
areas summed, every capacitor kept), and both configurations name that netlist as lbm_core's `extracted`.
Only the nets between the core and the blocks still in schematic (gp, gn, ifp, ifn, vtrim, gate_bias) keep
estimated wire loads in `spice/lbm_mixer.spice`.

`tools/layout_rules.py` is our own measurement of two rules that the kit's KLayout deck measures more
loosely than the specification. It runs with a Python that has the `klayout` module on the flattened top
cell, takes that cell from the netlist that signoff simulates and fails unless every port of it is labelled,
and prints one count per rule. For LU.b the N+ area is Activ outside NWell without pSD or nSD block, a
substrate tie is pSD Activ outside NWell with a contact, and every part of the N+ area must lie within
20 um of a tie, where the kit only asks that some part does. For the spacings each layer is merged and only
the run beside the part wider than the limit counts. It also checks the Metal1 0.6 um spacing where width
and run pass 10 um.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| gmbias_inputs_swapped | lbm_gmbias's sensing amplifier with its inputs swapped | gm_diode (the loop latches, the diode current falls to 0) |
| substrate_ring_left_out | the tie ring around M1/M2 left out of the Magic script | lu_b of signoff/lbm_core.toml (14 N+ areas out of reach) |
| mirror_copy_diode | one of M4's three copies with its gate on its drain sp, in the schematic and the Magic script | model_conv_gain (the model's gain falls below 3 dB with the transistors') |

Each is a patch in tests/faults/ that signoff applies to a copy; its first lines say that it is a deliberate
test bug. With the patch applied, `signoff sim` of the conversion bench on the faulty extraction gave 2.55, 2.66 and 2.77 dB at tt, slow_cold and
fast_hot, and lbm_core's core_gain -6.21 to -6.85 dB, so conv_gain and core_gain would catch it too.

## Logic

The IP has no digital logic: the LO buffer is transistor-level. The sign-off's logic items (a self-checking
bench, the Icarus reset test, the OpenROAD flow and the logic fault) do not apply.

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout's Python module
(installed by pip), OpenVAF, Python 3.11 with pip, GNU make and the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make tran` | installs the Python packages, netlists the schematics, draws and extracts the core and runs a conversion at typical |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on both configurations |

`.ci/run` installs what is missing and runs `make check`.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | RF, 100 ohm differential termination on chip, pins at 0 V DC |
| lo | input | LO clock, 880 MHz, CMOS levels |
| ifp, ifn | output | IF, for 2 kohm differential and 1 pF per side to vss |
| iref | input | 50 uA reference current pushed into the pin |

## Make targets

| target | what it runs |
|---|---|
| `make tran CORNER=ss VDD=1.08 TEMP=-40` | conversion at one corner (CORNER takes tt, ss, ff or a corner's name) |
| `make twotone CORNER=ff TEMP=85 VIEW=extracted` | IP3 and IP2 from two tones, and compression |
| `make cmfb` | common-mode loop margin at three frozen LO states, and a step with the LO running |
| `make noise` | the noise figure estimate |
| `make mc` | IIP2 over 16 fixed-seed mismatch samples at tt |
| `make budget` | each block's share of gain, harmonics and noise, LO frozen with the pair on, on the schematics outside signoff |
| `make layout lvs pex` | the core's GDS, Magic's netlist with the LVS match, and the merged netlist |
| `make picture` | doc/lbm_core.png from the GDS |
| `make symbols` | the block symbols that lbm_core.sch places, made by xschem |
| `make block BENCH=lbm_gm CORNER=ss PASSIVES=bcs` | a block bench from benches/blocks, outside signoff |
| `make model` | the model's fit and the transistors' two-tone and compression at slow_cold (MODEL_CORNER), then the model's long sweeps against them into doc/model.rst |
| `make power` | each block's supply power with the LO running at tt, outside signoff |
| `make datasheet` | doc/datasheet.rst and its plots from the last signoff run, make model and make power (it runs them first where their results are missing) |
| `make test` | pytest |
| `make check` | pytest, then `signoff run` on signoff/lbm_core.toml and signoff/lobandmixer.toml |

VIEW is `extracted` (the merged extraction of the core) unless set to `schematic`.

## Files

| folder | contents |
|---|---|
| cells/ | the xschem schematics: lbm_core and the blocks it places (lbm_gm, lbm_mirror, lbm_quad, with their symbols), lbm_gmbias, lbm_load, lbm_lobuf, lbm_bias |
| layout/ | the Magic script that draws lbm_core |
| spice/ | the hand-written top level lbm_mixer and its estimated wire loads |
| model/ | the Verilog-A model of the mixer |
| benches/ | the ngspice decks that signoff runs; blocks/ holds the block benches used while designing |
| lobandmixer/ | the spectrum, intercept, stability and noise code run as the benches' post scripts, the finger merge of the extraction, the model's fit and sweeps, and the datasheet's writer |
| signoff/ | both configurations, the locked limits and the pending list |
| tests/ | pytest for the Python package and the layout rule script; cases/ draws the rule script's test layouts, faults/ holds the planted faults |
| tools/ | the corner header for block benches, the script that writes lbm_lobuf.sch from its device table, the layout rule script, the EXTBlock step and the layout picture |
| doc/ | design review, design failures, attempts at unmet rows, runs at the corners' crossings, the model's sweeps and the datasheet (both written by make, with their plots) |

The raw files of ngspice are read with spicelib, which fails on a truncated file as the benches need. The
noise runs name several parts of one OSDI device alike, which spicelib refuses, so those real-valued files are
read by a small reader in `lobandmixer/waves.py` that checks the data's size.
