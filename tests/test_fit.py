import numpy as np
import pytest

from lobandmixer import fit, model, waves
from lobandmixer.waves import BenchError
from rawfile import dbm, emf, write

STEP = 2e-12
LO_PERIOD = 1 / 880e6


def square_mixer(amplitude, a3, side_scale=1.0, length=200e-9):
    """Pins and IF lines of a memoryless cubic switched by a sine 880 MHz LO through a tanh of its own, two tones
    of one amplitude; side_scale enlarges the 30 MHz IM3 line."""
    time = np.arange(0, length + STEP / 2, STEP)
    pins = amplitude * (np.cos(2 * np.pi * 900e6 * time) + np.cos(2 * np.pi * 905e6 * time + 0.4))
    output = 7e-3 * (pins + a3 * pins ** 3) * np.tanh(4 * np.cos(2 * np.pi * 880e6 * time + 0.3))
    lines = fit.tone_lines(time, pins, output, 0.0, length, 8000, shift=880e6)
    lines["im3_high"] *= side_scale
    return lines


def running_levels(a3, high=0.045, side_scale=1.0):
    return [square_mixer(amplitude, a3, side_scale) for amplitude in (high, high / 10 ** (3 / 20))]


def running_cubic(high, low):
    return fit.running_cubic(high, low, 0.0, 0.19, 0.6, 1.2, LO_PERIOD, 30e-12)


@pytest.mark.parametrize("a3", [-2.0, -0.5])
def test_running_cubic_recovers_a_known_cubic_through_another_switch(a3):
    # Any switch converts the cubic as the model's does, so the fit returns the cubic that made the lines.
    third, _, phase, spread = running_cubic(*running_levels(a3))
    assert third == pytest.approx(a3, rel=0.01)
    assert abs(phase) < 1
    assert spread < 0.05


def test_running_cubic_fits_the_larger_side():
    third, side, _, spread = running_cubic(*running_levels(-1.0, side_scale=1.5))
    assert side == "im3_high"
    assert third == pytest.approx(-1.5, rel=0.01)
    assert spread == pytest.approx(20 * np.log10(1.5), abs=0.02)


def test_running_cubic_refuses_an_expanding_product():
    with pytest.raises(BenchError, match="expands"):
        running_cubic(*running_levels(2.0))


def test_running_cubic_refuses_a_product_that_does_not_rise_three_to_one():
    high, low = running_levels(-1.0)
    with pytest.raises(BenchError, match="rises"):
        running_cubic(high, dict(low, im3_low=high["im3_low"] * 0.5))


def test_running_cubic_refuses_a_missing_line():
    high, low = running_levels(-1.0)
    del low["im3_high"]
    with pytest.raises(BenchError, match="lacks im3_high"):
        running_cubic(high, low)


def test_model_switching_keeps_the_cubic():
    lines = fit.switched_lines(0.045, 0.045j, 0.0, -1.5, 0.19, 0.6, 1.2, LO_PERIOD, 30e-12)
    k = lines["im3_low"] / lines["first"] / (0.045 * np.conj(0.045j))
    assert k.real == pytest.approx(3 / 4 * -1.5, rel=0.02)


def test_held_cubic_stops_at_its_peak():
    peak = np.sqrt(1 / 3)
    assert fit.held_cubic(np.array([2.0, -2.0]), 0.0, -1.0) == pytest.approx([peak * 2 / 3, -peak * 2 / 3])
    assert fit.held_cubic(np.array([0.1]), 0.5, -1.0) == pytest.approx([0.1 + 0.005 - 0.001])


def test_running_iip3_of_a_known_cubic():
    # a3 = -4/3 /V^2 puts the intercept at 1 V per tone on the pins, 2 V of EMF behind 100 ohm into 100 ohm
    high, low = running_levels(-4 / 3, high=0.02)
    powers = [dbm(2 * 0.02), dbm(2 * 0.02 / 10 ** (3 / 20))]
    assert fit.running_iip3(high, low, *powers) == pytest.approx(10 * np.log10(4 / 800 / 1e-3), abs=0.02)
    with pytest.raises(BenchError, match="rises"):
        fit.running_iip3(high, dict(low, first=low["first"] * 2), *powers)


def running_run(folder, a3=-4 / 3, low_end=600e-9):
    """A running two-tone raw file as benches/model/running_tones.sp writes it, of a cubic switched by a sine LO:
    -20 dBm per tone to 300 ns, then -23 dBm to low_end."""
    time = np.arange(0, low_end + 5e-12 / 2, 5e-12)
    level = np.where(time <= 300e-9, -20.0, -23.0)
    pins = emf(level) / 2 * (np.sin(2 * np.pi * 900e6 * time) + np.sin(2 * np.pi * 905e6 * time))
    lo = 0.6 + 0.6 * np.sin(2 * np.pi * 880e6 * time)
    output = 7e-3 * 300 * (pins + a3 * pins ** 3) * np.tanh(4 * (lo - 0.6) / 0.6)
    write(folder / "running_tones.raw", {"time": time, "v(rfp)": pins / 2, "v(rfn)": -pins / 2, "v(ifp)": 0.45 + output / 2,
                                          "v(ifn)": 0.45 - output / 2, "v(lo)": lo, "v(level)": level})


