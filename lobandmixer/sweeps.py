import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import intercept, model, post, spectrum, waves
from .datasheet import rst_table
from .waves import BenchError

ROOT = model.ROOT
TONES = list(range(-40, 1, 2))
SPECTRA = (-30, -20, -10)
COMPRESSION_SPOTS = (-20.0, -4.0)
DOC = ROOT / "doc/model.rst"


def _one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise BenchError(f"{folder} holds {len(found)} files {pattern}, not one")
    return found[0]


def fine(deck):
    """The deck at 5 ps steps and tight tolerances: at the benches' 10 ps and reltol 1e-4 the model's IM3 lines
    stand on a numerical floor near -95 dBV, which hides them below -30 dBm per tone."""
    found = re.search(r"(?m)^\.tran 10p (\S+) 0 10p$", deck)
    if not found:
        raise BenchError("the deck has no .tran 10p ... 0 10p line to refine")
    return deck.replace(found[0], f".options reltol=1e-6 vntol=1e-9 abstol=1e-15\n.tran 5p {found[1]} 0 5p")


def _run_description(corner):
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"make model MODEL_CORNER={corner} at commit {commit or 'unknown'}{' with local changes' if changed else ''}"


def twotone_lines(folder):
    """{window: {frequency: dBV}} of a two-tone run, the high and low windows against the quiet one."""
    traces = waves.read(folder / "twotone.raw", ["v(ifp)", "v(ifn)", "v(lo)", "v(level)", "v(on)"])
    time, output = traces["time"], traces["v(ifp)"] - traces["v(ifn)"]
    windows, levels = post.level_windows(time, traces["v(level)"], traces["v(on)"])
    if set(windows) != {"high", "low", "quiet"}:
        raise BenchError(f"{folder / 'twotone.raw'} holds the windows {sorted(windows)}, not high, low and quiet")
    spectrum.check_clock(waves.frequency(time, traces["v(lo)"], windows["high"], spectrum.WINDOW), post.LO)
    found = {}
    for name in ("high", "low"):
        start = windows[name]
        reference = (time - (windows["quiet"] - start), output)
        found[name] = post._twotone_lines(time, output, start, reference)
        found[name]["tone_dbm"] = levels[name]
    amplitudes = spectrum.lines(time, output, windows["high"])
    found["spectrum_dbv"] = [float(value) for value in spectrum.db(amplitudes[: spectrum.index(400e6) + 1])]
    return found


def _fundamental(lines):
    return 0.5 * (lines[20e6] + lines[25e6])


def _im3(lines):
    return max(lines[15e6], lines[30e6])


def sweep(folder, corner):
    fitted = folder / "fit"
    bench = _one(fitted, f"spec/model/{corner}")
    header, netlist = bench / "header.spice", bench / "model.spice"
    for needed in (header, netlist):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: the fit did not run")
    init = fitted / "spice"
    if not (init / ".spiceinit").exists():
        raise BenchError(f"{init / '.spiceinit'} is missing, so ngspice can't load the model")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    runs = folder / "sweeps"
    deck = fine(model.deck("benches/twotone.sp", header, model=netlist))
    if not re.search(r"(?m)^\.param ptone=-20$", deck):
        raise BenchError("benches/twotone.sp no longer sets .param ptone=-20")
    levels = []
    for tone in TONES:
        place = runs / f"twotone_{tone}"
        waves.simulate(place, "twotone", re.sub(r"(?m)^\.param ptone=-20$", f".param ptone={tone}", deck))
        lines = twotone_lines(place)
        high = lines["high"]
        levels.append({"tone_dbm": high["tone_dbm"], "fundamental_dbv": _fundamental(high), "im3_dbv": _im3(high),
                       "iip3_dbm": intercept.third_order(high["tone_dbm"], _fundamental(high), _im3(high)),
                       "spectrum_dbv": lines["spectrum_dbv"] if tone in SPECTRA else None})
    waves.simulate(runs / "compression", "compression", fine(model.deck("benches/model/compression_sweep.sp", header, model=netlist)))
    inputs, gains = post.compression_gains(runs / "compression")
    waves.simulate(runs / "compression_bench", "compression", fine(model.deck("benches/compression.sp", header, model=netlist)))
    bench_inputs, bench_gains = post.compression_gains(runs / "compression_bench")
    waves.simulate(runs / "twotone_bench", "twotone", deck)
    modelled = twotone_lines(runs / "twotone_bench")
    transistors_folder = folder / "transistors"
    measured = twotone_lines(_one(transistors_folder, f"spec/twotone/{corner}"))
    measured_inputs, measured_gains = post.compression_gains(_one(transistors_folder, f"spec/compression/{corner}"))
    spots = []
    for name in ("high", "low"):
        for figure, pick in (("fundamental_dbv", _fundamental), ("im3_dbv", _im3)):
            spots.append({"bench": "twotone", "input_dbm": measured[name]["tone_dbm"], "figure": figure,
                          "model": pick(modelled[name]), "transistors": pick(measured[name])})
    for level in COMPRESSION_SPOTS:
        at = [int(np.argmin(np.abs(np.asarray(values) - level))) for values in (bench_inputs, measured_inputs)]
        if abs(bench_inputs[at[0]] - level) > 0.05 or abs(measured_inputs[at[1]] - level) > 0.05:
            raise BenchError(f"the compression benches hold no step at {level} dBm")
        spots.append({"bench": "compression", "input_dbm": level, "figure": "gain_db",
                      "model": bench_gains[at[0]], "transistors": measured_gains[at[1]]})
    for spot in spots:
        spot["difference_db"] = spot["model"] - spot["transistors"]
    small = [level for level in levels if level["tone_dbm"] <= -20]
    return {
        "corner": corner, "run": _run_description(corner),
        "twotone": levels,
        "iip3_dbm": float(np.mean([level["iip3_dbm"] for level in small])),
        "compression": {"input_dbm": inputs, "gain_db": gains, "icp1db_dbm": intercept.compression_point(inputs, gains)},
        "transistor_compression": {"input_dbm": measured_inputs, "gain_db": measured_gains},
        "transistor_spectrum_dbv": measured["spectrum_dbv"], "transistor_tone_dbm": measured["high"]["tone_dbm"],
        "spots": spots,
    }


