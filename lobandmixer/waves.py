import re
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead


class BenchError(Exception):
    """A bench's output that can't give a figure."""


def read(path, names, sweep="time"):
    """{name: array} of the traces in an ngspice raw file, with the sweep (time or frequency) under its own name.
    An AC trace stays complex."""
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        wanted = ([sweep] if sweep else []) + list(names)
        traces = {}
        for name in wanted:
            # ngspice writes a vector made by let as v(name) or i(name) where it knows its unit
            stored = next((one for one in (name.lower(), f"v({name.lower()})", f"i({name.lower()})") if one in found), None)
            if stored is None:
                raise BenchError(f"{path} has no trace {name}; it has {', '.join(found.values())}")
            values = np.asarray(raw.get_trace(found[stored]).get_wave(0))
            traces[name] = np.real(values) if sweep != "frequency" or name == sweep else values
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"{path}: {error}") from None
    for key, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: {key} holds values that are not finite")
    if sweep:
        traces[sweep] = np.abs(traces[sweep])
        if len(traces[sweep]) < (2 if sweep == "time" else 1) or np.any(np.diff(traces[sweep]) <= 0):
            raise BenchError(f"{path}: {sweep} does not run forward")
    return traces


def read_real(path):
    """{name: array} of a real ngspice binary raw file in which names may repeat (the noise shares of OSDI
    devices do, which the raw reader above refuses). A repeated name keeps its first column."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path} is no binary raw file")
    header = head.decode("latin-1")
    counts = {key: int(value) for key, value in re.findall(r"(?m)^No\. (Variables|Points): *(\d+)", header)}
    if set(counts) != {"Variables", "Points"} or "Flags: real" not in header:
        raise BenchError(f"{path} is not a real raw file with its sizes")
    names = re.findall(r"(?m)^\t\d+\t([^\t\n]+)\t", header.split("Variables:\n", 1)[-1])
    if len(names) != counts["Variables"]:
        raise BenchError(f"{path} names {len(names)} of its {counts['Variables']} variables")
    if len(body) != 8 * counts["Variables"] * counts["Points"]:
        raise BenchError(f"{path} holds {len(body)} bytes of data, not {8 * counts['Variables'] * counts['Points']}")
    values = np.frombuffer(body, dtype="<f8").reshape(counts["Points"], counts["Variables"])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds values that are not finite")
    traces = {}
    for column, name in enumerate(names):
        traces.setdefault(name, values[:, column].copy())
    return traces


def uniform(time, values, start, length, points):
    """The wave on `points` even steps over [start, start + length), read by linear interpolation."""
    if start < time[0] - 1e-15 or start + length > time[-1] + 1e-15:
        raise BenchError(f"the window {start:.4g} to {start + length:.4g} s is not inside the run's {time[0]:.4g} to {time[-1]:.4g} s")
    grid = start + length * np.arange(points) / points
    return np.interp(grid, time, values)


def frequency(time, values, start, length):
    """The mean frequency of a clock over a window, from its first and last rising crossings of its midpoint."""
    inside = (time >= start) & (time <= start + length)
    t, v = time[inside], values[inside]
    middle = 0.5 * (v.max() + v.min())
    rising = np.nonzero((v[:-1] < middle) & (v[1:] >= middle))[0]
    if len(rising) < 3:
        raise BenchError("the clock has fewer than three rising edges in the window")
    crossings = t[rising] + (middle - v[rising]) * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def stretches(time, traces, shortest=1e-9):
    """[(start, end)] of each stretch over which every trace holds one value, in time order. Stretches shorter
    than shortest (the ramps between a bench's levels) are left out."""
    stacked = np.vstack([np.asarray(trace, float) for trace in traces])
    change = np.any(np.abs(np.diff(stacked, axis=1)) > 1e-9 * (1 + np.abs(stacked[:, :-1])), axis=0)
    edges = np.concatenate(([0], np.nonzero(change)[0] + 1, [len(time)]))
    found = [(float(time[first]), float(time[stop - 1])) for first, stop in zip(edges[:-1], edges[1:])]
    return [(start, end) for start, end in found if end - start >= shortest]


def last(stretch, length, slack=20e-12):
    """The start of the last `length` of a stretch, which must hold it. The window may begin up to slack before
    the stretch, which starts after the 1 ps ramp from the level before it."""
    start, end = stretch
    if end - length < start - slack:
        raise BenchError(f"the stretch {start:.4g} to {end:.4g} s is shorter than {length:.4g} s")
    return end - length


def simulate(folder, name, text):
    """Write text as folder/name.sp and run it in ngspice; its log is name.log, and an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.split("\n") if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode or failed:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {failed[:2]}; see {folder / name}.log")
