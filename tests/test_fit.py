import numpy as np
import pytest

from lobandmixer import fit, model
from lobandmixer.waves import BenchError
from rawfile import write

STEP = 2e-12


def two_tone(amplitude, a1, a2, a3, delay=0.0):
    """Pins and output of a memoryless cubic driven by two sine tones of one amplitude at 900 and 905 MHz."""
    time = np.arange(0, 300e-9 + STEP, STEP)
    pins = amplitude * (np.sin(2 * np.pi * 900e6 * time) + np.sin(2 * np.pi * 905e6 * time))
    shifted = amplitude * (np.sin(2 * np.pi * 900e6 * (time - delay)) + np.sin(2 * np.pi * 905e6 * (time - delay)))
    return time, pins, a1 * (shifted + a2 * shifted ** 2 + a3 * shifted ** 3)


def levels(a1, a2, a3, high=0.06, low=0.0425):
    return [fit.tone_lines(*two_tone(amplitude, a1, a2, a3)[:2], two_tone(amplitude, a1, a2, a3)[2], 100e-9, 200e-9)
            for amplitude in (high, low)]


@pytest.mark.parametrize("a1, a2, a3", [(6e-3, 0.4, -8.0), (4e-3, -0.25, -3.0), (5e-3, 0.1, 5.0)])
def test_cubic_recovers_known_terms(a1, a2, a3):
    high, low = levels(a1, a2, a3)
    gain, second, third, phase = fit.cubic(high, low)
    assert gain == pytest.approx(a1, rel=0.01)
    assert second == pytest.approx(a2, rel=0.01)
    assert third == pytest.approx(a3, rel=0.01)
    assert abs(phase) < 1


def test_cubic_keeps_the_sign_of_a_compressing_term():
    high, low = levels(5e-3, 0.0, -6.0)
    assert fit.cubic(high, low)[2] < 0


def test_cubic_reads_a_delayed_output_as_the_same_cubic():
    lines = []
    for amplitude in (0.06, 0.0425):
        time, pins, output = two_tone(amplitude, 5e-3, 0.0, -6.0, delay=0.1e-9)
        lines.append(fit.tone_lines(time, pins, output, 100e-9, 200e-9))
    assert fit.cubic(*lines)[2] == pytest.approx(-6.0, rel=0.01)


def test_cubic_refuses_a_product_that_does_not_rise_three_to_one():
    high, low = levels(5e-3, 0.0, -6.0)
    low = dict(low, im3_low=high["im3_low"] * 0.5)
    with pytest.raises(BenchError, match="rises"):
        fit.cubic(high, low)


def test_cubic_refuses_a_missing_line():
    high, low = levels(5e-3, 0.0, -6.0)
    del low["im3_high"]
    with pytest.raises(BenchError, match="lacks im3_high"):
        fit.cubic(high, low)


def test_intercept_of_a_known_cubic():
    # a3 = -4/3 /V^2 puts the intercept at 1 V per tone on the pins, 2 V of EMF behind 100 ohm into 100 ohm
    assert fit.input_ip3(-4 / 3, 100.0) == pytest.approx(10 * np.log10(4 / 800 / 1e-3), abs=1e-9)
    with pytest.raises(BenchError):
        fit.input_ip3(0.5, 100.0)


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
