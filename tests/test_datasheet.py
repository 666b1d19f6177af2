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
