import os
import re
import sys
from pathlib import Path

import numpy as np

from . import intercept, netlist, spectrum, stability, waves
from .waves import BenchError

LO = 880e6
RF = 900e6
IF = 20e6
STIMULUS = Path(__file__).resolve().parents[1] / "benches/stimulus.spice"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def stimulus(path=STIMULUS):
    """{name: value} of the plain .param lines of the benches' shared stimulus file (settle, window, recovery)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    values = {}
    for name, number, suffix in re.findall(r"(?mi)^\.param\s+(\w+)\s*=\s*([-+0-9.e]+)(meg|[fpnumkg])?\s*$", text):
        try:
            values[name] = float(number) * SUFFIXES.get(suffix.lower(), 1.0)
        except ValueError:
            raise BenchError(f"{path}: {name} = {number}{suffix} is no number") from None
    return values


def environment(*names):
    """The values of the SIGNOFF_* variables that signoff sets for a post script or a command bench."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} not set")
    return [os.environ[name] for name in names]


def _folder():
    return Path(environment("SIGNOFF_DIR")[0])


def _differential(traces, positive, negative):
    return traces[positive] - traces[negative]


def last_window(time, length=spectrum.WINDOW):
    """The start of a run's last window: the benches with one level read it there, after the settling."""
    return waves.last((time[0], time[-1]), length)


def conversion(folder):
    traces = waves.read(folder / "conversion.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "i(vsupply)", "v(vdd)"])
    time = traces["time"]
    start = last_window(time)
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], start, spectrum.WINDOW), LO)
    output = spectrum.lines(time, _differential(traces, "v(ifp)", "v(ifn)"), start)
    source = spectrum.lines(time, _differential(traces, "v(rfp)", "v(rfn)"), start)
    power = waves.uniform(time, -traces["i(vsupply)"] * traces["v(vdd)"], start, spectrum.WINDOW, spectrum.POINTS)
    common = waves.uniform(time, 0.5 * (traces["v(ifp)"] + traces["v(ifn)"]), start, spectrum.WINDOW, spectrum.POINTS)
    return {
        "gain_db": float(spectrum.db(spectrum.line(output, IF)) - spectrum.db(spectrum.line(source, RF))),
        "if_purity_db": spectrum.purity(output, IF),
        "power_mw": float(np.mean(power) * 1e3),
        "if_common_mode_v": float(np.mean(common)),
        "if_line_mv": float(spectrum.line(output, IF) * 1e3),
    }


FLOOR_MARGIN_DB = 20.0
PRODUCTS = (5e6, 15e6, 20e6, 25e6, 30e6)
LEVEL_NAMES = ("high", "low")


def level_windows(time, level, on=None):
    """({name: window start}, {name: dBm}) of a bench's RF levels, each read over the last window of the stretch
    in which v(level) (available dBm per tone) and v(on) hold; the stretch with the RF off is "quiet"."""
    traces = [level] if on is None else [level, on]
    found = waves.stretches(time, traces)
    windows, levels = {}, {}
    for stretch in found:
        middle = np.searchsorted(time, 0.5 * (stretch[0] + stretch[1]))
        if on is not None and on[middle] < 0.5:
            if "quiet" in windows or stretch is not found[-1]:
                raise BenchError("the RF is off other than in the run's last stretch")
            windows["quiet"] = waves.last(stretch, spectrum.WINDOW)
            continue
        if len(levels) == len(LEVEL_NAMES):
            raise BenchError(f"the run holds more than {len(LEVEL_NAMES)} RF levels")
        name = LEVEL_NAMES[len(levels)]
        windows[name], levels[name] = waves.last(stretch, spectrum.WINDOW), float(level[middle])
    return windows, levels


def _twotone_lines(time, output, start, reference=None):
    amplitudes = spectrum.lines(time, output, start, reference=reference)
    return {frequency: float(spectrum.db(spectrum.line(amplitudes, frequency))) for frequency in PRODUCTS}


def check_periodic_grid(time, start, length, period=1 / LO):
    """Fail unless every LO period of the window holds the same number of time points: the mismatch samples'
    IM2 line is read on a grid that repeats with the LO, so that the solver's error stays out of its bin."""
    edges = start + period * (0.3137 + np.arange(int(length / period)))
    counts = np.diff(np.searchsorted(time, edges))
    if len(counts) < 2 or counts.min() != counts.max():
        raise BenchError(f"the time points of the window from {start * 1e9:.0f} ns do not repeat with the LO "
                         f"({counts.min() if len(counts) else 0} to {counts.max() if len(counts) else 0} a period)")


