import numpy as np
import pytest

from lobandmixer import intercept, spectrum
from lobandmixer.waves import BenchError

START = 300e-9


def _time():
    # Uneven steps near 10 ps, as a transient writes them.
    steps = 10e-12 * (1 + 0.3 * np.sin(np.arange(50000) * 0.7))
    return np.concatenate([[0.0], np.cumsum(steps)])


def _two_tone(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.sin(2 * np.pi * 25e6 * time + 0.4))


def _levels_db(output, frequencies):
    amplitudes = spectrum.lines(time := output[0], output[1], START)
    return {frequency: float(spectrum.db(spectrum.line(amplitudes, frequency))) for frequency in frequencies}


@pytest.mark.parametrize("sign", [1, -1])
def test_cubic_gives_its_intercept(sign):
    gain, cubic = 2.0, sign * 0.5
    known = 20 * np.log10(np.sqrt(4 / 3 * gain / abs(cubic)))
    time = _time()
    results = []
    for amplitude in (0.05, 0.05 / np.sqrt(2)):
        wave = _two_tone(time, amplitude)
        lines = _levels_db((time, gain * wave + cubic * wave ** 3), (15e6, 20e6, 25e6, 30e6))
        level = 20 * np.log10(amplitude)
        results.append(intercept.worst([intercept.third_order(level, lines[20e6], lines[15e6]),
                                        intercept.third_order(level, lines[25e6], lines[30e6])]))
    assert results[0] == pytest.approx(known, abs=0.1)
    assert results[1] == pytest.approx(known, abs=0.1)


def test_quadratic_gives_its_intercept():
    gain, square = 2.0, 0.01
    known = 20 * np.log10(gain / square)
    time = _time()
    amplitude = 0.05
    wave = _two_tone(time, amplitude)
    lines = _levels_db((time, gain * wave + square * wave ** 2), (5e6, 20e6))
    assert intercept.second_order(20 * np.log10(amplitude), lines[20e6], lines[5e6]) == pytest.approx(known, abs=0.1)


def test_a_factor_of_two_shows():
    # Half the distance is the rule for third order: taking the whole distance would be 20 dB off here.
    assert intercept.third_order(-20, -10, -50) == pytest.approx(0)
    assert intercept.third_order(-20, -10, -50) != pytest.approx(-20 + 40)


def test_slopes():
    assert intercept.slope([-23, -20], [-53, -44]) == pytest.approx(3)
    with pytest.raises(BenchError):
        intercept.check_slope("IM3", 2.0, 3, 0.5)
    with pytest.raises(BenchError):
        intercept.slope([-20, -20], [-50, -40])


@pytest.mark.parametrize("values", [[3.0, -1.5], [-1.5, 3.0]])
def test_worst_of_unequal_values_in_either_order(values):
    assert intercept.worst(values) == -1.5
    assert intercept.worst(values, higher_is_better=False) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        intercept.worst([])
    with pytest.raises(BenchError):
        intercept.worst([1.0, float("nan")])


def test_compression_point():
    inputs = np.arange(-26, 0, 2.0)
    gains = 10 - 0.01 * 10 ** ((inputs + 26) / 10)
    found = intercept.compression_point(inputs, gains)
    exact = 10 * np.log10(100 * (1 - 0.01) * 1) - 26
    assert found == pytest.approx(exact, abs=0.3)


@pytest.mark.parametrize("gains", [[10, 9.9, 9.8], [8, 9, 10]])
def test_compression_never_reached_fails(gains):
    with pytest.raises(BenchError):
        intercept.compression_point([-20, -18, -16], gains)


def test_harmonics_of_a_known_cubic():
    from lobandmixer import post
    time = np.arange(0, 251e-9, 10e-12)
    amplitude, square, cubic = 0.1, 0.02, -0.3
    wave = amplitude * np.cos(2 * np.pi * 900e6 * time)
    output = wave + square * wave ** 2 + cubic * wave ** 3
    second, third = post.harmonics(time, output)
    fundamental = amplitude + 3 / 4 * cubic * amplitude ** 3
    assert second == pytest.approx(20 * np.log10(square * amplitude ** 2 / 2 / fundamental), abs=0.05)
    assert third == pytest.approx(20 * np.log10(abs(cubic) * amplitude ** 3 / 4 / fundamental), abs=0.05)
