import numpy as np


def write(path, traces, plot="Transient Analysis"):
    """Write {name: array} as a real binary raw file laid out as ngspice writes one, the first trace the sweep."""
    names = list(traces)
    kinds = {"time": "time", "frequency": "frequency"}
    header = [
        "Title: test case",
        "Date: Thu Jan  1 00:00:00  2026",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(traces[names[0]])}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack([np.asarray(traces[name], dtype="<f8") for name in names])
    with open(path, "wb") as file:
        file.write(("\n".join(header) + "\n").encode("latin-1"))
        file.write(data.tobytes())
