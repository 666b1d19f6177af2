import os
import sys
from pathlib import Path

import numpy as np

from . import intercept, spectrum, stability, waves
from .waves import BenchError

LO = 880e6
RF = 900e6
IF = 20e6
START = 300e-9


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def _differential(traces, positive, negative):
    return traces[positive] - traces[negative]


def conversion(folder):
    traces = waves.read(folder / "conversion.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "i(vsupply)", "v(vdd)"])
    time = traces["time"]
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], START, spectrum.WINDOW), LO)
    output = spectrum.lines(time, _differential(traces, "v(ifp)", "v(ifn)"), START)
    source = spectrum.lines(time, _differential(traces, "v(rfp)", "v(rfn)"), START)
    power = waves.uniform(time, -traces["i(vsupply)"] * traces["v(vdd)"], START, spectrum.WINDOW, spectrum.POINTS)
    common = waves.uniform(time, 0.5 * (traces["v(ifp)"] + traces["v(ifn)"]), START, spectrum.WINDOW, spectrum.POINTS)
    return {
        "gain_db": float(spectrum.db(spectrum.line(output, IF)) - spectrum.db(spectrum.line(source, RF))),
        "if_purity_db": spectrum.purity(output, IF),
        "power_mw": float(np.mean(power) * 1e3),
        "if_common_mode_v": float(np.mean(common)),
        "if_line_mv": float(spectrum.line(output, IF) * 1e3),
    }


TONES = (900e6, 905e6)
TWOTONE_LEVELS = {"high": -20.0, "low": -23.0}
FLOOR_MARGIN_DB = 20.0


def _twotone_output(folder, name):
    traces = waves.read(folder / f"twotone_{name}.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)"])
    spectrum.check_clock(waves.frequency(traces["time"], traces["v(lo)"], START, spectrum.WINDOW), LO)
    return traces["time"], _differential(traces, "v(ifp)", "v(ifn)")


def _twotone_lines(output, reference=None):
    amplitudes = spectrum.lines(*output, START, reference=reference)
    return {frequency: float(spectrum.db(spectrum.line(amplitudes, frequency))) for frequency in (5e6, 15e6, 20e6, 25e6, 30e6)}


def twotone(folder):
    """IIP3 from the 15 and 30 MHz products, IIP2 from the 5 MHz product, at two levels, against a run with no RF."""
    outputs = {name: _twotone_output(folder, name) for name in ("high", "low", "quiet")}
    runs = {name: _twotone_lines(outputs[name], outputs["quiet"]) for name in ("high", "low")}
    runs["quiet"] = _twotone_lines(outputs["quiet"])
    levels = [TWOTONE_LEVELS["low"], TWOTONE_LEVELS["high"]]
    high, low, quiet = runs["high"], runs["low"], runs["quiet"]
    for wanted, frequencies in ((1, (20e6, 25e6)), (3, (15e6, 30e6))):
        for frequency in frequencies:
            measured = intercept.slope(levels, [low[frequency], high[frequency]])
            intercept.check_slope(f"the {frequency / 1e6:g} MHz line", measured, wanted, 0.2 if wanted == 1 else 0.5)
    level = TWOTONE_LEVELS["high"]
    iip3 = intercept.worst([intercept.third_order(level, high[20e6], high[15e6]),
                            intercept.third_order(level, high[25e6], high[30e6])])
    floor = quiet[5e6] + FLOOR_MARGIN_DB
    im2_slope = intercept.slope(levels, [low[5e6], high[5e6]])
    resolved = min(high[5e6], low[5e6]) >= floor and abs(im2_slope - 2) <= 0.5
    if resolved:
        product = high[5e6]
    else:
        # A 5 MHz line near the no-RF run, or one that does not rise 2 dB/dB, is not a clean IM2 product, so
        # the figure becomes a bound: the line and the floor together stand for the largest product it can hide.
        product = float(spectrum.db(10 ** (high[5e6] / 20) + 10 ** (floor / 20)))
    fundamental = 0.5 * (high[20e6] + high[25e6])
    return {
        "iip3_dbm": iip3,
        "iip2_dbm": intercept.second_order(level, fundamental, product),
        "iip2_resolved": int(resolved),
        "im2_above_floor_db": float(high[5e6] - quiet[5e6]),
        "im2_slope": im2_slope,
        "fundamental_dbv": fundamental,
    }


