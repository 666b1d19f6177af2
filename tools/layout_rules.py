#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")

# LIMITS
TIE_REACH = 20.0
CIRCLE_POINTS = 256
METAL2_5 = ("Metal2", "Metal3", "Metal4", "Metal5")
# name, layers, wider than, run above, space (um)
WIDE_RULES = (
    ("metal1_wide_space_violations", ("Metal1",), 0.3, 1.0, 0.22),
    ("metal1_wide10_space_violations", ("Metal1",), 10.0, 10.0, 0.6),
    ("metal2_5_wide_space_violations", METAL2_5, 0.39, 1.0, 0.24),
    ("metal2_5_wide10_space_violations", METAL2_5, 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_violations", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


# INPUT
def load(path, top_name=None):
    if not Path(path).is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name the one to check")
    return layout, tops[0]


def regions(layout, cell):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    absent = [name for name in REQUIRED if shapes[name].is_empty()]
    if absent:
        raise RuleError(f"cell {cell.name} has no shapes on {', '.join(absent)}")
    return shapes


def dbu(layout, microns):
    return round(microns / layout.dbu)


# LATCH-UP
def circle(radius):
    # Put the vertices on the radius so that the reach errs short, by at most r(1 - cos(pi/n)): 1.5 nm at 20 um.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latchup_violations(layout, shapes):
    outside_well = shapes["Activ"] - shapes["NWell"]
    n_plus = outside_well - shapes["pSD"] - shapes["nSD.block"]
    if n_plus.is_empty():
        return 0
    ties = (outside_well & shapes["pSD"]).overlapping(shapes["Cont"])
    reach = ties.minkowski_sum(circle(dbu(layout, TIE_REACH))) if not ties.is_empty() else db.Region()
    return (n_plus - reach).merged().count()


# WIDE-METAL SPACING
def wide_space_violations(layout, metal, width, run, space):
    if metal.is_empty():
        return 0
    merged = metal.merged()
    half = dbu(layout, width) // 2
    wide = merged.sized(-half).sized(half) & merged
    if wide.is_empty():
        return 0
    # Test each marker edge against a 2 dbu band round the wide boundary, so that 45-degree rounding does not drop it.
    band = wide.edges().extended(0, 0, 1, 1, False)
    longer = dbu(layout, run) + 1
    pairs = merged.space_check(dbu(layout, space), whole_edges=False, metrics=db.Region.Projection,
                               min_projection=longer, shielded=True)
    markers = db.Region()
    for pair in pairs.each():
        beside = max(db.Edges([edge]).inside_part(band).length() for edge in (pair.first, pair.second))
        if beside >= longer:
            markers.insert(pair.polygon(0))
    return markers.merged().count()


# NETLIST
def netlist_cell(path):
    """(name, ports) of the first .subckt in a SPICE netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1], [word for word in words[2:] if "=" not in word]
    raise RuleError(f"{path} holds no .subckt")


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.add(shapes.shape().text_string)
            shapes.next()
    return found


# REPORT
def measure(path, top_name=None, netlist=None):
    """Counts on the top cell; with a netlist, the top cell is its .subckt, whose every port must be labelled
    in the GDS, so that the layout measured is the circuit simulated."""
    if netlist:
        name, ports = netlist_cell(netlist)
        if top_name and top_name != name:
            raise RuleError(f"{netlist} is of {name}, not {top_name}")
        top_name = name
    layout, cell = load(path, top_name)
    if netlist:
        unlabelled = sorted(set(ports) - labels(layout, cell))
        if unlabelled:
            raise RuleError(f"{path}: {top_name} has no label for the ports {', '.join(unlabelled)} of {netlist}")
    shapes = regions(layout, cell)
    counts = {"lu_b_violations": latchup_violations(layout, shapes)}
    for name, layers, width, run, space in WIDE_RULES:
        counts[name] = sum(wide_space_violations(layout, shapes[layer], width, run, space) for layer in layers)
    counts["violations"] = sum(counts.values())
    return counts


def main(arguments):
    netlist = None
    if len(arguments) >= 2 and arguments[-2] == "--netlist":
        netlist, arguments = arguments[-1], arguments[:-2]
    if len(arguments) not in (1, 2):
        print("usage: layout_rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        counts = measure(*arguments, netlist=netlist)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