def twotone(folder, count=2, periodic=False):
    """IIP3 from the 15 and 30 MHz products, IIP2 from the 5 MHz product, against the window with no RF, which
    is also taken off the others before the transform. With a low window, each line's slope between the two
    levels is checked and the IM2 slope decides whether the 5 MHz line is a product; without one, the floor
    alone decides. count is the number of RF levels that the run must hold; with periodic, the time points of
    every window must repeat with the LO (check_periodic_grid)."""
    traces = waves.read(folder / "twotone.raw", ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "v(level)", "v(on)"])
    time = traces["time"]
    windows, levels = level_windows(time, traces["v(level)"], traces["v(on)"])
    if len(levels) != count or "quiet" not in windows:
        raise BenchError(f"the run holds {len(levels)} RF levels{'' if 'quiet' in windows else ' and no quiet window'}, where {count} and a quiet window were expected")
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], windows["high"], spectrum.WINDOW), LO)
    if periodic:
        for start in windows.values():
            check_periodic_grid(time, start, spectrum.WINDOW)
    output = _differential(traces, "v(ifp)", "v(ifn)")
    quiet = _twotone_lines(time, output, windows["quiet"])
    runs = {}
    for name in levels:
        start = windows[name]
        reference = (time - (windows["quiet"] - start), output)
        runs[name] = _twotone_lines(time, output, start, reference)
    high, level = runs["high"], levels["high"]
    floor = quiet[5e6] + FLOOR_MARGIN_DB
    figures = {}
    if "low" in runs:
        low = runs["low"]
        inputs = [levels["low"], levels["high"]]
        for wanted, frequencies in ((1, (20e6, 25e6)), (3, (15e6, 30e6))):
            for frequency in frequencies:
                measured = intercept.slope(inputs, [low[frequency], high[frequency]])
                intercept.check_slope(f"the {frequency / 1e6:g} MHz line", measured, wanted, 0.2 if wanted == 1 else 0.5)
        im2_slope = intercept.slope(inputs, [low[5e6], high[5e6]])
        resolved = min(high[5e6], low[5e6]) >= floor and abs(im2_slope - 2) <= 0.5
        figures["im2_slope"] = im2_slope
    else:
        resolved = high[5e6] >= floor
    iip3 = intercept.worst([intercept.third_order(level, high[20e6], high[15e6]),
                            intercept.third_order(level, high[25e6], high[30e6])])
    if resolved:
        product = high[5e6]
    else:
        # A 5 MHz line near the no-RF window, or one that does not rise 2 dB/dB, is not a clean IM2 product, so
        # the figure becomes a bound: the line and the floor together stand for the largest product it can hide.
        product = float(spectrum.db(10 ** (high[5e6] / 20) + 10 ** (floor / 20)))
    fundamental = 0.5 * (high[20e6] + high[25e6])
    return {
        "iip3_dbm": iip3,
        "iip2_dbm": intercept.second_order(level, fundamental, product),
        "iip2_resolved": int(resolved),
        "im2_above_floor_db": float(high[5e6] - quiet[5e6]),
        **figures,
        "fundamental_dbv": fundamental,
        "tone_dbm": level,
    }


def compression_gains(folder):
    """(available input in dBm, gain from the RF source's EMF to the 20 MHz line in dB), each level read over its
    last IF period."""
    traces = waves.read(folder / "compression.raw", ["v(sourcep)", "v(sourcen)", "v(ifp)", "v(ifn)", "v(lo)", "v(level)"])
    time = traces["time"]
    found = waves.stretches(time, [traces["v(level)"]])
    if len(found) < 3:
        raise BenchError(f"the run holds {len(found)} RF levels, fewer than 3")
    period = 1 / IF
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], found[0][0], found[-1][1] - found[0][0]), LO)
    output = _differential(traces, "v(ifp)", "v(ifn)")
    source = _differential(traces, "v(sourcep)", "v(sourcen)")
    inputs, gains = [], []
    for stretch in found:
        start = waves.last(stretch, period)
        amplitude = spectrum.line(spectrum.lines(time, output, start, period, 1000), IF, period)
        emf = spectrum.line(spectrum.lines(time, source, start, period, 1000), RF, period)
        inputs.append(float(traces["v(level)"][np.searchsorted(time, 0.5 * (stretch[0] + stretch[1]))]))
        gains.append(float(spectrum.db(amplitude) - spectrum.db(emf)))
    return inputs, gains


