# lobandmixer

lobandmixer is a double-balanced 900 MHz downconversion mixer for the receive chain of a sub-GHz radio on
IHP SG13G2. It runs from one 1.08 to 1.32 V supply over -40 to 85 C and converts RF at 900 MHz to an IF of
20 MHz with an LO of 880 MHz. A Gilbert cell does not fit under 1.2 V, so the mixer is a current folded mirror
mixer: the transconductor and the switching quad sit in separate branches joined by PMOS current mirrors, and
no branch stacks more than two transistors. With en low the macro draws only leakage.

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

 lo ── lbm_lobuf (NAND first stages with en, inverter chain, coupling caps, vbq) ── gp, gn ── quad gates
 iref ── lbm_bias ── 50 uA to every block; en low shunts iref and turns every block off
```

Every block is drawn. lbm_core holds the transconductor, the mirrors and the quad (lbm_gm, lbm_mirror and
lbm_quad); lbm_gmbias, lbm_load, lbm_lobuf and lbm_bias are cells of their own, and the macro lbm_mixer
places the five with its rails, straps and pins (see Drawn macro).

## Results

Every figure below comes from the `.ci/run` of commit 3a2d32e on a clean clone with 8 cores, at the corners
tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs
passives). Worst is over these three corners, which do not include slow transistors at 85 C and 1.08 V, where
the conversion gain is the lowest that any of our runs reads: 3.362 dB (`make tran CORNER=ss VDD=1.08 TEMP=85`
on commit 3fcd5a7). In signoff/lobandmixer.toml every block is simulated from its merged extraction, and the
nets between the blocks carry the capacitance that Magic extracts from the macro's own wires (see Drawn macro).
The rows marked own are the project's, not the specification's. Every configuration ends in SIGNOFF PASS; the
stretch row nf_ssb is printed as missed, which gates nothing, and stands in `signoff/pending` with the
quadrature pair, which is not built yet, the LO gates' overstress at mode changes, which is not mended yet
(see Power-down), and CI's CPU time, which a later run missed (see Sign-off cost). The datasheet
(doc/datasheet.rst) holds the same rows with the model's curves.

| row | limit | worst (where) | range | status |
|---|---|---|---|---|
| function_tt | at least 30 dB | 74.72 dB (tt) |  | met |
| function | at least 30 dB | 69.56 dB (slow_cold) | 69.56 to 82.15 dB | met |
| conv_gain | 3 to 12 dB | 4.442 dB (slow_cold) | 4.442 to 5.512 dB | met |
| iip3 | at least -5 dBm | 2.303 dBm (slow_cold) | 2.303 to 3.643 dBm | met |
| icp1db | at least -16 dBm | -7.658 dBm (slow_cold) | -7.658 to -5.916 dBm | met |
| iip2 | at least 25 dBm | 54.37 dBm (tt sample 8) | 54.37 to 95.23 dBm | met |
| cmfb_pm | at least 55 deg | 76.99 deg (fast_hot) | 76.99 to 77.62 deg | met |
| cmfb_cm | at most 50 mV | 3.252 mV (tt) | 2.267 to 3.252 mV | met |
| power | at most 8 mW | 4.626 mW (tt) |  | met |
| model_gain | at most 0.5 dB | 0.08849 dB (slow_cold) | 0.03653 to 0.08849 dB | met |
| nf_ssb | at most 15 dB | 24.55 dB (slow_cold) | 24.09 to 24.55 dB | missed, stretch |
| iip3_stretch | at least 0 dBm | 2.303 dBm (slow_cold) | 2.303 to 3.643 dBm | met, stretch |
| model_conv_gain (own) | 3 to 12 dB | 4.535 dB (slow_cold) | 4.535 to 5.553 dB | met |
| model_iip3 (own) | at least -5 dBm | 2.31 dBm (slow_cold) | 2.31 to 3.607 dBm | met |
| model_iip3_error (own) | at most 1 dB | 0.03494 dB (fast_hot) | 0.005257 to 0.03494 dB | met |
| wake_us (own) | at most 1 us | 0.56 us (slow_cold) | 0.33 to 0.56 us | met |
| pd_current (own) | at most 10 uA | 1.689 uA (fast_hot) | 0.08746 to 1.689 uA | met |
| gm_loop_pm (own) | at least 60 deg | 101.1 deg (fast_hot) | 101.1 to 110.3 deg | met |
| gm_startup (own) | at most 1 mV | 2.065e-08 mV (tt) | 4.371e-09 to 2.065e-08 mV | met |
| gm_diode (own) | 150 to 260 uA | 213.1 uA (fast_hot) | 198.3 to 213.1 uA | met |
| lobuf_loop_pm (own) | at least 60 deg | 85.98 deg (tt) | 85.98 to 88.11 deg | met |
| lobuf_startup (own) | at most 1 mV | 6.814e-08 mV (fast_hot) | 1.416e-08 to 6.814e-08 mV | met |

The loop benches load lbm_gmbias and lbm_lobuf with the extracted core. signoff/lbm_mixer.toml simulates the
whole macro from its one merged extraction, cells and top wires together: its conv_gain row reads
4.441 to 5.512 dB over the three corners. Each drawn cell has a configuration of its own, and every one ends in SIGNOFF PASS:

| cell | verdict | DRC | LVS | area (um2) | own rows, three corners |
|---|---|---|---|---|---|
| lbm_core | PASS | no violation | 29 devices and 11 ports match | 6156 | core_gain -4.543 to -4.088 dB (at least -4.8 dB); the dp pole, printed, at 1.91 to 2.37 GHz |
| lbm_gmbias | PASS | no violation | 18 devices and 5 ports match | 1863 | replica_pm 100.9 to 110.1 deg (at least 60 deg) |
| lbm_load | PASS | no violation | 30 devices and 8 ports match | 2964 | cmfb_unity_mhz 25.67 to 28.02 MHz (15 to 35 MHz) |
| lbm_lobuf | PASS | no violation | 49 devices and 7 ports match | 2458 | lobuf_skew 0.3175 to 2.08 ps (at most 5 ps); lobuf_duty 0.1455 to 0.2951 % (at most 1 %) |
| lbm_bias | PASS | no violation | 12 devices and 9 ports match | 420 | sink_ratio_error 2.716e-05 to 0.00844 % (at most 1 %); off_current 0.01535 to 161.7 nA (at most 1000 nA) |

Every configuration also runs `tools/layout_rules.py` on its layout (LU.b and the wide-metal spacings, see
Layout rules), with no violation in any.

## Power-down

en (CMOS levels, high is on) turns the whole macro off between bursts. The SoC stops iref while en is low, and
every bench steps its iref source with en.

| block | with en low |
|---|---|
| lbm_bias | iref, the sinks' common gate, shunted to vss by MSHUNT; every output pulled to vdd, so each block's PMOS bias diode is off; disable high |
| lbm_gmbias | gate_bias pulled to vss, its amplifier's tail off |
| lbm_core | nothing of its own: ib_mirror and vtrim at vdd, gate_bias at vss |
| lbm_load | vtrim and the PMOS bias line to vdd, the CMFB tail off, both level-shift dividers fed through one PMOS switch that opens |
| lbm_lobuf | both first stages are NAND gates with en, so a running LO toggles neither path; the quad gates go to vdd |

Nothing is cut in the signal path, so the on state keeps every figure. The powerdown bench starts with en low,
the LO running and RF at -30 dBm, and averages the supply current over whole LO periods (pd_current). The
wake bench raises en at 20 ns and reads the 20 MHz IF line period by period until it stays within 1 dB of its
settled value (wake_us), which it takes from the run's last 200 ns. It runs to 900 ns, which measures a
wake-up of up to 680 ns, and lobandmixer.wake reruns it to 1.3 us, past the row's 1 us, when the wake-up ends
later. With en low iref's pin sits within 0.21 uV of vss (powerdown bench, three corners). At fast_hot
pd_current is leakage, 1.69 uA, and it holds within 0.07 uA when reltol is halved twice; at tt the mean is the
solver's residue of the LO's charge through the first stages (0.087, 0.216 and 0.058 uA at reltol 1e-4, 5e-5
and 2.5e-5, standalone runs of the powerdown bench's deck), so the figures below fast_hot's bound the current
rather than measure it.

One defect is known and not mended yet. The quad gates gp and gn are AC-coupled, and in power-down M42 parks
them at vdd while the plus path's drive rests at 0 V, so at every wake-up the first LO edge lifts gp above vdd:
a reviewer's run on the schematics read 2.22 V at fast_hot, past the 1.65 V thin-oxide limit (design review
row 24, with a slow en edge, a missing iref and a restarted LO in rows 25 to 27). It stands in
`signoff/pending` as lo_gate_stress.

## Model

model/lbm_mixer.va is a Verilog-A model with lbm_mixer's pins, compiled by OpenVAF into
build/model/lbm_mixer.osdi, which the configuration loads. It is a tanh-switched multiplier: the differential
RF voltage v at the pins goes through v + a2 v^2 + a3 v^3 (held at the cubic's peak beyond it), is multiplied
by gm and by tanh((lo - lo_threshold)/lo_slope), and drives the IF pins, each with r_out to v_cm and c_out
to vss; the RF input is r_in with c_in, the supply a constant current while en is high and zero while it is
low. The model bench (lobandmixer.model) fits it at each corner from runs of the transistors through the
netlist that signoff simulates. The fitted values below are those the model bench printed in the signoff run
of the Results:

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| r_in | 99.21 | 107.6 | 90.91 |
| c_in | 4.861e-14 | 4.843e-14 | 4.857e-14 |
| gm | 0.007346 | 0.006932 | 0.007823 |
| a2 | 0 | 0 | 0 |
| a3 | -3.223 | -3.588 | -3.139 |
| lo_threshold | 0.6 | 0.54 | 0.66 |
| lo_slope | 0.1959 | 0.1861 | 0.213 |
| r_out | 627.1 | 626.8 | 620.4 |
| c_out | 3.681e-13 | 4.186e-13 | 3.212e-13 |
| v_cm | 0.4745 | 0.4607 | 0.4759 |
| i_supply | 0.003265 | 0.002943 | 0.003538 |

The bench then runs the conversion bench on the model and on the transistors and prints the difference
(model_gain), the two-tone bench on the model for its own IIP3 row, and the LO-running two-tone on the model
against the transistors' (model_iip3_error). The model's own gain row (model_conv_gain) comes from a shorter
bench, model_conversion: the same fit without the LO-running two-tone (a3 left at zero, which moves the gain at
-30 dBm by under 0.01 dB) and the model's conversion, with no transistor conversion, so the model's fault
reruns only that. The cubic is fitted from that two-tone with the LO running, so it
carries the quad's distortion while it switches: before, a cubic from the pair held on put the model's IIP3
2.2 to 3.0 dB above the transistors'. a2 is left at zero, since the running two-tone's 5 MHz line is the
mismatch-free floor and no second-order figure of the model has a row. The model's gain and IIP3 have rows of
their own at the specification's limits, since a slip in the core moves the fit with it (the fault
mirror_copy_diode). `make model` runs the long sweeps on the model at slow_cold with the transistors' spot
points (doc/model.rst), and `make datasheet` writes doc/datasheet.rst and its plots.

## Drawn macro

![lbm_mixer](doc/lbm_mixer.png)

`layout/lbm_mixer.tcl` reads the five cells' GDS as they are and places them: lbm_load on the core's IF side,
lbm_lobuf above it, lbm_gmbias beside the transconductor and lbm_bias below it. The bias lines rise in one
Metal4 channel on the left, gp and gn run down the two sides on equal TopMetal1 lines clear of rfp, rfn, dp and
dn, and vss and vdd are Metal5 rings around the macro. The macro is 154 x 252 um (38808 um2). lbm_gmbias beside the core sets its width, so the quarter above
lbm_gmbias is empty; a floorplan with lbm_gmbias and lbm_bias under the core would save about 40 % of the
area and is not drawn yet.

| pin | edge and layer |
|---|---|
| rfp, rfn | bottom, TopMetal1 |
| lo | top, Metal4 |
| ifp, ifn | right, Metal3 |
| iref, en | left, Metal3 |
| vdd | the outer Metal5 ring, at every edge |
| vss | left, Metal4 under the vdd ring into the inner ring |

`make pex` merges each drawn cell's parallel fingers into one instance per device (summed w, ng the finger
count, junction areas summed, every capacitor kept), and signoff/lobandmixer.toml names each leaf's merged
netlist as its extraction. The merge is not neutral with the kit's MOS cards, which divide the outer fringe
capacitance (cfrw) by ng: Magic's finger-by-finger netlist gives every finger the fringe of a one-finger
device, so it carries more gate capacitance and reads a lower gain. The merged form is the one that the
schematics (w with ng) and the cards expect, and every figure here is on it. At ss, 1.08 V and 85 C the
conversion bench reads 2.980 dB on Magic's netlists against 3.362 dB on the merged ones, in 303 against 83
CPU-seconds (`signoff sim signoff/lobandmixer.toml conversion --corner slow_cold --at vdd=1.08 --at temp=85`
on commit 3fcd5a7, with `-D merged=build/extracted/lbm_core.spice` and the like for the other four cells).
The wire loads of `spice/lbm_mixer.spice` (lbm_wires) are written by make pex too
(lobandmixer.wires): the macro's flat extraction less each cell's own, so they hold the capacitance of the top
script's wires and of those wires to the cells. A top net's coupling into a net inside a cell is put to vss,
since the hand-written top can't reach that net. On gp and gn that comes to 7.8 and 8.3 fF in all (the estimates before the drawing were 20 fF); on ifp and ifn to
4.7 and 3.7 fF (estimated at 12 fF), since ifp's exit to the right edge crosses ifn's bridge. LVS of the macro compares the flat layout with the hand-written top without lbm_wires (make
netlist drops the line).

| cell | drawn as |
|---|---|
| lbm_core | M1/M2 in common centroid (D A B B A A B B A A B B A D) in a tie ring, the mirrors as 16 half units in one row symmetric about the centre, the quad cross-coupled 2 x 2; every net pair mirror-symmetric about the centre line |
| lbm_gmbias | one row beside the transconductor, the replica like M1 in orientation and finger width |
| lbm_load | RL interleaved with dummies, the CMFB pair in common centroid, the MIM on vtrim; ifp and ifn mirror-symmetric |
| lbm_lobuf | the plus and minus paths mirror-symmetric about x = 0, the keepers between them, the coupling caps at the quad end |
| lbm_bias | one NMOS row in common centroid with dummies, the power-down switches in a row above |

Magic's C-only extraction of lbm_core finds 62 and 64 fF of wiring on dp and dn and 55 and 54 fF on sp and
sn.

## Layout rules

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
| gmbias_inputs_swapped | lbm_gmbias's sensing amplifier with its inputs swapped, in the schematic and the Magic script | gm_diode (the loop latches: the diode current falls to about 0 at tt and slow_cold and rises to 1868 uA at fast_hot) |
| substrate_ring_left_out | the tie ring around M1/M2 left out of the Magic script | lu_b of signoff/lbm_core.toml (14 N+ areas out of reach) |
| mirror_copy_diode | one of M4's three copies with its gate on its drain sp, in the schematic and the Magic script | model_conv_gain of the short model_conversion bench (the model's gain falls to 2.52 to 2.75 dB with the transistors') |
| lobuf_enable_tied | the en inputs of both first-stage NAND gates in lbm_lobuf tied to vdd, in the schematic and the Magic script | pd_current (483 to 658 uA with the patch) |

Each is a patch in tests/faults/ that signoff applies to a copy; its first lines say that it is a deliberate
test bug. Each circuit fault is patched into the Magic script as well as the schematic, since the blocks are
simulated from their extractions, and LVS still matches with it.

## Crossings

doc/crossings.rst holds the block benches and the whole drawn mixer where the corners' pairings cross (fast
and hot at 1.08 V, each process with the other end's passives), run by `make block` and `make crossings`
outside CI, with the LO's skew and duty at gp and gn at each. Every crossing meets every row that its benches
print; the LO buffer's schematic alone reads 6.0 ps of skew at slow transistors with bcs passives, where the
drawn buffer in the mixer reads 0.44 ps. Those runs used the benches before the changes of Sign-off cost
(windows from 200 ns, Sparse) and were not rerun with them.

## Sign-off cost

The whole `.ci/run` of commit 3a2d32e, on a clean clone with an empty HOME, took 14.8 minutes on 8 cores with
nothing else running and 88.6 CPU-minutes of user and system time (`/usr/bin/time`, 5266 s user and 48 s
system). Pinned to two cores (`taskset -c 0,1`) on another clean clone it took 43.4 minutes and 82.4
CPU-minutes, with the same seven verdicts and every figure the same. The run of 059cba6 took 41.1 minutes on 8
cores, 187 CPU-minutes, and 126.1 minutes pinned to two cores. The limits are 120 CPU-minutes, 70 minutes on two
cores and the specification's 30 minutes on 8 cores, so all three are met, and about 70 of the 160
CPU-minutes allowed with the quadrature pair remain for it.

The run of commit 1a8465a, which changes only documents from 3fcd5a7 (86.0 CPU-minutes on 8 cores), took 21.1
minutes and 127.5 CPU-minutes on 8 cores (7582 s user, 70 s system) and 63.5 minutes and 120.9 CPU-minutes
pinned to two cores (7185 s user, 66 s system), on clean clones with an empty HOME, with the same seven
verdicts and the same values.csv in both. In the run on 8 cores its long benches ran 1.3 to 1.7 times their
mean runs in the table below, read the same way from the run folders' file times (the conversion 108 s against
63 s). Nothing that runs changed, so we take it for the machine's speed
that day, which we have not measured apart; the 120 CPU-minutes are missed by that run, and `ci_time` stands
in `signoff/pending`.

What changed, bench by bench, with every row, corner, sample count, window and view as before:

- KLU in every transient deck (`.option klu`): the same steps and figures in 0.73 to 0.77 of Sparse's CPU
  (conversion, compression, twotone, cmfb, wake and the model's decks, each run once at tt with and without
  it). The noise
  bench stays on Sparse, which .noise needs, and so does the LO buffer's own bench, which took 158 s and 55447
  steps with KLU against 27 s and 39396 with Sparse.
- Only the traces that the post scripts read are saved.
- Every first window starts at 100 ns instead of 200 ns. The operating point starts the coupling caps at their
  DC state, so only the LO start and the loops settle: in conversion runs to 500 ns the 20 MHz line read over
  50 ns stays within 0.001 dB of its settled value from 50 ns on at tt and fast_hot, the slowest, and from 40 ns
  at slow_cold, and 100 ns is twice that. The settling, window and recovery times and the source's EMF are
  written once, in benches/stimulus.spice, and the post scripts find each window from the levels that the deck
  writes (v(level), v(on)).
- Each compression level lasts 55 ns and is read over its last 50 ns, so 5 ns after its step: read from the
  step itself, as before, a 2 dB step read 0.02 to 0.04 dB low, since the IF trails it by under 1 ns, and
  ICP1dB read 0.06 to 0.17 dB low. This is a correction, not a cost lever; it costs 65 ns a run.
- The wake-up runs to 900 ns, which measures a wake-up of up to 680 ns, and only a later one reruns to 1.3 us.
- The model's own gain row (model_conv_gain) comes from the short model_conversion bench, so the fault
  mirror_copy_diode reruns 58 s a corner instead of the whole model bench's 244 s.
- The IIP2 samples run on an LO-periodic time grid at reltol 1.25e-5 (doc/iip2_convergence.rst), which is
  converged and takes 109 s a sample, against 276 s in the CPU table of the run at ab98131.
- In `make check` the whole mixer's signoff run takes every core and the six other configurations run one after
  another on one core beside it; in lobandmixer's configuration the longest benches come first.

Each changed figure before (runs of 059cba6's benches on this machine, `signoff sim` at the three corners)
and after (this run), against what the solver's noise allows:

| bench | figure | tt | slow_cold | fast_hot | allowed |
|---|---|---|---|---|---|
| conversion | gain_db | 4.9938 / 4.9939 | 4.4419 / 4.4420 | 5.5122 / 5.5123 | 0.05 dB |
| conversion | power_mw | 4.6261 / 4.6262 | 3.7249 / 3.7249 | 5.5666 / 5.5667 | |
| conversion | if_purity_db | 74.66 / 74.72 | 69.31 / 69.56 | 82.12 / 82.15 | (rows at 30 dB) |
| twotone | iip3_dbm | 3.1345 / 3.1319 | 2.3067 / 2.3032 | 3.6449 / 3.6430 | 0.2 dB |
| compression | icp1db_dbm | -6.7744 / -6.5998 | -7.7138 / -7.6581 | -6.0408 / -5.9160 | 0.05 dB |
| cmfb | pm_deg | 77.020 / 77.020 | 77.620 / 77.620 | 76.987 / 76.987 | 0.5 deg |
| cmfb | cm_error_mv | 3.2519 / 3.2519 | 2.2674 / 2.2674 | 3.1995 / 3.1995 | |
| wake | wake_us | 0.43 / 0.43 | 0.56 / 0.56 | 0.33 / 0.33 | |
| model | gain_error_db | 0.0596 / 0.0594 | 0.0886 / 0.0885 | 0.0366 / 0.0365 | |
| model | model_iip3_error_db | 0.0115 / 0.0115 | 0.0053 / 0.0053 | 0.0349 / 0.0349 | |
| model, model_conversion | model_gain_db (model_conv_gain) | 5.0534 / 5.0574 | 4.5304 / 4.5355 | 5.5488 / 5.5525 | |
| twotone, samples | iip2_dbm, samples 1 to 4 at tt | 67.96, 64.92, 64.21, 63.54 / 79.45, 95.23, 63.18, 64.68 | | | 1 dB on halving reltol |
| twotone, samples | iip2_dbm, worst of 16 (sample 8) | 53.63 (the run of ab98131) / 54.37 | | | |

ICP1dB moved by the correction of its read. With 50 ns steps read from the step, as before, the 100 ns
settling moved it by 0.0008 to 0.0013 dB (runs of the compression bench at the three corners), and KLU moved
no figure of the bench by more than 1e-7 (tt). IF purity still wanders by up to 0.25 dB from 100 ns at
slow_cold and needs 150 ns to hold within 0.03 dB; the function rows stand near 70 dB against 30 and were not
sized on it. model_conv_gain now comes from the fit without its cubic,
which moves the model's gain at -30 dBm by 0.004 to 0.005 dB. The cmfb bench keeps its timing, and the step's
overshoot (no row) reads 0.257, 0.109 and 0.484 % against 0.247, 0.093 and 0.472 % before. IIP2 before was
the solver's error; the samples' figures after are the converged ones, and the worst moved by 0.7 dB.

Each bench's runs in this run, the wall time of each from its run folder's file times. Up to nine runs shared
eight cores while the other configurations ran, so the times overstate CPU time by up to about a tenth (their
sum, 95.5 minutes, is above the whole run's 88.6 CPU-minutes, builds and tests included). The mean runs of the
run pinned to two cores at ab98131 (the CPU table before) stand beside them.

| configuration | bench | runs | mean run | before | minutes |
|---|---|---|---|---|---|
| lobandmixer | model | 3 | 244 s | 404 s | 12.2 |
| lobandmixer | model_conversion | 3 | 58 s | | 2.9 |
| lobandmixer | wake | 3 | 168 s | 421 s | 8.4 |
| lobandmixer | powerdown | 3 | 14 s | 24 s | 0.7 |
| lobandmixer | twotone at the corners | 3 | 192 s | 425 s | 9.6 |
| lobandmixer | twotone, IIP2 samples at tt | 16 | 109 s | 276 s | 29.2 |
| lobandmixer | conversion | 3 | 63 s | 175 s | 3.2 |
| lobandmixer | compression | 3 | 175 s | 337 s | 8.8 |
| lobandmixer | cmfb | 3 | 145 s | 251 s | 7.3 |
| lobandmixer | noise | 3 | 2 s | 2 s | 0.1 |
| lobandmixer | gm_loop | 3 | 5 s | 5 s | 0.2 |
| lobandmixer | lobuf_loop | 3 | 10 s | 13 s | 0.5 |
| lbm_mixer | conversion | 3 | 118 s | 177 s | 5.9 |
| lbm_mixer | layout_rules | 3 | 26 s | 2 s | 1.3 |
| lbm_core | core_gain | 3 | 8 s | 4 s | 0.4 |
| lbm_core | layout_rules | 3 | 3 s | 1 s | 0.1 |
| lbm_gmbias | replica_loop | 3 | 3 s | 4 s | 0.1 |
| lbm_gmbias | layout_rules | 3 | 7 s | 1 s | 0.4 |
| lbm_load | cmfb_amplifier | 3 | 5 s | 4 s | 0.3 |
| lbm_load | layout_rules | 3 | 4 s | 1 s | 0.2 |
| lbm_lobuf | lobuf_edges | 3 | 54 s | 53 s | 2.7 |
| lbm_lobuf | layout_rules | 3 | 13 s | 1 s | 0.7 |
| lbm_bias | bias_ratios | 3 | 2 s | 3 s | 0.1 |
| lbm_bias | layout_rules | 3 | 8 s | 1 s | 0.4 |
| lobandmixer faults (wall time) | gmbias_inputs_swapped, lobuf_enable_tied, mirror_copy_diode | 3 | | 1290 s | 2.1 (125 s) |

The layout rule script and core_gain (which now also sweeps for the dp pole) read longer than before: their
runs now share the cores with the whole mixer's, where they once ran alone, and we did not time them alone.

## Logic

The IP has no digital logic: the LO buffer and the power-down gates are transistor-level. The sign-off's logic
items (a self-checking bench, the Icarus reset test, the OpenROAD flow and the logic fault) do not apply.

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout's Python module
(installed by pip), OpenVAF, Python 3.11 with pip, GNU make and the `signoff` command, which is the project's
sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make tran` | installs the Python packages, netlists the schematics, draws and extracts every cell and the macro, builds the model and runs a conversion at typical |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on every configuration |

