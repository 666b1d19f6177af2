import pytest

from lobandmixer import extraction, netlist
from lobandmixer.waves import BenchError

# Magic's netlist of a two-finger pair drawn the two ways round, a third finger of other length, a device on
# other nets, a MIM cap, a resistor and the wiring capacitance.
TYPED = """* SPICE3 file created from core.ext - technology: ihp-sg13g2
.subckt core d g s vss bias
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u
+ w=4u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u
X3 d bias s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u
X4 g bias cap_cmim w=25.8u l=25.8u
X5 s vss vss rppd w=12u l=5.7u b=0
C0 d vss 1.25f
C1 g s 0.07622f **FLOATING
.ends
"""


def _instances(text):
    return netlist.read(text)["core"].elements


def test_parallel_fingers_become_one_instance():
    merged = _instances(extraction.merge(TYPED, "core"))
    pair = [element for element in merged if element.nets[1] == "g" and element.model == "sg13_lv_nmos" and element.parameters["l"] == "0.13u"]
    assert len(pair) == 1
    assert extraction.number(pair[0].parameters["w"]) == pytest.approx(8e-6)
    assert pair[0].parameters["ng"] == "2"
    assert pair[0].nets == ["d", "g", "s", "vss"]
    assert pair[0].parameters["pre_layout"] == "0"
    # X1 is drawn source first, so its 1.36p source junction lies on d
    assert extraction.number(pair[0].parameters["ad"]) == pytest.approx(0.76e-12 + 0.76e-12)
    assert extraction.number(pair[0].parameters["as"]) == pytest.approx(1.36e-12 + 1.36e-12)
    assert extraction.number(pair[0].parameters["ps"]) == pytest.approx(8.68e-6 * 2)


def test_other_length_or_terminals_stay_apart():
    merged = _instances(extraction.merge(TYPED, "core"))
    mos = [element for element in merged if element.model == "sg13_lv_nmos"]
    assert len(mos) == 3
    assert sorted(extraction.number(element.parameters["l"]) for element in mos) == pytest.approx([0.13e-6, 0.13e-6, 0.5e-6])
    assert sum(element.nets[1] == "bias" for element in mos) == 1


def test_every_capacitor_and_resistor_is_kept():
    merged = _instances(extraction.merge(TYPED, "core"))
    capacitors = [element for element in merged if element.name.startswith("c")]
    assert sorted(element.parameters["value"] for element in capacitors) == ["0.07622f", "1.25f"]
    assert [element.model for element in merged if element.name.startswith("x") and element.model not in extraction.MOS] == ["cap_cmim", "rppd"]


def test_a_garbled_line_fails():
    with pytest.raises(BenchError):
        extraction.merge(TYPED.replace("C0 d vss 1.25f", "C0 d 1.25f"), "core")
    with pytest.raises(BenchError):
        extraction.merge(TYPED.replace("X3 d bias s vss", "X3 d bias s"), "core")
    with pytest.raises(BenchError):
        extraction.merge(TYPED.replace(".ends", ""), "core")


def test_a_netlist_of_another_cell_fails():
    with pytest.raises(BenchError):
        extraction.merge(TYPED, "lbm_core")


def test_numbers_keep_their_scale():
    assert extraction.number("4u") == pytest.approx(4e-6)
    assert extraction.number("1.5meg") == pytest.approx(1.5e6)
    assert extraction.number("0.76p") == pytest.approx(0.76e-12)
    with pytest.raises(BenchError):
        extraction.number("four")