def test_running_iip3_of_a_run(tmp_path):
    running_run(tmp_path)
    assert model.running_iip3(tmp_path) == pytest.approx(10 * np.log10(4 / 800 / 1e-3), abs=0.05)


def test_running_iip3_refuses_a_level_shorter_than_a_window(tmp_path):
    running_run(tmp_path, low_end=450e-9)
    with pytest.raises(BenchError, match="shorter"):
        model.running_iip3(tmp_path)


def test_running_iip3_refuses_a_truncated_run(tmp_path):
    running_run(tmp_path)
    data = (tmp_path / "running_tones.raw").read_bytes()
    (tmp_path / "running_tones.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(BenchError):
        model.running_iip3(tmp_path)


def test_square_drive_switches_with_four_over_pi():
    table = fit.switching_table([0, 0.01, 0.5, 1, 1.2], [0, 1, 1, 1, 1])
    time = np.arange(0, 40 / 880e6, 1e-12)
    drive = 0.9 * np.sign(np.sin(2 * np.pi * 880e6 * time))
    assert fit.transistor_switching(time, drive, 0.45, table, 1 / 880e6) == pytest.approx((1, 4 / np.pi), rel=0.01)


def test_half_swing_halves_the_switched_share():
    table = fit.switching_table([0, 0.5, 1, 1.2], [0, 0.5, 1, 1.2])
    time = np.arange(0, 40 / 880e6, 1e-12)
    drive = 0.45 * np.sign(np.sin(2 * np.pi * 880e6 * time))
    assert fit.transistor_switching(time, drive, 0.45, table, 1 / 880e6) == pytest.approx((0.5, 4 / np.pi), rel=0.01)


def test_slow_drive_switches_below_four_over_pi():
    table = fit.switching_table([0, 0.25, 0.5, 1, 1.2], [0, 0.5, 1, 1, 1])
    time = np.arange(0, 40 / 880e6, 1e-12)
    drive = 0.9 * np.sin(2 * np.pi * 880e6 * time)
    held, shape = fit.transistor_switching(time, drive, 0.45, table, 1 / 880e6)
    assert held == pytest.approx(1, rel=1e-3)
    assert 0.9 * 4 / np.pi < shape < 0.99 * 4 / np.pi


def test_switching_table_takes_the_share_against_state_one():
    states, share = fit.switching_table([1, 0, 0.5, 0.25], [2j, 0, 1j, 0.5j])
    assert list(states) == [-1, -0.5, -0.25, 0, 0.25, 0.5, 1]
    assert share == pytest.approx([-1, -0.5, -0.25, 0, 0.25, 0.5, 1])
    with pytest.raises(BenchError):
        fit.switching_table([0.5, 1, 1.2, 0.8], [1, 2, 2, 2])


def test_lo_slope_recovers_a_known_slope():
    wanted = fit.model_switching(0.08, 0.6, 1.2, 1 / 880e6, 30e-12)
    assert wanted < 4 / np.pi
    assert fit.lo_slope(wanted, 0.6, 1.2, 1 / 880e6, 30e-12) == pytest.approx(0.08, rel=0.01)
    with pytest.raises(BenchError, match="beyond"):
        fit.lo_slope(1.3, 0.6, 1.2, 1 / 880e6, 30e-12)


def test_output_takes_the_bench_load_off():
    r_out, c_out, frequency = 700.0, 60e-15, 20e6
    ip = 1 / (2 * r_out) + 2j * np.pi * frequency * c_out / 2
    load = 1 / fit.FILTER_OHMS + 2j * np.pi * frequency * fit.FILTER_FARADS
    assert fit.output(1 / (ip + load), frequency) == pytest.approx((r_out, c_out), rel=1e-9)
    with pytest.raises(BenchError):
        fit.output(1 / load * 1.5, frequency)


def test_fit_without_its_block_runs_fails(tmp_path):
    with pytest.raises(BenchError):
        model.fitted(tmp_path, 1.2)


def test_fit_with_a_truncated_block_run_fails(tmp_path):
    write(tmp_path / "fit_op.raw", {"time": [0.0, 1.0], "supply_current": [3e-3, 3e-3], "if_common": [0.3, 0.3]})
    data = (tmp_path / "fit_op.raw").read_bytes()
    (tmp_path / "fit_op.raw").write_bytes(data[:-5])
    with pytest.raises(BenchError):
        model.fitted(tmp_path, 1.2)


def test_impedance_of_a_known_resistance_and_capacitance():
    time = np.arange(0, 200e-9, 5e-12)
    current = 20e-6 * np.sin(2 * np.pi * 20e6 * time)
    resistance, capacitance = 800.0, 0.5e-12
    z = resistance / (1 + 2j * np.pi * 20e6 * resistance * capacitance)
    voltage = 20e-6 * abs(z) * np.sin(2 * np.pi * 20e6 * time + np.angle(z)) + 0.01 * np.sin(2 * np.pi * 880e6 * time)
    assert fit.impedance(time, voltage, current, 60e-9, 100e-9, 20e6) == pytest.approx(z, rel=1e-3)
    with pytest.raises(BenchError):
        fit.impedance(time, voltage, 0 * current, 60e-9, 100e-9, 20e6)
