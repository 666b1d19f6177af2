import pytest

from lobandmixer import loop
from lobandmixer.waves import BenchError

CELL = """.subckt amplifier vdd vss out bias
xm1 drain out source vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2 out bias vss vss sg13_lv_nmos w=1u l=1u ng=1
xm3 vdd out follower vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends
"""


def test_probe_moves_the_gate_of_the_device_found_by_its_nets():
    probe = loop.probe_cell(CELL, "amplifier", "drain", "out")
    assert probe.startswith(".subckt amplifier_probe out probe_gate vdd vss bias\n")
    assert "xm1 drain probe_gate source vss" in probe
    assert "xm3 vdd out follower vss" in probe


def test_probe_finds_a_device_drawn_with_source_and_drain_swapped():
    probe = loop.probe_cell(CELL.replace("xm1 drain out source", "xm1 source out drain"), "amplifier", "drain", "out")
    assert "xm1 source probe_gate drain vss" in probe


def test_probe_with_no_such_device_fails():
    with pytest.raises(BenchError, match="0 MOS"):
        loop.probe_cell(CELL, "amplifier", "nowhere", "out")


def test_probe_with_two_candidates_fails():
    with pytest.raises(BenchError, match="2 MOS"):
        loop.probe_cell(CELL.replace("xm3 vdd out follower", "xm3 drain out follower"), "amplifier", "drain", "out")


def test_probe_of_a_missing_cell_fails():
    with pytest.raises(BenchError, match="no .subckt"):
        loop.probe_cell(CELL, "buffer", "drain", "out")
