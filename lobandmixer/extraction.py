import re
import sys
from pathlib import Path

from . import netlist
from .netlist import MOS
from .waves import BenchError

SUMMED = {"w", "ng", "nf", "ad", "as", "pd", "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is no number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def _merged_line(name, group):
    """One instance for parallel fingers, oriented as the first: widths, fingers and junctions add, and a finger
    drawn the other way round brings its source junction to the drain side."""
    first = group[0]
    drain, gate, source, body = first.nets
    width = fingers = 0
    junction = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for element in group:
        if number(element.parameters.get("m", "1")) != 1:
            raise BenchError(f"{element.name} has m={element.parameters['m']}, which the merge does not expect")
        width += number(element.parameters["w"])
        fingers += int(number(element.parameters.get("ng", element.parameters.get("nf", "1"))))
        flipped = element.nets[0] != drain
        for side, other in (("ad", "as"), ("pd", "ps")):
            own, far = (other, side) if flipped else (side, other)
            junction[side] += number(element.parameters.get(own, "0"))
            junction[other] += number(element.parameters.get(far, "0"))
    kept = " ".join(f"{key}={value}" for key, value in first.parameters.items() if key not in SUMMED | {"l"})
    return (f"{name} {drain} {gate} {source} {body} {first.model} w={width * 1e6:.6g}u "
            f"l={number(first.parameters['l']) * 1e6:.6g}u ng={fingers} "
            f"ad={junction['ad'] * 1e12:.6g}p as={junction['as'] * 1e12:.6g}p "
            f"pd={junction['pd'] * 1e6:.6g}u ps={junction['ps'] * 1e6:.6g}u {kept}").rstrip()


def _plain_line(element):
    if element.name[0] == "c" or element.name[0] == "r":
        value = element.parameters["value"]
        return f"{element.name} {' '.join(element.nets)} {value}"
    settings = " ".join(f"{key}={value}" for key, value in element.parameters.items())
    return f"{element.name} {' '.join(element.nets)} {element.model} {settings}".rstrip()


def merge(text, cell):
    """The flat netlist of cell with every set of parallel MOS fingers (same model, gate, body, length and other
    settings, the same two diffusion nets in either order) as one instance; every other element is kept as it
    is."""
    subcircuits = netlist.read(text)
    if set(subcircuits) != {cell}:
        raise BenchError(f"the netlist should hold the flat {cell} alone; it holds {', '.join(sorted(subcircuits)) or 'nothing'}")
    top = subcircuits[cell]
    groups, others = {}, []
    for element in top.elements:
        if element.model in MOS:
            if len(element.nets) != 4 or "w" not in element.parameters or "l" not in element.parameters:
                raise BenchError(f"{element.name} is a {element.model} without four nets, w and l")
            drain, gate, source, body = element.nets
            settings = tuple(sorted((key, value) for key, value in element.parameters.items() if key not in SUMMED | {"l"}))
            key = (element.model, gate, body, frozenset((drain, source)), round(number(element.parameters["l"]) * 1e9), settings)
            groups.setdefault(key, []).append(element)
        else:
            others.append(element)
    lines = [f"* {cell}: Magic's C-only extraction with the parallel fingers of each device merged,",
             "* written by lobandmixer.extraction",
             f".subckt {cell} {' '.join(top.ports)}"]
    lines += [_merged_line(f"xm{index}", group) for index, group in enumerate(groups.values(), 1)]
    lines += [_plain_line(element) for element in others]
    return "\n".join(lines + [".ends", ""])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lobandmixer.extraction MAGIC_NETLIST MERGED_NETLIST CELL", file=sys.stderr)
        return 2
    source, target, cell = argv
    try:
        merged = merge(Path(source).read_text(), cell)
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