`.ci/run` installs what is missing and runs both, `make tran` first, as a newcomer would. The Makefile sets
PDK=ihp-sg13g2 for the tools it starts, since the kit's xschemrc reads the set-up of `$PDK`.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | RF, 100 ohm differential termination on chip, pins at 0 V DC |
| lo | input | LO clock, 880 MHz, CMOS levels |
| ifp, ifn | output | IF, for 2 kohm differential and 1 pF per side to vss |
| iref | input | 50 uA reference current pushed into the pin while en is high; the SoC stops it while en is low |
| en | input | power-down, CMOS levels, high is on |

## Make targets

| target | what it runs |
|---|---|
| `make tran CORNER=ss VDD=1.08 TEMP=-40` | conversion at one corner (CORNER takes tt, ss, ff or a corner's name; a supply or temperature outside the kit's models is refused) |
| `make twotone CORNER=ff TEMP=85 VIEW=extracted` | IP3 and IP2 from two tones, and compression |
| `make cmfb` | common-mode loop margin at three frozen LO states, and a step with the LO running |
| `make noise` | the noise figure estimate |
| `make mc` | IIP2 over 16 fixed-seed mismatch samples at tt |
| `make budget` | each block's share of gain, harmonics and noise, LO frozen with the pair on, on the schematics outside signoff |
| `make layout lvs pex` | every cell's GDS and the macro's, Magic's netlists with their LVS matches, the merged netlists and the macro's wire loads |
| `make picture` | doc/lbm_core.png and doc/lbm_mixer.png from the GDS |
| `make symbols` | the block symbols that lbm_core.sch places, made by xschem |
| `make block BENCH=lbm_gm CORNER=ss PASSIVES=bcs` | a block bench from benches/blocks, outside signoff |
| `make crossings` | the gates bench and the replica loop at the four crossings, outside CI (doc/crossings.rst) |
| `make model` | the model's fit and the transistors' two-tone and compression at slow_cold (MODEL_CORNER), then the model's long sweeps against them into doc/model.rst |
| `make power` | each block's supply power with the LO running at tt, outside signoff |
| `make datasheet` | doc/datasheet.rst and its plots from the last signoff runs, make model and make power (it runs them first where their results are missing) |
| `make test` | pytest |
| `make check` | pytest, then `signoff run` on every configuration in signoff/: the whole mixer's on every core, the others one after another beside it on one |

