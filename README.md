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

RESULTS_TABLE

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
| doc/ | design review, design failures |

The raw files of ngspice are read with spicelib, which fails on a truncated file as the benches need. The
noise runs name several parts of one OSDI device alike, which spicelib refuses, so those real-valued files are
read by a small reader in `lobandmixer/waves.py` that checks the data's size.
