import pytest

from lobandmixer import datasheet


@pytest.mark.parametrize("found", [[("tt", 5.0), ("slow_cold", 4.5)], [("slow_cold", 4.5), ("tt", 5.0)]])
def test_worst_of_a_lower_limit_is_the_least(found):
    assert datasheet._worst({"min": 3}, [(where, value, "") for where, value in found]) == (4.5, "slow_cold")


@pytest.mark.parametrize("found", [[("tt", 24.1), ("slow_cold", 24.5)], [("slow_cold", 24.5), ("tt", 24.1)]])
def test_worst_of_an_upper_limit_is_the_greatest(found):
    assert datasheet._worst({"max": 15}, [(where, value, "") for where, value in found]) == (24.5, "slow_cold")


@pytest.mark.parametrize("found", [[("tt", 4.0), ("fast_hot", 11.5)], [("fast_hot", 11.5), ("tt", 4.0)]])
def test_worst_of_a_range_is_the_nearest_bound(found):
    assert datasheet._worst({"min": 3, "max": 12}, [(where, value, "") for where, value in found]) == (11.5, "fast_hot")


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.BenchError, match="make check"):
        datasheet._values("lobandmixer")


BUDGET = {corner: {"gain_estimate_db": gain, "iip3_estimate_dbm": iip3}
          for corner, gain, iip3 in (("tt", 5.7, 1.8), ("slow_cold", 5.3, 1.3), ("fast_hot", 6.0, 2.5))}


def _measured(gains, intercepts):
    return {"conv_gain": [(corner, value, "") for corner, value in zip(datasheet.CORNERS, gains)],
            "iip3": [(corner, value, "") for corner, value in zip(datasheet.CORNERS, intercepts)]}


def test_budget_spans_the_corners_and_the_differences_keep_their_corner():
    assert datasheet.budget(BUDGET) == {"conv_gain": "5.30 to 6.00 dB", "iip3": "1.30 to 2.50 dBm"}
    found = datasheet.budget_differences(BUDGET, _measured([5.0, 4.4, 5.5], [3.1, 2.3, 3.6]))
    assert found["conv_gain"] == pytest.approx([-0.7, -0.9, -0.5])
    assert found["iip3"] == pytest.approx([1.3, 1.0, 1.1])


def test_budget_differences_need_every_corner_and_the_sign_the_words_claim():
    with pytest.raises(datasheet.BenchError, match="every corner"):
        datasheet.budget_differences(BUDGET, {"conv_gain": [("tt", 5.0, "")], "iip3": [("tt", 3.0, "")]})
    with pytest.raises(datasheet.BenchError, match="below"):
        datasheet.budget_differences(BUDGET, _measured([5.0, 5.4, 5.5], [3.1, 2.3, 3.6]))