VIEW is `extracted` (the merged extractions) unless set to `schematic`; both take the macro's wire loads.

## Files

| folder | contents |
|---|---|
| cells/ | the xschem schematics: lbm_core and the blocks it places (lbm_gm, lbm_mirror, lbm_quad, with their symbols), lbm_gmbias, lbm_load, lbm_lobuf, lbm_bias |
| layout/ | one Magic script for each drawn cell and one for the macro, with the drawing procedures they share |
| spice/ | the hand-written top level lbm_mixer |
| model/ | the Verilog-A model of the mixer |
| benches/ | the ngspice decks that signoff runs, with stimulus.spice holding the RF source's EMF and the settling and window times that every transient bench shares; blocks/ holds the block benches used while designing, model/ the model's fit decks, crossings.toml the crossings' corners |
| lobandmixer/ | the spectrum, intercept, stability and noise code run as the benches' post scripts, the finger merge of the extractions and the macro's wire loads, the model's fit and sweeps, and the datasheet's writer |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest for the Python package and the layout rule script; cases/ draws the rule script's test layouts, faults/ holds the planted faults |
| tools/ | the corner header for block benches, the layout rule script, the EXTBlock step and the layout pictures |
| doc/ | design review, design failures, attempts at unmet rows, the IIP2 bench's convergence study, runs at the corners' crossings, the model's sweeps and the datasheet (both written by make, with their plots) |

The raw files of ngspice are read with spicelib, which fails on a truncated file as the benches need. The
noise runs name several parts of one OSDI device alike, which spicelib refuses, so those real-valued files are
read by a small reader in `lobandmixer/waves.py` that checks the data's size.
