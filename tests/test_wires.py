import pytest

from lobandmixer import netlist, wires
from lobandmixer.waves import BenchError

TOP = """
.subckt lbm_mixer vdd vss a b
xleft vdd vss a inner cell
xright vdd vss b inner cell
xwires vss vdd a b inner lbm_wires
.ends
"""

CELL = """
.subckt cell vdd vss pin out
c1 pin vss 2f
c2 pin out 1f
c3 pin hidden 0.5f
.ends
"""


def _macro(lines):
    return netlist.read(".subckt lbm_mixer vdd vss a b\n" + "\n".join(lines) + "\n.ends\n")["lbm_mixer"]


def test_the_cells_own_capacitance_is_taken_out():
    top = netlist.read(TOP)["lbm_mixer"]
    cells = netlist.read(CELL)
    # both cells' own, plus 3 fF from a to vss, 0.7 fF between a and b and 0.2 fF from b into a cell's inner net
    macro = _macro(["c1 a vss 5f", "c2 a inner 1f", "c3 a xleft_hidden 0.5f", "c4 b vss 2f", "c5 b inner 1f",
                    "c6 b xright_hidden 0.7f", "c7 a b 0.7f"])
    coupling, ground = wires.added(macro, cells, top)
    assert coupling[frozenset(("a", "b"))] == pytest.approx(0.7e-15)
    assert coupling[frozenset(("a", "inner"))] == pytest.approx(0.0, abs=1e-20)
    assert ground["a"] == pytest.approx(3e-15)
    assert ground["b"] == pytest.approx(0.2e-15)
    assert ground["inner"] == pytest.approx(0.0, abs=1e-20)


def test_a_cell_without_its_extraction_fails():
    top = netlist.read(TOP)["lbm_mixer"]
    with pytest.raises(BenchError):
        wires.added(_macro(["c1 a vss 5f"]), {}, top)


def test_the_written_subcircuit_keeps_the_port_order(tmp_path):
    text = wires.write({frozenset(("a", "b")): 0.7e-15}, {"a": 3e-15, "b": 0.0}, ["vss", "b", "a"])
    subcircuit = netlist.read(text)["lbm_wires"]
    assert subcircuit.ports == ["vss", "b", "a"]
    assert [(element.nets, element.parameters["value"]) for element in subcircuit.elements] == [(["a", "b"], "0.7f"), (["a", "vss"], "3f")]