COMPRESSION_SETTLE = 300e-9
COMPRESSION_STEP = 50e-9


def compression(folder):
    """Gain from the RF source's EMF to the 20 MHz line, one IF period per level, and the level 1 dB down."""
    traces = waves.read(folder / "compression.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "v(amplitude)"])
    time = traces["time"]
    steps = int(round((time[-1] - COMPRESSION_SETTLE) / COMPRESSION_STEP))
    if steps < 3:
        raise BenchError(f"the run holds {steps} steps")
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], COMPRESSION_SETTLE, steps * COMPRESSION_STEP), LO)
    output = _differential(traces, "v(ifp)", "v(ifn)")
    inputs, gains = [], []
    for step in range(steps):
        start = COMPRESSION_SETTLE + step * COMPRESSION_STEP
        source = float(np.interp(start + COMPRESSION_STEP / 2, time, traces["v(amplitude)"]))
        amplitude = spectrum.line(spectrum.lines(time, output, start, COMPRESSION_STEP, 1000), IF, COMPRESSION_STEP)
        inputs.append(waves.dbm(source))
        gains.append(float(spectrum.db(amplitude) - spectrum.db(source)))
    return {"icp1db_dbm": intercept.compression_point(inputs, gains), "small_signal_gain_db": gains[0] + 20 * np.log10(2)}


STATES = {"on": "state1", "crossing": "state0", "off": "state-1"}
CMFB_STEP = 250e-9
CMFB_SETTLE = 150e-9


def cmfb(folder):
    """Phase margin of Tian's loop gain at each frozen LO state, and the common mode with the LO running."""
    figures = {}
    for state in STATES:
        loop = waves.read(folder / f"cmfb_{STATES[state]}.raw", ["loop"], sweep="frequency")
        margin, crossing = stability.phase_margin(loop["frequency"], loop["loop"])
        figures[f"pm_{state}_deg"], figures[f"unity_{state}_mhz"] = margin, crossing / 1e6
        point = waves.read(folder / f"cmfb_{STATES[state]}_op.raw", ["trim_p_ua", "trim_n_ua"], sweep=None)
        figures[f"trim_{state}_ua"] = float(max(point["trim_p_ua"][0], point["trim_n_ua"][0]))
    figures["pm_deg"] = intercept.worst([figures[f"pm_{state}_deg"] for state in STATES])
    figures["trim_ua"] = intercept.worst([figures[f"trim_{state}_ua"] for state in STATES], higher_is_better=False)
    running = waves.read(folder / "cmfb_running.raw", ["v(running_ifp)", "v(running_ifn)", "v(xrunning_load.tgt)", "v(running_lo)"])
    time = running["time"]
    spectrum.check_clock(waves.frequency(time, running["v(running_lo)"], CMFB_SETTLE, CMFB_STEP - CMFB_SETTLE), LO)
    common = 0.5 * (running["v(running_ifp)"] + running["v(running_ifn)"])
    figures["cm_error_mv"] = abs(stability.mean(time, common - running["v(xrunning_load.tgt)"], CMFB_SETTLE, CMFB_STEP)) * 1e3
    figures["step_overshoot_pct"] = stability.overshoot(time, common, CMFB_STEP, 1 / LO)
    return figures


BENCHES = {"conversion": conversion, "twotone": twotone, "compression": compression, "cmfb": cmfb}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lobandmixer.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](_folder())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