def compression(folder):
    """The level at which the gain has fallen 1 dB."""
    inputs, gains = compression_gains(folder)
    return {"icp1db_dbm": intercept.compression_point(inputs, gains), "small_signal_gain_db": gains[0] + 20 * np.log10(2)}


STATES = {"on": "state1", "crossing": "state0", "off": "state-1"}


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
    running = waves.read(folder / "cmfb_running.raw", ["v(running_ifp)", "v(running_ifn)", "v(xrunning_load.tgt)", "v(running_lo)", "v(step)"])
    time = running["time"]
    settle = stimulus()["settle"]
    # The step starts where v(step) leaves zero, a breakpoint of its ramp and a whole number of LO periods in:
    # the overshoot's averages over whole LO periods read 0.1 %-points apart half a nanosecond later.
    stepped = np.nonzero(running["v(step)"] > 0)[0]
    if len(stepped) == 0 or time[stepped[0] - 1] <= settle:
        raise BenchError("the common-mode step does not come after the settling")
    step = float(time[stepped[0] - 1])
    spectrum.check_clock(waves.frequency(time, running["v(running_lo)"], settle, step - settle), LO)
    common = 0.5 * (running["v(running_ifp)"] + running["v(running_ifn)"])
    figures["cm_error_mv"] = abs(stability.mean(time, common - running["v(xrunning_load.tgt)"], settle, step)) * 1e3
    figures["step_overshoot_pct"] = stability.overshoot(time, common, step, 1 / LO)
    return figures


CORE = "xfrozen_core."
LOAD = "xfrozen_load."
SOURCE = ("rsource_p", "rsource_n")


def _core_devices(folder):
    """{device path inside lbm_core: the nets it touches}, from the netlist that the run simulated, so that the
    noise splits the same way whether the core is a schematic or an extraction with devices of other names."""
    path = folder / "cells.spice"
    if not path.exists():
        raise BenchError(f"{path} is missing, so the noise can't be split by nets")
    return {device: set(nets) for device, nets, _ in netlist.flatten(netlist.read(path.read_text()), "lbm_core")}


def _after_switch(name, core):
    """Whether a device's noise enters after the quad: the load, and every core device on ifp or ifn."""
    if LOAD in name:
        return True
    if CORE not in name:
        return False
    inside = name.split(CORE, 1)[1]
    owner = max((device for device in core if inside.startswith(device + ".") or inside == device), key=len, default=None)
    if owner is None:
        raise BenchError(f"the noise of {name} belongs to no device of lbm_core")
    return bool(core[owner] & {"ifp", "ifn"})


def _noise_densities(path, frequency):
    """{device: output noise density in V^2/Hz} at the one frequency that the run holds.

    A device's own total is the name whose parent (the name less its last _part) is no other name; the rest
    are its parts (thermal, flicker and the like)."""
    traces = waves.read_real(path)
    if "frequency" not in traces or len(traces["frequency"]) != 1 or abs(traces["frequency"][0] / frequency - 1) > 1e-9:
        raise BenchError(f"{path} is not a noise run at {frequency / 1e6:g} MHz alone")
    shares = {name: values for name, values in traces.items() if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name.removeprefix("onoise_"): float(values[0]) ** 2 for name, values in shares.items() if name.rsplit("_", 1)[0] not in shares}
    if not totals or "onoise_spectrum" not in traces:
        raise BenchError(f"{path} holds no device's share of the noise")
    whole = float(traces["onoise_spectrum"][0]) ** 2
    if abs(sum(totals.values()) / whole - 1) > 0.02:
        raise BenchError(f"{path}: the devices' shares add to {sum(totals.values()) / whole:.3f} of the total")
    return totals


def noise(folder):
    """SSB noise figure, an estimate from frozen LO states (ngspice has no periodic noise analysis).

    The noise of everything before the quad (source included) is taken at 900 MHz with the pair on and counted
    twice, for the signal and the image band, since a square LO converts both with the same 2/pi. The quad and
    the load add their own noise at the 20 MHz IF, taken at the crossing, which overstates the quad's share.
    Both are referred to the source's share of the output: the source noise at RF through the conversion gain."""
    core = _core_devices(folder)
    front = _noise_densities(folder / "noise_on_900.raw", RF)
    source = sum(value for name, value in front.items() if any(part in name for part in SOURCE))
    if source <= 0:
        raise BenchError("the source resistors add no noise at 900 MHz")
    ahead = sum(value for name, value in front.items() if not _after_switch(name, core))
    back = _noise_densities(folder / "noise_crossing_20.raw", IF)
    after = sum(value for name, value in back.items() if _after_switch(name, core))
    current = abs(waves.read(folder / "noise_on_current.raw", ["rf_current"], sweep="frequency")["rf_current"][0])
    impedance = abs(waves.read(folder / "noise_crossing_impedance.raw", ["if_impedance"], sweep="frequency")["if_impedance"][0])
    conversion = 2 / np.pi * current * impedance / 2
    temperature = float(environment("SIGNOFF_TEMP")[0])
    source_at_input = 4 * 1.380649e-23 * (273.15 + temperature) * 100
    factor = 2 * ahead / source + after / (conversion ** 2 * source_at_input)
    return {"nf_ssb_db": float(10 * np.log10(factor)), "front_factor_db": float(10 * np.log10(ahead / source)),
            "conversion_gain_db": float(20 * np.log10(conversion)), "estimate": 1}


