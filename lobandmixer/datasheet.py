import csv
import datetime
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import intercept, waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parents[1]
# Rows from the whole mixer and the macro; every configuration for the CPU table and the verdicts.
CONFIGURATIONS = ("lobandmixer", "lbm_mixer")
CELLS = ("lbm_core", "lbm_gmbias", "lbm_load", "lbm_lobuf", "lbm_bias")
CORNERS = ("tt", "slow_cold", "fast_hot")
MODEL_CORNER = "slow_cold"
DOC = ROOT / "doc"

def _budget_figures():
    """{corner: {figure: value}} as make budget printed them for each corner (LO frozen with the pair on, schematics)."""
    found = {}
    for corner in CORNERS:
        path = ROOT / "build/budget" / corner / "budget.txt"
        if not path.exists():
            raise BenchError(f"{path} is missing: run make budget CORNER={corner} first")
        figures = {}
        for line in path.read_text().split("\n"):
            if line.strip():
                name, equals, value = line.partition(" = ")
                if not equals:
                    raise BenchError(f"{path}: unreadable line {line!r}")
                figures[name] = float(value)
        for name in ("gain_estimate_db", "iip3_estimate_dbm"):
            if name not in figures:
                raise BenchError(f"{path} has no {name}")
        found[corner] = figures
    return found


BUDGET_FIGURES = {"conv_gain": "gain_estimate_db", "iip3": "iip3_estimate_dbm"}


def budget(figures):
    """{row: the blocks' budget for it over the corners}, from make budget at each corner."""
    found = {}
    for row, name in BUDGET_FIGURES.items():
        values = [figures[corner][name] for corner in CORNERS]
        found[row] = f"{min(values):.2f} to {max(values):.2f} {'dB' if row == 'conv_gain' else 'dBm'}"
    return found


def budget_differences(figures, values):
    """{row: [measured less budget at each corner]} for the rows that make budget covers."""
    differences = {}
    for row, name in BUDGET_FIGURES.items():
        measured = {where: value for where, value, _ in values.get(row, [])}
        if set(CORNERS) - set(measured):
            raise BenchError(f"the run holds {row} at {sorted(measured)}, not at every corner")
        differences[row] = [measured[corner] - figures[corner][name] for corner in CORNERS]
    # The datasheet's words on the two differences hold only while the figures fall this way.
    if not all(value < 0 for value in differences["conv_gain"]):
        raise BenchError(f"the measured gain no longer stands below the budget's at every corner ({differences['conv_gain']})")
    if not all(abs(value) <= 1.5 for value in differences["iip3"]):
        raise BenchError(f"the measured IIP3 stands more than 1.5 dB from the budget's ({differences['iip3']})")
    return differences


VIEW = {"model_conv_gain": "model", "model_iip3": "model", "model_gain": "model against extracted blocks",
        "model_iip3_error": "model against extracted blocks"}

PORTS = [
    ("vdd, vss", "supply", "1.08 to 1.32 V"),
    ("rfp, rfn", "input", "RF at 900 MHz, 100 ohm differential termination on chip, pins at 0 V DC"),
    ("lo", "input", "LO clock at 880 MHz, CMOS levels (benches: a pulse behind 50 ohm with 30 ps edges)"),
    ("ifp, ifn", "output", "IF at 20 MHz into 1 kohm per side to a floating midpoint and 1 pF per side"),
    ("iref", "input", "50 uA reference current pushed into the pin while en is high; stopped by the SoC while en is low"),
    ("en", "input", "power-down, CMOS levels, high is on"),
]
CONDITIONS = [
    ("supply", "1.08 to 1.32 V"), ("temperature", "-40 to 85 C"), ("RF", "900 MHz"), ("LO", "880 MHz"),
    ("IF", "20 MHz"), ("reference current", "50 uA"),
    ("corners", "tt (tt, 1.2 V, 27 C); slow_cold (ss, 1.08 V, -40 C, wcs passives); fast_hot (ff, 1.32 V, 85 C, bcs passives)"),
]


def _rows(configuration):
    """{row: its [[spec]] table} of a configuration and the files it includes."""
    path = ROOT / "signoff" / f"{configuration}.toml"
    tables = []
    while path:
        data = tomllib.loads(path.read_text())
        tables.append(data)
        path = ROOT / data["include"] if "include" in data else None
    return {spec["name"]: spec for data in reversed(tables) for spec in data.get("spec", [])}


def _values(configuration):
    path = ROOT / "build/signoff" / configuration / "spec/values.csv"
    if not path.exists():
        raise BenchError(f"{path} is missing: run signoff run signoff/{configuration}.toml (make check) first")
    values = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    return values


def _report(configuration):
    path = ROOT / "build/signoff" / configuration / "report.json"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return json.loads(path.read_text()), path


