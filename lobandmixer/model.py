import re
import sys
from pathlib import Path

import numpy as np

from . import fit, post, spectrum, waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parents[1]
SWING = 0.45
LO_PERIOD = 1 / 880e6
LO_EDGE = 30e-12
IF_WINDOW = 100e-9
TEST_CURRENT = 20e-6
PARAMETERS = ("r_in", "c_in", "gm", "a2", "a3", "lo_threshold", "lo_slope", "r_out", "c_out", "v_cm", "i_supply")


def deck(bench, header, netlist=None, model=None):
    """A bench with its includes made absolute, under the corner's header; model stands in for lbm_mixer.spice."""
    path = ROOT / bench
    title, body = path.read_text().split("\n", 1)
    lines = [title, f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    for line in body.split("\n"):
        found = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if found:
            target = (path.parent / found[1]).resolve()
            line = f".include {model if model and target.name == 'lbm_mixer.spice' else target}"
        lines.append(line)
    return "\n".join(lines) + "\n.end\n"


def running_levels(folder):
    """({level: tone lines at the IF}, {level: available dBm per tone}) of a two-tone with the LO running."""
    traces = waves.read(folder / "running_tones.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "v(level)"])
    time = traces["time"]
    windows, powers = post.level_windows(time, traces["v(level)"])
    if set(windows) != {"high", "low"}:
        raise BenchError(f"{folder / 'running_tones.raw'} holds the levels {sorted(windows)}, not high and low")
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], windows["high"], spectrum.WINDOW), post.LO)
    pins, output = traces["v(rfp)"] - traces["v(rfn)"], traces["v(ifp)"] - traces["v(ifn)"]
    lines = {level: fit.tone_lines(time, pins, output, start, spectrum.WINDOW, shift=post.LO) for level, start in windows.items()}
    return lines, powers


def running_iip3(folder):
    lines, powers = running_levels(folder)
    return fit.running_iip3(lines["high"], lines["low"], powers["high"], powers["low"])


def fitted(folder, vdd, cubic=True):
    """The model's parameters, and the block figures they came from, out of the fit, switching and running two-tone
    runs; without the cubic, a3 is left at zero and the two-tone is not read."""
    point = waves.read(folder / "fit_op.raw", ["supply_current", "if_common"], sweep=None)
    states, gains, admittance = [], [], None
    for path in sorted(folder.glob("fit_state_*.raw")):
        state = float(path.stem.removeprefix("fit_state_"))
        run = waves.read(path, ["gain", "input_admittance"], sweep="frequency")
        states.append(state)
        gains.append(complex(run["gain"][0]))
        if state == 1:
            admittance = complex(run["input_admittance"][0])
    if admittance is None:
        raise BenchError(f"{folder} holds no run with the pair on")
    table = fit.switching_table(states, gains)
    r_in, c_in = fit.termination(admittance, post.RF)
    running = waves.read(folder / "switching.raw", ["drive", "v(lo)", "v(ifp)", "v(ifn)"])
    time = running["time"]
    start = post.last_window(time, IF_WINDOW)
    spectrum.check_clock(waves.frequency(time, running["v(lo)"], start, IF_WINDOW), 1 / LO_PERIOD)
    held, switching = fit.transistor_switching(time, running["drive"], SWING, table, LO_PERIOD)
    test = TEST_CURRENT * np.sin(2 * np.pi * post.IF * time)
    r_out, c_out = fit.output(fit.impedance(time, running["v(ifp)"] - running["v(ifn)"], test, start, IF_WINDOW, post.IF), post.IF)
    slope = fit.lo_slope(switching, vdd / 2, vdd, LO_PERIOD, LO_EDGE)
    # Fit no quadratic: the tanh is odd over the LO period, so the model's a2 reaches no IF line.
    a3, cubic_figures = 0.0, {}
    if cubic:
        tones, powers = running_levels(folder)
        a3, _, phase, spread = fit.running_cubic(tones["high"], tones["low"], 0.0, slope, vdd / 2, vdd, LO_PERIOD, LO_EDGE)
        cubic_figures = {"a3_per_v2": a3, "im3_phase_deg": phase, "im3_side_spread_db": spread,
                         "transistor_iip3_dbm": fit.running_iip3(tones["high"], tones["low"], powers["high"], powers["low"])}
    parameters = {
        "r_in": r_in, "c_in": c_in, "gm": abs(gains[states.index(1.0)]) * held, "a2": 0.0, "a3": a3,
        "lo_threshold": vdd / 2, "lo_slope": slope,
        "r_out": r_out, "c_out": c_out, "v_cm": float(point["if_common"][0]), "i_supply": float(point["supply_current"][0]),
    }
    figures = {
        "gm_ms": parameters["gm"] * 1e3, **cubic_figures,
        "switching_efficiency": switching / (4 / np.pi), "driven_share": held,
        "lo_slope_mv": parameters["lo_slope"] * 1e3, "r_in_ohm": r_in, "c_in_ff": c_in * 1e15,
        "r_out_ohm": r_out, "c_out_ff": c_out * 1e15, "v_cm_v": parameters["v_cm"],
    }
    return parameters, figures


