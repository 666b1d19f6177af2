import subprocess
import sys
from pathlib import Path

import pytest

from cases import layout_rules_cases as cases

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"
ROWS = ("lu_b_violations", "metal1_wide_space_violations", "metal1_wide10_space_violations",
        "metal2_5_wide_space_violations", "metal2_5_wide10_space_violations", "topmetal2_wide_space_violations")


def run(path, *top):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *top], capture_output=True, text=True)


def counts(path, *top):
    result = run(path, *top)
    assert result.returncode == 0, result.stderr
    rows = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(rows) == set(ROWS) | {"violations"}
    found = {name: int(value) for name, value in rows.items()}
    assert found["violations"] == sum(found[name] for name in ROWS)
    return found


def only(found, **expected):
    return {name: found[name] for name in ROWS} == {name: expected.get(name, 0) for name in ROWS}


# CLEAN
def test_clean_cell(tmp_path):
    assert counts(cases.clean(tmp_path))["violations"] == 0


# LATCH-UP
@pytest.mark.parametrize("distance, expected", [(25, 1), (19, 0)])
def test_n_plus_distance_to_tie(tmp_path, distance, expected):
    assert only(counts(cases.tie_at(tmp_path, distance)), lu_b_violations=expected)


def test_every_part_of_n_plus_within_reach(tmp_path):
    assert only(counts(cases.tie_partly(tmp_path)), lu_b_violations=1)


def test_tie_needs_contact(tmp_path):
    assert only(counts(cases.tie_without_contact(tmp_path)), lu_b_violations=1)


def test_centre_of_guard_ring(tmp_path):
    assert only(counts(cases.tie_ring(tmp_path)), lu_b_violations=1)


def test_instances_are_flattened(tmp_path):
    assert only(counts(cases.hierarchy(tmp_path)), lu_b_violations=1)


# WIDE METAL
@pytest.mark.parametrize("gap, width, expected", [(0.21, 1.0, 1), (0.23, 1.0, 0), (0.2, 0.3, 0), (0.2, 0.32, 1)])
def test_metal1_beside_wide_line(tmp_path, gap, width, expected):
    assert only(counts(cases.metal1_gap(tmp_path, gap, width)), metal1_wide_space_violations=expected)


def test_metal1_notch(tmp_path):
    assert only(counts(cases.metal1_notch(tmp_path)), metal1_wide_space_violations=1)


@pytest.mark.parametrize("start, expected", [(2.5, 0), (1.2, 0), (0.5, 1)])
def test_metal1_run_beside_wide_part_only(tmp_path, start, expected):
    assert only(counts(cases.metal1_stub(tmp_path, start)), metal1_wide_space_violations=expected)


@pytest.mark.parametrize("width, gap, run, row", [
    (12, 0.3, 15, "metal2_5_wide10_space_violations"),
    (12, 0.3, 8, None),
    (12, 0.3, 0.8, None),
    (1, 0.2, 0.8, None),
    (1, 0.2, 1.2, "metal2_5_wide_space_violations"),
])
def test_metal2_beside_wide_line(tmp_path, width, gap, run, row):
    expected = {row: 1} if row else {}
    assert only(counts(cases.metal2_beside(tmp_path, width, gap, run)), **expected)


def test_metal5_is_measured(tmp_path):
    assert only(counts(cases.metal5_gap(tmp_path)), metal2_5_wide_space_violations=1)


@pytest.mark.parametrize("width, run, expected", [(6, 60, 1), (6, 40, 0), (5, 60, 0)])
def test_topmetal2_pair(tmp_path, width, run, expected):
    assert only(counts(cases.topmetal2_pair(tmp_path, width, run)), topmetal2_wide_space_violations=expected)


# BROKEN INPUT
def test_unreadable_gds_fails(tmp_path):
    result = run(cases.unreadable(tmp_path))
    assert result.returncode != 0 and "cannot read" in result.stderr and not result.stdout


def test_absent_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


@pytest.mark.parametrize("layer", [cases.ACTIV, cases.METAL1])
def test_missing_layer_fails(tmp_path, layer):
    result = run(cases.without(tmp_path, layer))
    assert result.returncode != 0 and "no shapes" in result.stderr and not result.stdout


def test_ambiguous_top_fails(tmp_path):
    path = cases.two_tops(tmp_path)
    assert run(path).returncode != 0
    assert counts(path, "lbm_rules_second")["violations"] == 0


def test_missing_top_fails(tmp_path):
    assert run(cases.clean(tmp_path), "lbm_rules_absent").returncode != 0


# NETLIST
def test_netlist_names_the_cell_and_its_labelled_ports(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd", "vss"])
    assert counts(gds, "--netlist", str(cases.netlist(tmp_path, ["vdd", "vss"])))["violations"] == 0


def test_unlabelled_port_fails(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd"])
    assert run(gds, "--netlist", str(cases.netlist(tmp_path, ["vdd", "vss"]))).returncode == 1


def test_netlist_of_another_cell_fails(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd", "vss"])
    assert run(gds, "--netlist", str(cases.netlist(tmp_path, ["vdd", "vss"], cell="lbm_other"))).returncode == 1

