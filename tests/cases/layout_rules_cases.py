import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# TIE AND ITS N+ AREA
BASE = [
    (ACTIV, (0, 0, 2, 2)),
    (PSD, (-0.2, -0.2, 2.2, 2.2)),
    (CONT, (0.92, 0.92, 1.08, 1.08)),
    (ACTIV, (4, 0, 6, 2)),
    (METAL1, (0, 0.92, 6, 1.08)),
]


def write(folder, name, shapes, top="lbm_rules_case", base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# CLEAN
def clean(folder):
    return write(folder, "clean", [
        (NWELL, (40, -5, 60, 10)),
        (ACTIV, (45, 0, 47, 2)),
        (ACTIV, (50, 0, 52, 2)),
        (PSD, (49.8, -0.2, 52.2, 2.2)),
        (METAL1, (0, 10, 1, 20)),
        (METAL1, (1.23, 10, 1.43, 20)),
        (METAL1, (3, 10, 8, 11)),
        (METAL1, (8, 10, 13, 11)),
        (METAL2, (0, 30, 12, 45)),
        (METAL2, (12.7, 30, 12.9, 45)),
        (METAL2, (14, 30, 14.3, 45)),
        (METAL2, (14.5, 30, 14.7, 45)),
        (TOPMETAL2, (0, 100, 6, 160)),
        (TOPMETAL2, (11, 100, 17, 160)),
    ])


# LATCH-UP
def tie_at(folder, distance):
    return write(folder, f"tie_at_{distance}", [(ACTIV, (2 + distance, 0.5, 2.5 + distance, 1.5))])


def tie_partly(folder):
    return write(folder, "tie_partly", [(ACTIV, (4, 0.5, 30, 1.5))])


def tie_without_contact(folder):
    shapes = [(layer, box) for layer, box in BASE if layer != CONT]
    return write(folder, "tie_without_contact", shapes, base=False)


def tie_ring(folder):
    sides = [(0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100)]
    ring = [(ACTIV, side) for side in sides] + [(PSD, side) for side in sides]
    contacts = [(CONT, (x + 0.92, 0.92, x + 1.08, 1.08)) for x in range(0, 100, 10)]
    inside = [(ACTIV, (10, 10, 11, 11)), (ACTIV, (49, 49, 51, 51)),
              (NWELL, (60, 60, 70, 70)), (ACTIV, (64, 64, 66, 66))]
    return write(folder, "tie_ring", ring + contacts + inside + [(METAL1, (0, 0.92, 5, 1.08))], base=False)


# WIDE METAL
def metal1_gap(folder, gap, width=1.0):
    return write(folder, f"metal1_gap_{gap}_{width}", [
        (METAL1, (0, 10, width, 20)),
        (METAL1, (width + gap, 10, width + gap + 0.2, 20)),
    ])


def metal1_notch(folder):
    return write(folder, "metal1_notch", [
        (METAL1, (0, 10, 3, 11)),
        (METAL1, (0, 10, 1.4, 15)),
        (METAL1, (1.6, 10, 3, 15)),
    ])


def metal1_stub(folder, neighbour_start):
    return write(folder, f"metal1_stub_{neighbour_start}", [
        (METAL1, (0, 10, 2, 12)),
        (METAL1, (2, 11.8, 7, 12)),
        (METAL1, (neighbour_start, 12.2, 7, 12.4)),
    ])


def metal2_beside(folder, width, gap, run):
    return write(folder, f"metal2_beside_{width}_{gap}_{run}", [
        (METAL2, (0, 30, width, 45)),
        (METAL2, (width + gap, 30, width + gap + 0.2, 30 + run)),
    ])


def metal5_gap(folder):
    return write(folder, "metal5_gap", [
        (METAL5, (0, 30, 0.5, 35)),
        (METAL5, (0.7, 30, 0.9, 35)),
    ])


def topmetal2_pair(folder, width, run):
    return write(folder, f"topmetal2_pair_{width}_{run}", [
        (TOPMETAL2, (0, 100, width, 100 + run)),
        (TOPMETAL2, (width + 4, 100, 2 * width + 4, 100 + run)),
    ])


# BROKEN INPUT
def unreadable(folder):
    path = folder / "unreadable.gds"
    path.write_text("not a stream file\n")
    return path


def without(folder, layer):
    shapes = [(other, box) for other, box in BASE if other != layer]
    return write(folder, f"without_{layer[0]}_{layer[1]}", shapes, base=False)


def two_tops(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in ("lbm_rules_first", "lbm_rules_second"):
        cell = layout.create_cell(top)
        for layer, box in BASE:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "two_tops.gds"
    layout.write(str(path))
    return path


def hierarchy(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("lbm_rules_leaf")
    leaf.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0.5, 0.5, 1.5))
    top = layout.create_cell("lbm_rules_top")
    for layer, box in BASE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(27, 0))))
    path = folder / "hierarchy.gds"
    layout.write(str(path))
    return path


# PORT LABELS
def labelled(folder, names):
    path = write(folder, "labelled", [])
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("lbm_rules_case")
    for index, name in enumerate(names):
        cell.shapes(layout.layer(*METAL1)).insert(db.DText(name, db.DTrans(db.DVector(index, 1))))
    layout.write(str(path))
    return path


def netlist(folder, ports, cell="lbm_rules_case"):
    path = folder / "cell.spice"
    path.write_text(f"* typed case\n.subckt {cell} {' '.join(ports)}\nR1 {ports[0]} {ports[-1]} 1k\n.ends\n")
    return path