BLOCKS = {"gm": "xfrozen_core.xgm.", "mirror": "xfrozen_core.xmirror.", "quad": "xfrozen_core.xquad.",
          "gmbias": "xfrozen_gmbias.", "load": "xfrozen_load.", "lobuf": "xfrozen_lobuf.", "bias": "xfrozen_bias.",
          "source": "rsource"}
DISTORTION_WINDOW = 100e-9


def harmonics(time, wave, fundamental=RF, length=DISTORTION_WINDOW):
    """(second, third) harmonic below the fundamental in dB, over the run's last 100 ns."""
    amplitudes = spectrum.lines(time, wave, last_window(time, length), length, 5000)
    first = spectrum.line(amplitudes, fundamental, length)
    return tuple(float(spectrum.db(spectrum.line(amplitudes, order * fundamental, length) / first)) for order in (2, 3))


def budget(folder):
    """The conversion gain factor by factor, each block's harmonics and each block's share of the output noise."""
    ac = waves.read(folder / "budget_ac.raw", ["pins", "gates", "gm_current", "mirror_current", "quad_current"], sweep="frequency")
    point = {name: values[0] for name, values in ac.items()}
    load = abs(waves.read(folder / "budget_if.raw", ["if_impedance"], sweep="frequency")["if_impedance"][0]) / 2
    figures = {
        "coupling": abs(point["gates"] / point["pins"]),
        "gm_ms": abs(point["gm_current"] / point["gates"]) * 1e3,
        "mirror_gain": abs(point["mirror_current"] / point["gm_current"]),
        "quad_transfer": abs(point["quad_current"] / point["mirror_current"]),
        "switching": 2 / np.pi,
        "load_ohm": load,
    }
    figures["gain_estimate_db"] = float(20 * np.log10(2 / np.pi * abs(point["quad_current"] / point["pins"]) * load))
    wave = waves.read(folder / "budget_tran.raw", ["i(gm_p)", "gm_diff", "i(mirror_p)", "mirror_diff", "i(quad_p)", "quad_diff", "v(rf_level)"])
    for block in ("gm", "mirror", "quad"):
        figures[f"hd2_{block}_db"] = harmonics(wave["time"], wave[f"i({block}_p)"])[0]
        figures[f"hd3_{block}_db"] = harmonics(wave["time"], wave[f"{block}_diff"])[1]
    figures["tone_dbm"] = float(wave["v(rf_level)"][-1])
    figures["iip3_estimate_dbm"] = intercept.third_order_from_harmonic(figures["tone_dbm"], figures["hd3_quad_db"])
    shares = _noise_densities(folder / "budget_noise.raw", RF)
    total = sum(shares.values())
    for block, prefix in BLOCKS.items():
        part = sum(value for name, value in shares.items() if prefix in name)
        figures[f"noise_{block}_pct"] = 100 * part / total
    return figures


# WAKE-UP
class Unsettled(BenchError):
    """A wake-up run that ends before the IF line has settled."""


IF_PERIOD = 1 / IF
WAKE_STEP = 10e-9
WAKE_TAIL = 200e-9
WAKE_BAND_DB = 1.0
SETTLED_SPREAD_DB = 0.2