def _limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def _worst(spec, found):
    """(value, where) nearest its limit."""
    def margin(item):
        value = item[1]
        sides = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
        return min(sides)
    value = min(found, key=margin)
    return value[1], value[0]


def _met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def _number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def row_table(pending, budgets):
    lines = []
    for configuration in CONFIGURATIONS:
        rows, values = _rows(configuration), _values(configuration)
        for name, spec in rows.items():
            found = values.get(name)
            limit = _limit(spec)
            if not found:
                status = "open: " + pending.get(f"{configuration}:spec:{name}", "no value in the run")
                lines.append([name, spec.get("about", ""), limit, budgets.get(name, ""), "", "", "", status])
                continue
            value, where = _worst(spec, found)
            numbers = [item[1] for item in found]
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            spread = f"{_number(min(numbers))} to {_number(max(numbers))}{unit}" if len(numbers) > 1 else ""
            view = VIEW.get(name) or ("macro's merged extraction" if configuration == "lbm_mixer" else "blocks' merged extractions, macro's wires")
            met = all(_met(spec, number) for number in numbers)
            status = ("met" if met else "missed") + (", stretch" if spec.get("stretch") else "")
            lines.append([name, spec.get("about", ""), limit, budgets.get(name, ""), f"{_number(value)}{unit} ({where})", spread, view, status])
    return lines


def _pending():
    found = {}
    for line in (ROOT / "signoff/pending").read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


def _power():
    path = ROOT / "build/power/tt/power.txt"
    if not path.exists():
        raise BenchError(f"{path} is missing: run make power first")
    blocks = {}
    for line in path.read_text().split("\n"):
        if line.strip():
            name, _, value = line.split()
            blocks[name.removesuffix("_mw")] = float(value)
    if set(blocks) != {"core", "gmbias", "load", "lobuf", "bias", "reference"}:
        raise BenchError(f"{path} holds {sorted(blocks)}")
    return blocks