def write_doc(results, path=DOC):
    levels = results["twotone"]
    compression = results["compression"]
    text = f"""..
   Written by lobandmixer.sweeps (make model); edit the generator, not this file.

Model sweeps
============

The long sweeps run on the Verilog-A model (model/lbm_mixer.va) fitted by the model bench on the extracted
blocks at {results['corner']}. Run: {results['run']}. Transistor spot points come from the twotone and
compression benches at the same corner on the extracted blocks with the macro's wire loads (signoff sim,
mismatch off), in the same run. The model's
runs take 5 ps steps at reltol 1e-6, where the benches' 10 ps at 1e-4 leave a numerical floor near -95 dBV.

Two-tone sweep
--------------

Tones at 900 and 905 MHz, each at the available power given, the 200 ns window of the twotone bench. The
intercept from the levels at or below -20 dBm per tone is {results['iip3_dbm']:+.2f} dBm.

{rst_table(["Tone (dBm)", "Fundamental (dBV)", "IM3 (dBV)", "IIP3 (dBm)"],
        [[f"{level['tone_dbm']:.1f}", f"{level['fundamental_dbv']:.2f}", f"{level['im3_dbv']:.2f}", f"{level['iip3_dbm']:+.2f}"] for level in levels])}

Compression
-----------

Gain from the source's EMF to the 20 MHz line, one IF period a step. The 1 dB point is
{compression['icp1db_dbm']:+.2f} dBm.

{rst_table(["Input (dBm)", "Gain (dB)"], [[f"{a:.1f}", f"{b:.2f}"] for a, b in zip(compression['input_dbm'], compression['gain_db'])])}

Spot points against the transistors
-----------------------------------

{rst_table(["Bench", "Input (dBm)", "Figure", "Model", "Transistors", "Model less transistors (dB)"],
        [[spot['bench'], f"{spot['input_dbm']:.1f}", spot['figure'], f"{spot['model']:.2f}", f"{spot['transistors']:.2f}", f"{spot['difference_db']:+.2f}"] for spot in results['spots']])}

The model's cubic is fitted from a two-tone with the LO running, so it carries the quad's distortion while
it switches; where the IM3 points differ, that is what one cubic ahead of the switch can't hold.
"""
    path.write_text(text)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lobandmixer.sweeps FOLDER CORNER", file=sys.stderr)
        return 2
    folder, corner = Path(argv[0]).resolve(), argv[1]
    try:
        results = sweep(folder, corner)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "sweeps.json").write_text(json.dumps(results, indent=1))
    write_doc(results)
    for spot in results["spots"]:
        print(f"{spot['bench']} {spot['figure']} at {spot['input_dbm']:.1f} dBm: model {spot['model']:.2f}, "
              f"transistors {spot['transistors']:.2f}, difference {spot['difference_db']:+.2f} dB")
    print(f"model IIP3 {results['iip3_dbm']:+.2f} dBm, ICP1dB {results['compression']['icp1db_dbm']:+.2f} dBm; wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
