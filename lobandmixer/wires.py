import sys
from collections import defaultdict
from pathlib import Path

from . import netlist
from .extraction import number
from .waves import BenchError

# Below this a difference is rounding in Magic's printed values.
FLOOR_F = 1e-17


def capacitors(subcircuit):
    """[(net, net, farads)] of a C-only extraction's capacitors."""
    found = []
    for element in subcircuit.elements:
        if element.name[0] == "c":
            found.append((element.nets[0], element.nets[1], number(element.parameters["value"])))
    return found


def added(macro, cells, top):
    """({(net, net): farads} between top-level nets, {net: farads} to vss) that the macro's extraction holds
    beyond its cells' own: the capacitance of the top's own wires, and of its wires to the cells. A top net's
    coupling to a net inside a cell is put to vss, since lbm_wires can't reach that net."""
    wiring = next(element for element in top.elements if element.model == "lbm_wires")
    nets = set(wiring.nets)
    pairs, totals = defaultdict(float), defaultdict(float)
    for a, b, value in capacitors(macro):
        for net in {a, b} & nets:
            totals[net] += value
        if a in nets and b in nets:
            pairs[frozenset((a, b))] += value
    for instance in top.elements:
        if instance is wiring:
            continue
        cell = cells.get(instance.model)
        if cell is None:
            raise BenchError(f"{instance.name} is a {instance.model}, whose extraction is not given")
        mapping = dict(zip(cell.ports, instance.nets))
        for a, b, value in capacitors(cell):
            a, b = mapping.get(a), mapping.get(b)
            if a == b:
                continue
            for net in {a, b} - {None}:
                totals[net] -= value
            if a and b:
                pairs[frozenset((a, b))] -= value
    coupling = {pair: value for pair, value in pairs.items() if "vss" not in pair}
    ground = {net: totals[net] - sum(value for pair, value in coupling.items() if net in pair) for net in nets - {"vss"}}
    return coupling, ground


def write(coupling, ground, ports):
    lines = ["* lbm_wires: what the macro's flat extraction holds beyond its cells' own extractions, the capacitance",
             "* of layout/lbm_mixer.tcl's wires; written by lobandmixer.wires from make pex's extractions",
             f".subckt lbm_wires {' '.join(ports)}"]
    index = 0
    for pair, value in sorted(coupling.items(), key=lambda item: sorted(item[0])):
        if abs(value) >= FLOOR_F:
            index += 1
            lines.append(f"c{index} {' '.join(sorted(pair))} {value * 1e15:.4g}f")
    for net in ports:
        if net in ground and abs(ground[net]) >= FLOOR_F:
            index += 1
            lines.append(f"c{index} {net} vss {ground[net] * 1e15:.4g}f")
    return "\n".join(lines + [".ends", ""])


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m lobandmixer.wires MACRO_EXTRACTION TOP_NETLIST CELL_EXTRACTION... OUTPUT", file=sys.stderr)
        return 2
    macro_path, top_path, *cell_paths, target = argv
    try:
        macro = netlist.read(Path(macro_path).read_text())["lbm_mixer"]
        top = netlist.read(Path(top_path).read_text())["lbm_mixer"]
        cells = {}
        for path in cell_paths:
            cells.update(netlist.read(Path(path).read_text()))
        coupling, ground = added(macro, cells, top)
        negative = {net: value for net, value in ground.items() if value <= -FLOOR_F}
        if negative:
            raise BenchError("the macro's extraction holds less than its cells' on " + ", ".join(
                f"{net} ({value * 1e15:.3g} fF)" for net, value in sorted(negative.items())))
        ports = next(element for element in top.elements if element.model == "lbm_wires").nets
        Path(target).write_text(write(coupling, ground, ports))
    except (OSError, KeyError, StopIteration, BenchError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