def _bench_times(configuration):
    """{bench: (runs, CPU-seconds)} from each run folder's file times: one run, one core."""
    times = {}
    for folder in sorted((ROOT / "build/signoff" / configuration / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        files = [path for path in folder.rglob("*") if path.is_file()]
        if len(files) < 2:
            continue
        stamps = [path.stat().st_mtime for path in files]
        runs, seconds = times.get(folder.parent.name, (0, 0.0))
        times[folder.parent.name] = (runs + 1, seconds + max(stamps) - min(stamps))
    return times


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in [header] + rows:
        lines.append("   * - " + (str(row[0]) or " "))
        lines.extend(f"     - {cell if str(cell) else ' '}" for cell in row[1:])
    return "\n".join(lines)


def plots(sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    made = []
    small = dict(figsize=(6.4, 3.8), dpi=110)

    figure, axes = plot.subplots(**small)
    compression = sweeps["compression"]
    axes.plot(compression["input_dbm"], compression["gain_db"], label="model")
    axes.plot(sweeps["transistor_compression"]["input_dbm"], sweeps["transistor_compression"]["gain_db"], "o", label="extracted transistors")
    axes.axvline(compression["icp1db_dbm"], color="grey", linestyle=":")
    axes.annotate(f"model: 1 dB at {compression['icp1db_dbm']:+.1f} dBm", (compression["icp1db_dbm"], compression["gain_db"][0] - 1),
                  xytext=(-130, -30), textcoords="offset points", arrowprops={"arrowstyle": "->"})
    axes.set(xlabel="available RF power (dBm)", ylabel="gain, EMF to IF line (dB)", title=f"Compression at {sweeps['corner']}")
    axes.grid(alpha=0.3)
    axes.legend()
    made.append(_save(figure, plot, "datasheet_compression.png"))

    figure, axes = plot.subplots(**small)
    levels = sweeps["twotone"]
    tone = np.array([level["tone_dbm"] for level in levels])
    axes.plot(tone, [level["fundamental_dbv"] for level in levels], label="fundamental, model")
    axes.plot(tone, [level["im3_dbv"] for level in levels], label="IM3, model")
    iip3 = sweeps["iip3_dbm"]
    low = [level for level in levels if level["tone_dbm"] <= -20]
    reference = float(np.mean([level["fundamental_dbv"] - level["tone_dbm"] for level in low]))
    extended = np.linspace(-40, iip3 + 2, 50)
    axes.plot(extended, extended + reference, ":", color="grey")
    axes.plot(extended, 3 * extended - 2 * iip3 + reference, ":", color="grey")
    axes.plot([iip3], [iip3 + reference], "kx")
    axes.annotate(f"IIP3 {iip3:+.1f} dBm (model)", (iip3, iip3 + reference), xytext=(-150, 5), textcoords="offset points")
    spots = [spot for spot in sweeps["spots"] if spot["bench"] == "twotone"]
    axes.plot([spot["input_dbm"] for spot in spots], [spot["transistors"] for spot in spots], "o", color="C3", label="extracted transistors")
    axes.set(xlabel="available power per tone (dBm)", ylabel="IF line (dBV)", title=f"Two tones at 900 and 905 MHz, {sweeps['corner']}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    made.append(_save(figure, plot, "datasheet_intercept.png"))

    figure, axes = plot.subplots(**small)
    model_spectrum = next(level["spectrum_dbv"] for level in levels if level["spectrum_dbv"] and abs(level["tone_dbm"] + 20) < 0.5)
    frequency = np.arange(len(model_spectrum)) * 5
    axes.plot(frequency[1:21], sweeps["transistor_spectrum_dbv"][1:21], "o-", label="extracted transistors", markersize=4)
    axes.plot(frequency[1:21], model_spectrum[1:21], "x--", label="model")
    axes.set(xlabel="IF frequency (MHz)", ylabel="line (dBV)", ylim=(-160, 0),
             title=f"IF spectrum, two tones at {sweeps['transistor_tone_dbm']:.0f} dBm each, {sweeps['corner']}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    made.append(_save(figure, plot, "datasheet_spectrum.png"))

    figure, (gain, phase) = plot.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=110)
    for state, label in (("state1", "pair on"), ("state0", "crossing"), ("state-1", "pair off")):
        path = _one_file(ROOT / "build/signoff/lobandmixer/spec/cmfb/tt", f"cmfb_{state}.raw")
        loop = waves.read(path, ["loop"], sweep="frequency")
        gain.semilogx(loop["frequency"], 20 * np.log10(np.abs(loop["loop"])), label=label)
        phase.semilogx(loop["frequency"], np.degrees(np.unwrap(np.angle(loop["loop"]))), label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set(ylabel="loop gain (dB)", title="CMFB loop gain at frozen LO states, tt")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    made.append(_save(figure, plot, "datasheet_cmfb.png"))
    return made


def _one_file(folder, name):
    path = folder / name
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path


def _save(figure, plot, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plot.close(figure)
    return name


def _commit():
    done = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def _differing(reports):
    """Committed inputs of the runs whose files here differ from those the runs read (the reports' SHA-256
    sums). Built files are left out: they carry the paths and dates of the tree that built them."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    tracked = {(ROOT / name).resolve() for name in listed}
    found = set()
    for report, _ in reports.values():
        for name, digest in report.get("inputs", {}).items():
            path = (ROOT / name).resolve()
            if path in tracked and hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                found.add(str(path.relative_to(ROOT)))
    return sorted(found)


def write():
    pending = _pending()
    budget_figures = _budget_figures()
    rows = row_table(pending, budget(budget_figures))
    differences = budget_differences(budget_figures, _values("lobandmixer"))
    gain_gap, intercept_gap = (", ".join(f"{value:+.2f}" for value in differences[row]) for row in ("conv_gain", "iip3"))
    reports = {name: _report(name) for name in CONFIGURATIONS + CELLS}
    sweeps_path = ROOT / "build/model" / MODEL_CORNER / "sweeps.json"
    if not sweeps_path.exists():
        raise BenchError(f"{sweeps_path} is missing: run make model first")
    sweeps = json.loads(sweeps_path.read_text())
    power = _power()
    areas = {name: reports[name][0]["figures"].get(f"{name}.area_um2") for name in ("lbm_mixer",) + CELLS}
    if None in areas.values():
        raise BenchError("a drawn cell's run reports no area")
    plots(sweeps)
    run_dates = {name: datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
                 for name, (report, path) in reports.items()}
    verdicts = {name: report["verdict"] for name, (report, _) in reports.items()}
    differing = _differing(reports)
    source = (f"whose committed inputs, as its report lists them, are those of commit {_commit()}" if not differing else
              f"whose inputs differ from commit {_commit()} in {', '.join(differing)}")
    times = [(f"{configuration}: {bench}", runs, seconds / 60) for configuration in CONFIGURATIONS + CELLS
             for bench, (runs, seconds) in sorted(_bench_times(configuration).items())]
    total = sum(item[2] for item in times)
    blocks = [("lbm_core: transconductor, mirrors and quad", power["core"]), ("lbm_gmbias: replica bias loop", power["gmbias"]),
              ("lbm_load: IF load and CMFB", power["load"]), ("lbm_lobuf: LO buffer", power["lobuf"]),
              ("lbm_bias", power["bias"]), ("reference current at the iref pin", power["reference"])]
    spots = sweeps["spots"]
    text = f"""..
   Written by lobandmixer.datasheet (make datasheet); edit the generator, not this file.

lobandmixer datasheet
=====================

lobandmixer is a double-balanced downconversion mixer for the 900 MHz receive path of a sub-GHz radio on IHP
SG13G2 at 1.2 V. It is a current folded mirror mixer: the transconductor and the switching quad sit in
separate branches joined by PMOS current mirrors with a ratio of 3, so no branch stacks more than two
transistors. Every block is drawn, and the macro lbm_mixer places the five cells with its own rails, straps
and pins. The IP has no digital logic: the LO buffer is transistor-level, so the sign-off's logic items (a
self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) do not apply. With en low the
macro draws only leakage.

Figures come from the `signoff run` of every configuration {source}
({"; ".join(f"{name}: {verdicts[name]}, {run_dates[name]}" for name in verdicts)}), from `make model`
({sweeps['run']}) and from `make power` at tt.

Ports
-----

{rst_table(["Pin", "Direction", "Description"], [list(port) for port in PORTS])}

Operating conditions
--------------------

{rst_table(["Item", "Value"], [list(item) for item in CONDITIONS])}

Rows against their limits
-------------------------

Worst is the value nearest the limit over the three corners (and over the 16 mismatch samples for iip2).
The corners do not include slow transistors at 85 C and 1.08 V, where the conversion gain is the lowest
that any of our runs reads: 3.362 dB (`make tran CORNER=ss VDD=1.08 TEMP=85` at commit 3fcd5a7). In
signoff/lobandmixer.toml every block is its merged extraction and the nets between them carry the capacitance
that Magic extracts from the macro's own wires; signoff/lbm_mixer.toml simulates the whole macro's one merged
extraction. The noise figure is an estimate from .noise at frozen LO states, since ngspice has no periodic
noise analysis.

{rst_table(["Row", "What", "Limit", "Budget", "Worst (where)", "Range", "View", "Status"], rows)}

The budget column is what `make budget` prints for today's blocks at tt, slow_cold and fast_hot: the
schematics with the macro's wire loads and the LO frozen with the pair on. Its gain is 2/pi times the folded
current at 900 MHz times the IF impedance at 20 MHz, and its IIP3 is the one that a memoryless cubic with the
third harmonic at the quad's output at -20 dBm would have. The measured figures stand {gain_gap} dB from
the budget's gain and {intercept_gap} dB from its IIP3 at the three corners. The gain falls below the budget
because the quad, switching, moves charge between the IF pins every half cycle, which no frozen state shows
(with the LO running the IF impedance is 773 ohm against 808 ohm with the pair on at slow_cold), and the drawn
blocks carry wiring that the schematics leave out; we have not split the two further. The third harmonic at
2.7 GHz and the IM3 products beside the tones take different paths through the mirror and the quad, so the
harmonic predicts the two-tone IIP3 only to about a dB.

The model's own rows (model_conv_gain, model_iip3) hold the Verilog-A model to the specification's limits,
since its fit follows any slip in the core, and model_iip3_error holds its IIP3 within 1 dB of the
transistors' from two tones with the LO running. Against the transistors at {sweeps['corner']} (make model):

{rst_table(["Bench", "Input (dBm)", "Figure", "Model", "Transistors", "Difference (dB)"],
        [[spot['bench'], f"{spot['input_dbm']:.1f}", spot['figure'], f"{spot['model']:.2f}", f"{spot['transistors']:.2f}", f"{spot['difference_db']:+.2f}"] for spot in spots])}

The model's conversion gain is fitted within 0.1 dB, and its cubic comes from a two-tone with the LO running,
so it carries the quad's distortion while it switches.

Curves
------

.. image:: datasheet_compression.png

.. image:: datasheet_intercept.png

.. image:: datasheet_spectrum.png

.. image:: datasheet_cmfb.png

Power by block
--------------

Supply power of each block's vdd pin with the LO running and no RF, tt, extracted blocks (`make power`).
lbm_bias only sinks: the currents it sets are drawn through the other blocks' own vdd pins.

{rst_table(["Block", "Power (mW)"], [[name, f"{value:.3f}"] for name, value in blocks] + [["total", f"{sum(power.values()):.3f}"]])}

Area
----

The macro lbm_mixer is {areas['lbm_mixer']:.0f} um2, its pins on metal at its edges.

{rst_table(["Cell", "Area (um2)"], [[name, f"{area:.0f}"] for name, area in areas.items()])}

.. image:: lbm_mixer.png

CPU time
--------

Each bench's runs, timed from the files of its run folders in the signoff run above (one core a run, with
other runs beside it on the same machine); {total:.0f} CPU-minutes in all, faults not included.

{rst_table(["Configuration: bench", "Runs", "CPU-minutes"], [[name, runs, f"{minutes:.1f}"] for name, runs, minutes in times])}
"""
    (DOC / "datasheet.rst").write_text(text)


def main(argv):
    if argv:
        print("usage: python3 -m lobandmixer.datasheet", file=sys.stderr)
        return 2
    try:
        write()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC / 'datasheet.rst'} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
