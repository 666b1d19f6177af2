import numpy as np


def emf(dbm):
    """Peak differential EMF of a 100 ohm source with dbm available, the tests' own known answer."""
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def dbm(emf_peak):
    return 10 * np.log10(np.asarray(emf_peak) ** 2 / (8 * 100) / 1e-3)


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
