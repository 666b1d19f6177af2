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
 vss         vss   (M1's gate bias from a replica loop)

 lo ── lbm_lobuf (inverter chain, coupling caps, vbq) ── gp, gn ── quad gates
 iref ── lbm_bias ── 50 uA to every block
```

## Results

Every figure below comes from `signoff run signoff/lobandmixer.toml`, as `.ci/run` runs it on a clean
clone, on the schematics with estimated wire loads (no layout is drawn yet), at the corners tt (tt, 1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The rows
marked own are the project's, not the specification's.

| row | limit | worst (corner) | range | bench | status |
|---|---|---|---|---|---|
| function_tt, IF purity at typical | at least 30 dB | 77.3 dB (tt) | | conversion | met |
| function, IF purity | at least 30 dB | 72.5 dB (slow_cold) | 72.5 to 84.1 dB | conversion | met |
| conv_gain | 3 to 12 dB | 4.82 dB (slow_cold) | 4.82 to 5.68 dB | conversion | met on the schematic |
| iip3 | at least -5 dBm | +1.50 dBm (slow_cold) | +1.50 to +3.86 dBm | twotone | met on the schematic |
| icp1db | at least -16 dBm | -7.95 dBm (slow_cold) | -7.95 to -5.90 dBm | compression | met on the schematic |
| iip2, 16 mismatch samples at tt | at least +25 dBm | +52.6 dBm (sample 13) | +52.6 to +73.7 dBm | twotone | met |
| cmfb_pm | at least 55 deg | 77.2 deg (tt) | 77.2 to 77.6 deg | cmfb | met |
| cmfb_cm | at most 50 mV | 2.95 mV (tt) | 2.05 to 2.95 mV | cmfb | met |
| power | at most 8 mW | 4.67 mW (tt) | | conversion | met |
| model_gain | at most 0.5 dB | | | model | not built yet |
| nf_ssb, stretch | at most 15 dB | 24.0 dB (slow_cold), an estimate | 23.8 to 24.0 dB | noise | missed |
| iip3_stretch | at least 0 dBm | +1.50 dBm (slow_cold) | | twotone | met |
| gm_loop_pm, own | at least 60 deg | 101.2 deg (fast_hot) | 101.2 to 110.4 deg | gm_loop | met |
| gm_startup, own | at most 1 mV | below 1 uV | | gm_loop | met |
| lobuf_loop_pm, own | at least 60 deg | 86.4 deg (tt) | 86.4 to 88.5 deg | lobuf_loop | met |
| lobuf_startup, own | at most 1 mV | below 1 uV | | lobuf_loop | met |

The specification holds conv_gain, iip3 and icp1db to the extracted core, which is not drawn yet, so they are
met only on the schematic. The trim current of the CMFB stays between 69 and 162 uA per side of its 0 to
250 uA range (cmfb, three corners). `signoff/pending` lists all that is open.

## Bench CPU time

Each figure is the time of one run on one core while eight ran at once, from the `signoff run` of `.ci/run`
on a clean clone. That run took 26 minutes on 8 cores.

| bench | runs | time of one run |
|---|---|---|
| conversion | 3 | 200 to 220 s |
| twotone (1.1 us: two levels and no RF) | 3 + 16 samples | 400 to 520 s |
| compression (13 levels of 50 ns) | 3 | 360 to 430 s |
| cmfb (.ac at three frozen states and a 300 ns step) | 3 | 210 to 250 s |
| noise | 3 | 2 to 5 s |
| gm_loop, lobuf_loop | 3 each | 5 to 7 s, 10 to 11 s |

## Set-up

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Python 3.11 with pip, GNU make and
the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make tran` | installs the Python packages, netlists the schematics and runs a conversion at typical |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on every configuration |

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
| `make twotone CORNER=ff TEMP=85` | IP3 and IP2 from two tones, and compression |
| `make cmfb` | common-mode loop margin at three frozen LO states, and a step with the LO running |
| `make noise` | the noise figure estimate |
| `make mc` | IIP2 over 16 fixed-seed mismatch samples at tt |
| `make budget` | each block's share of gain, harmonics and noise, LO frozen with the pair on |
| `make block BENCH=lbm_gm CORNER=ss PASSIVES=bcs` | a block bench from benches/blocks, outside signoff |
| `make test` | pytest |
| `make check` | pytest, then `signoff run` |

`VIEW=extracted`, `make layout lvs pex`, `make model` and `make datasheet` fail with a message until the
core is drawn and the model exists; `signoff/pending` lists them.

## Files

| folder | contents |
|---|---|
| cells/ | the six leaf cells as xschem schematics |
| spice/ | the hand-written top level lbm_mixer and its estimated wire loads |
| benches/ | the ngspice decks that signoff runs; blocks/ holds the block benches used while designing |
| lobandmixer/ | the spectrum, intercept, stability and noise code run as the benches' post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest for the Python package |
| tools/ | the corner header for block benches, and the script that writes lbm_lobuf.sch from its device table |
| doc/ | design review, design failures, attempts at unmet rows, runs at the corners' crossings |

The raw files of ngspice are read with spicelib, which fails on a truncated file as the benches need. The
noise runs name several parts of one OSDI device alike, which spicelib refuses, so those real-valued files are
read by a small reader in `lobandmixer/waves.py` that checks the data's size.