def wake_time(time, output, rise):
    """(seconds from rise until the IF line stays within 1 dB of its settled value, settled amplitude).

    The line is read over windows of one IF period stepped by 10 ns, and a window counts at its end. The settled
    value is the mean over the last 200 ns, whose windows must agree within 0.2 dB, or the run was too short."""
    starts = np.arange(rise, time[-1] - IF_PERIOD + 1e-15, WAKE_STEP)
    if len(starts) == 0:
        raise BenchError("the run ends within one IF period of en rising")
    levels = np.array([spectrum.db(spectrum.line(spectrum.lines(time, output, start, IF_PERIOD, 1000), IF, IF_PERIOD))
                       for start in starts])
    tail = starts >= time[-1] - WAKE_TAIL
    if tail.sum() < 2:
        raise BenchError(f"the run ends less than {WAKE_TAIL * 1e9:.0f} ns after en rises")
    if np.ptp(levels[tail]) > SETTLED_SPREAD_DB:
        raise Unsettled(f"the IF line still moves by {np.ptp(levels[tail]):.2f} dB over the run's last {WAKE_TAIL * 1e9:.0f} ns")
    settled = float(np.mean(levels[tail]))
    outside = np.nonzero(np.abs(levels - settled) > WAKE_BAND_DB)[0]
    end = starts[outside[-1] + 1] + IF_PERIOD if len(outside) else starts[0] + IF_PERIOD
    return float(end - rise), float(10 ** (settled / 20))


def wake(folder):
    traces = waves.read(folder / "wake.raw", ["v(ifp)", "v(ifn)", "v(lo)", "v(en)", "v(vdd)"])
    time = traces["time"]
    enable, supply = traces["v(en)"], traces["v(vdd)"]
    high = np.nonzero(enable > 0.5 * supply)[0]
    if len(high) == 0 or high[0] == 0:
        raise BenchError("en does not rise during the run")
    rise = float(time[high[0]])
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], rise, spectrum.WINDOW), LO)
    seconds, amplitude = wake_time(time, _differential(traces, "v(ifp)", "v(ifn)"), rise)
    return {"wake_us": seconds * 1e6, "settled_line_mv": amplitude * 1e3, "en_rise_ns": rise * 1e9, "run_ns": float(time[-1]) * 1e9}


def _crossings(time, values, level):
    """(rising, falling) times at which a wave crosses level, by linear interpolation."""
    above = values >= level
    found = []
    for edges in (np.nonzero(~above[:-1] & above[1:])[0], np.nonzero(above[:-1] & ~above[1:])[0]):
        found.append(time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (values[edges + 1] - values[edges]))
    return found


def _folded(delay, period, centre):
    """A mean delay folded into one period about centre (0 for a skew, half a period for a duty)."""
    turns = delay / period
    return (turns - np.floor(turns - centre + 0.5)) * period


def gate_edges(time, gp, gn, start, length):
    """(skew in s, duty error in %) of the quad's gate lines as benches/lobuf_edges.sp defines them: gp rising
    against gn falling and the reverse at each line's mid level, the worse; the duty of gp, gn and gp - gn about
    50 %, the worst."""
    inside = (time >= start) & (time <= start + length)
    t = time[inside] - start
    waves_in = {"gp": gp[inside], "gn": gn[inside], "difference": gp[inside] - gn[inside]}
    edges = {}
    for name, wave in waves_in.items():
        level = 0.0 if name == "difference" else 0.5 * (wave.max() + wave.min())
        rising, falling = _crossings(t, wave, level)
        count = min(len(rising), len(falling))
        if count < 10:
            raise BenchError(f"{name} has {count} whole LO periods in the window, fewer than 10")
        edges[name] = (rising[:count], falling[:count])
    period = 1 / LO
    skew = max(abs(_folded(np.mean(edges["gp"][0]) - np.mean(edges["gn"][1]), period, 0.0)),
               abs(_folded(np.mean(edges["gp"][1]) - np.mean(edges["gn"][0]), period, 0.0)))
    duty = max(abs(_folded(np.mean(falling) - np.mean(rising), period, 0.5) / period - 0.5) for rising, falling in edges.values())
    return float(skew), float(duty * 100)


def gates(folder):
    figures = conversion(folder)
    traces = waves.read(folder / "conversion.raw", ["v(xdut.gp)", "v(xdut.gn)"])
    skew, duty = gate_edges(traces["time"], traces["v(xdut.gp)"], traces["v(xdut.gn)"], last_window(traces["time"]), spectrum.WINDOW)
    return {**figures, "gate_skew_ps": skew * 1e12, "gate_duty_error_pct": duty}


BENCHES = {"conversion": conversion, "gates": gates, "compression": compression, "cmfb": cmfb, "noise": noise,
           "budget": budget, "wake": wake}


def report(make):
    """Print the figures that make() returns as name = value; a BenchError is printed and exits 1."""
    try:
        figures = make()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def command(argv, run, module):
    """The main of a command bench that takes no arguments: run() reported, or the usage."""
    if argv:
        print(f"usage: python3 -m {module}", file=sys.stderr)
        return 2
    return report(run)


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lobandmixer.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return report(lambda: BENCHES[argv[0]](_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
