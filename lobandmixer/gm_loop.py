import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stability, waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/gm_loop.sp"
RAMP_END = 1e-6
STEP = 4e-6


def probe_cell(netlist):
    """lbm_gm renamed lbm_gm_probe, with two ports in front and the replica's gate moved to probe_gate."""
    found = re.search(r"(?ims)^\.subckt\s+lbm_gm\s+([^\n]*)\n(.*?)^\.ends\b", netlist)
    if not found:
        raise BenchError("the netlist has no .subckt lbm_gm")
    body, moved = [], 0
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0].lower() == "xmreplica":
            if len(words) < 5 or words[2].lower() != "gate_bias":
                raise BenchError(f"the replica's gate is not on gate_bias: {line}")
            words[2] = "probe_gate"
            line, moved = " ".join(words), moved + 1
        body.append(line)
    if moved != 1:
        raise BenchError(f"lbm_gm has {moved} devices named XMreplica, not one")
    return f".subckt lbm_gm_probe gate_bias probe_gate {found[1].strip()}\n" + "\n".join(body) + ".ends\n"


def _settled(time, values, start, stop, band):
    """When the wave last left a band around its value at stop, counted from start."""
    final = np.interp(stop, time, values)
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(values[inside] - final) > band)[0]
    return (time[inside][outside[-1]] - start) if len(outside) else 0.0


def figures(folder):
    ramp = waves.read(folder / "gm_loop_startup.raw", ["v(xdut.gate_bias)", "diode_ua", "v(vdd)"])
    point = waves.read(folder / "gm_loop_op.raw", ["v(gate_bias)", "diode_op_ua"], sweep=None)
    loop = waves.read(folder / "gm_loop_ac.raw", ["loop"], sweep="frequency")
    time, gate, diode = ramp["time"], ramp["v(xdut.gate_bias)"], ramp["diode_ua"]
    margin, crossing = stability.phase_margin(loop["frequency"], loop["loop"])
    before_step = (time >= RAMP_END) & (time < STEP)
    final = np.interp(STEP - 1e-9, time, gate)
    return {
        "pm_deg": margin,
        "unity_mhz": crossing / 1e6,
        "startup_error_mv": abs(final - point["v(gate_bias)"][0]) * 1e3,
        "startup_overshoot_mv": max(0.0, (gate[before_step].max() - final) * 1e3),
        "startup_settle_us": _settled(time, gate, 0.0, STEP - 1e-9, 1e-3) * 1e6,
        "diode_ua": float(point["diode_op_ua"][0]),
        "supply_step_settle_ns": _settled(time, gate, STEP, time[-1], 1e-3) * 1e9,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    (folder / "probe.spice").write_text(probe_cell(netlist.read_text()))
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / "gm_loop.sp"
    deck.write_text(f"* lbm_gm replica loop\n.include {os.environ['SIGNOFF_HEADER']}\n.include {netlist}\n.include probe.spice\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "gm_loop.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {folder / 'gm_loop.log'}")
    return figures(folder)


if __name__ == "__main__":
    try:
        for name, value in main().items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