def model_netlist(parameters, corner):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    return (f"* lobandmixer model fitted at {corner} by lobandmixer.model\n"
            ".subckt lbm_mixer vdd vss rfp rfn lo ifp ifn iref en\n"
            "nmodel vdd vss rfp rfn lo ifp ifn iref en lbm_mixer_fitted\n"
            f".model lbm_mixer_fitted lbm_mixer {values}\n"
            ".ends\n")


def _fit(cubic):
    """(run folder, header, the fitted model's netlist in the folder, the fit's figures) of the corner that
    signoff's variables name."""
    folder, header, netlist, vdd, corner = post.environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    folder, vdd = Path(folder), float(vdd)
    waves.simulate(folder, "fit", deck("benches/model/fit.sp", header, netlist))
    waves.simulate(folder, "switching", deck("benches/model/switching.sp", header, netlist))
    if cubic:
        waves.simulate(folder, "running_tones", deck("benches/model/running_tones.sp", header, netlist))
    parameters, figures = fitted(folder, vdd, cubic)
    model = folder / "model.spice"
    model.write_text(model_netlist(parameters, corner))
    return folder, header, netlist, model, figures


def run():
    """The fit, then the model against the transistors: conversion gain and IIP3 from two tones with the LO running."""
    folder, header, netlist, model, figures = _fit(cubic=True)
    for bench in ("benches/conversion.sp", "benches/twotone.sp", "benches/model/running_tones.sp"):
        waves.simulate(folder / "model", Path(bench).stem, deck(bench, header, model=model))
    waves.simulate(folder / "transistors", "conversion", deck("benches/conversion.sp", header, netlist))
    modelled = post.conversion(folder / "model")
    transistors = post.conversion(folder / "transistors")
    running = running_iip3(folder / "model")
    return {
        "gain_error_db": abs(modelled["gain_db"] - transistors["gain_db"]),
        "model_gain_db": modelled["gain_db"],
        "transistor_gain_db": transistors["gain_db"],
        "model_iip3_dbm": post.twotone(folder / "model")["iip3_dbm"],
        "model_iip3_error_db": abs(running - figures["transistor_iip3_dbm"]),
        "model_running_iip3_dbm": running,
    } | figures


def run_conversion():
    """The fit without its cubic, then the model's own conversion gain: no transistor run beyond the fit's, so a
    fault in the core reruns in about a fifth of the whole bench's time. At -30 dBm the cubic moves the gain by
    under 0.01 dB."""
    folder, header, _, model, figures = _fit(cubic=False)
    waves.simulate(folder / "model", "conversion", deck("benches/conversion.sp", header, model=model))
    return {"model_gain_db": post.conversion(folder / "model")["gain_db"]} | figures


def main(argv):
    runs = {(): run, ("conversion",): run_conversion}
    if tuple(argv) not in runs:
        print("usage: python3 -m lobandmixer.model [conversion]", file=sys.stderr)
        return 2
    return post.report(runs[tuple(argv)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
