#!/usr/bin/env python3
"""Write cells/lbm_lobuf.sch in xschem's text format from the device table below: python3 tools/lobuf_schematic.py > cells/lbm_lobuf.sch"""
import sys
import textwrap

PMOS, NMOS, RES, CAP = "pmos", "nmos", "rppd", "cap"
lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "lo"), ("opin", "gp"), ("opin", "gn"), ("iopin", "ibias")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -400 {-140 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

label_count = 0


def label(x, y, net, right=True):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def text(x, y, words, size=0.2):
    if not words:
        return
    lines.append(f"T {{{textwrap.fill(words, 44)}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(kind, name, x, y, w, l, ng, d, g, s, b, note):
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
    top, bottom = (d, s) if kind == NMOS else (s, d)
    label(x + 20, y - 30, top)
    label(x - 20, y, g, right=False)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, b)
    text(x + 170, y - 20, note)


def passive(symbol, attributes, x, y, top, bottom, note):
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(x + 170, y - 20, note)


def rppd(name, x, y, w, l, a, c, note):
    passive("rppd", f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1", x, y, a, c, note)


def cmim(name, x, y, w, l, plus, minus, note):
    passive("cap_cmim", f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", x, y, plus, minus, note)


text(0, -520, "Written by tools/lobuf_schematic.py from its device table; edit the table, not this file.")

# chain: lo splits into an odd (plus) and an even (minus) inverter path
text(0, -420, "LO CHAIN", 0.3)
mos(PMOS, "M1", 0, -300, "2u", "0.13u", 1, "lo_inv", "lo", "vdd", "vdd", "input inverter, small load on the 50 ohm source")
mos(NMOS, "M2", 0, -160, "1u", "0.13u", 1, "lo_inv", "lo", "vss", "vss", "")
mos(PMOS, "M3", 0, 0, "2.1u", "0.13u", 1, "plus_mid", "lo_inv", "vdd", "vdd", "2.1u sets the duty of the plus path")
mos(NMOS, "M4", 0, 140, "1u", "0.13u", 1, "plus_mid", "lo_inv", "vss", "vss", "")
mos(PMOS, "M5", 0, 300, "1.1u", "0.13u", 1, "minus_mid", "lo", "vdd", "vdd", "half size: one stage slower, matches the plus path delay")
mos(NMOS, "M6", 0, 440, "0.55u", "0.13u", 1, "minus_mid", "lo", "vss", "vss", "")
mos(PMOS, "M7", 500, -300, "4u", "0.13u", 2, "plus_pre", "plus_mid", "vdd", "vdd", "predriver, fanout 4 into the driver")
mos(NMOS, "M8", 500, -160, "2u", "0.13u", 1, "plus_pre", "plus_mid", "vss", "vss", "")
mos(PMOS, "M9", 500, 0, "4u", "0.13u", 2, "minus_pre", "minus_mid", "vdd", "vdd", "same as M7/M8")
mos(NMOS, "M10", 500, 140, "2u", "0.13u", 1, "minus_pre", "minus_mid", "vss", "vss", "")

text(1000, -420, "PREDRIVER KEEPERS", 0.3)
mos(PMOS, "M11", 1000, -300, "1u", "0.13u", 1, "minus_pre", "plus_pre", "vdd", "vdd", "weak cross-coupled pair, a quarter of the predriver")
mos(NMOS, "M12", 1000, -160, "0.5u", "0.13u", 1, "minus_pre", "plus_pre", "vss", "vss", "")
mos(PMOS, "M13", 1000, 0, "1u", "0.13u", 1, "plus_pre", "minus_pre", "vdd", "vdd", "")
mos(NMOS, "M14", 1000, 140, "0.5u", "0.13u", 1, "plus_pre", "minus_pre", "vss", "vss", "")

text(1500, -420, "DRIVERS", 0.3)
mos(PMOS, "M15", 1500, -300, "14u", "0.13u", 7, "plus_drive", "plus_pre", "vdd", "vdd",
    "drives 0.43 pF in series with the quad gates, about 60 ps from predriver to output")
mos(NMOS, "M16", 1500, -160, "8.8u", "0.13u", 4, "plus_drive", "plus_pre", "vss", "vss",
    "8.8u balances the gate edges at slow_cold")
mos(PMOS, "M17", 1500, 0, "14u", "0.13u", 7, "minus_drive", "minus_pre", "vdd", "vdd", "same as M15/M16")
mos(NMOS, "M18", 1500, 140, "8.8u", "0.13u", 4, "minus_drive", "minus_pre", "vss", "vss", "")

text(2000, -420, "OUTPUT KEEPERS", 0.3)
mos(PMOS, "M19", 2000, -300, "8u", "0.13u", 4, "minus_drive", "plus_drive", "vdd", "vdd",
    "cross-coupled at half the driver: holds the skew under 2 ps at every corner")
mos(NMOS, "M20", 2000, -160, "4u", "0.13u", 2, "minus_drive", "plus_drive", "vss", "vss", "")
mos(PMOS, "M21", 2000, 0, "8u", "0.13u", 4, "plus_drive", "minus_drive", "vdd", "vdd", "")
mos(NMOS, "M22", 2000, 140, "4u", "0.13u", 2, "plus_drive", "minus_drive", "vss", "vss", "")

text(2500, -420, "COUPLING AND GATE BIAS", 0.3)
cmim("C1", 2500, -300, "17e-6", "17e-6", "gp", "plus_drive", "0.43 pF: 0.9 V swing over the quad gates at tt")
cmim("C2", 2500, -140, "17e-6", "17e-6", "gn", "minus_drive", "bottom plate on the driver side")
rppd("R1", 2500, 20, "0.5e-6", "38.4e-6", "gp", "vbq", "20 kohm: R*C near 10 ns, gate levels within 1 mV after 64 to 92 ns")
rppd("R2", 2500, 180, "0.5e-6", "38.4e-6", "gn", "vbq", "")

text(0, 660, "BIAS", 0.3)
mos(PMOS, "M23", 0, 780, "12u", "1u", 3, "ibias", "ibias", "vdd", "vdd", "diode on the 50 uA sink, long L for matching")
mos(PMOS, "M24", 0, 940, "4.8u", "1u", 1, "nbias", "ibias", "vdd", "vdd", "20 uA")
mos(NMOS, "M25", 0, 1100, "4u", "2u", 1, "nbias", "nbias", "vss", "vss",
    "L = 2u in strong inversion for matching: the reference drop spreads 4 mV (1 sigma)")

text(500, 660, "REPLICA OF M4 AND ONE QUAD DEVICE", 0.3)
mos(PMOS, "M37", 500, 780, "2u", "0.13u", 1, "m4_bias", "m4_bias", "vdd", "vdd",
    "one 2 um finger of the mirror diode at its 33 uA")
mos(NMOS, "M36", 500, 940, "6.6u", "2u", 2, "m4_bias", "nbias", "vss", "vss", "33 uA")
mos(PMOS, "M26", 1000, 780, "2u", "0.13u", 1, "replica_source", "m4_bias", "vdd", "vdd",
    "one finger of the mirror output")
mos(PMOS, "M27", 1000, 940, "9u", "0.13u", 2, "replica_drain", "vbq", "replica_source", "vdd",
    "quad device near its crossing density, 3.3 uA/um")
rppd("R3", 1020, 1100, "0.5e-6", "31e-6", "replica_drain", "vss", "16 kohm: drain near the IF common mode")
rppd("R4", 1500, 780, "0.5e-6", "26.5e-6", "vdd", "reference",
     "13.8 kohm at 20 uA: M4 keeps 0.29 V in the replica, more on the LO edges")
mos(NMOS, "M28", 1500, 940, "4u", "2u", 1, "reference", "nbias", "vss", "vss", "20 uA")

text(2000, 660, "REPLICA AMPLIFIER", 0.3)
mos(PMOS, "M29", 2000, 780, "2u", "0.5u", 1, "mirror", "mirror", "vdd", "vdd", "")
mos(PMOS, "M30", 2400, 780, "2u", "0.5u", 1, "amp_out", "mirror", "vdd", "vdd", "")
mos(NMOS, "M31", 2000, 940, "4u", "1u", 2, "mirror", "reference", "tail", "vss", "pair in weak inversion, gain near 20")
mos(NMOS, "M32", 2400, 940, "4u", "1u", 2, "amp_out", "replica_source", "tail", "vss", "")
mos(NMOS, "M33", 2200, 1100, "2u", "2u", 1, "tail", "nbias", "vss", "vss", "10 uA")
cmim("C3", 2800, 940, "18e-6", "18e-6", "amp_out", "vss", "0.49 pF: loop unity gain 13 to 14 MHz, margin 87 deg or more")
mos(NMOS, "M34", 3200, 780, "4u", "0.13u", 2, "vdd", "amp_out", "vbq", "vss", "follower shifts amp_out down to vbq")
mos(NMOS, "M35", 3200, 940, "4u", "2u", 1, "vbq", "nbias", "vss", "vss", "20 uA; in triode at slow_cold (vbq 0.13 V), which only lowers the follower current to 16 uA")

sys.stdout.write("\n".join(lines) + "\n")
