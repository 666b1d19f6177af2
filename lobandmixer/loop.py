import re
import sys
from pathlib import Path

import numpy as np

from . import netlist as netlist_module
from . import post, stability, waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parents[1]
RAMP_END = 1e-6
STEP = 4e-6

# cell, the net on a channel end of the device whose gate is moved to probe_gate, the net that gate leaves (the
# amplifier's side). The device is found by its nets, since an extraction renames it.
LOOPS = {
    "gm": ("lbm_gmbias", "replica_drain", "gate_bias", ["diode_ua"]),
    "lobuf": ("lbm_lobuf", "vdd", "amp_out", ["vbq_v", "sp_v"]),
}


def probe_cell(netlist, cell, channel, net):
    """The cell renamed CELL_probe, with net and probe_gate as its first two ports (net moves to the front where
    it is a port already), and the gate of the one MOS with its gate on net and a channel end on channel moved
    from net to probe_gate, so that a bench can open the loop there."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b", netlist)
    if not found:
        raise BenchError(f"the netlist has no .subckt {cell}")
    body, moved = [], []
    for line in found[2].split("\n"):
        words = line.split()
        if (len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() in netlist_module.MOS
                and words[2].lower() == net and channel in (words[1].lower(), words[3].lower())):
            words[2] = "probe_gate"
            line = " ".join(words)
            moved.append(words[0])
        body.append(line)
    if len(moved) != 1:
        raise BenchError(f"{cell} has {len(moved)} MOS with the gate on {net} and a channel end on {channel}, not one")
    ports = " ".join(port for port in found[1].split() if port.lower() != net)
    return f".subckt {cell}_probe {net} probe_gate {ports}\n" + "\n".join(body) + ".ends\n"


def _settled(time, values, start, stop, band):
    """How long after start the wave last stood outside a band around its value at stop."""
    final = np.interp(stop, time, values)
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(values[inside] - final) > band)[0]
    return (time[inside][outside[-1]] - start) if len(outside) else 0.0


def figures(folder, extra=()):
    """Tian's loop gain, and the ramp's end against the operating point of the probe copy, whose supply is
    steady (an .op after the ramp would take the supply at t = 0)."""
    ramp = waves.read(folder / "loop_startup.raw", ["watched"])
    point = waves.read(folder / "loop_op.raw", ["watched_op", *extra], sweep=None)
    loop = waves.read(folder / "loop_ac.raw", ["loop"], sweep="frequency")
    time, watched = ramp["time"], ramp["watched"]
    final = np.interp(STEP - 1e-9, time, watched)
    after_ramp = (time >= RAMP_END) & (time < STEP)
    # A loop with no unity crossing has no margin to print; its row then stands unmeasured, which fails, while
    # the bias figures below still show what the loop did. The note avoids the word error, which would void the
    # whole run, bias figures included.
    try:
        margin, crossing = stability.phase_margin(loop["frequency"], loop["loop"])
        stable = {"pm_deg": margin, "unity_mhz": crossing / 1e6}
    except BenchError as reason:
        print(f"no phase margin: {reason}", file=sys.stderr)
        stable = {}
    return stable | {
        "startup_error_mv": abs(final - point["watched_op"][0]) * 1e3,
        "startup_overshoot_mv": max(0.0, (watched[after_ramp].max() - final) * 1e3),
        "startup_settle_us": _settled(time, watched, 0.0, STEP - 1e-9, 1e-3) * 1e6,
        "supply_step_settle_ns": _settled(time, watched, STEP, time[-1], 1e-3) * 1e9,
    } | {name: float(point[name][0]) for name in extra}


def run(name):
    cell, channel, net, extra = LOOPS[name]
    folder, netlist, header = (Path(value) for value in post.environment("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
    (folder / "probe.spice").write_text(probe_cell(netlist.read_text(), cell, channel, net))
    body = (ROOT / f"benches/{name}_loop.sp").read_text().split("\n", 1)[1]
    waves.simulate(folder, "loop", f"* {cell} loop\n.include {header}\n.include {netlist}\n.include probe.spice\n{body}\n.end\n")
    return figures(folder, extra)


def main(argv):
    if len(argv) != 1 or argv[0] not in LOOPS:
        print(f"usage: python3 -m lobandmixer.loop {{{','.join(LOOPS)}}}", file=sys.stderr)
        return 2
    return post.report(lambda: run(argv[0]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
