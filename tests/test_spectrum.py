import re
from pathlib import Path

import numpy as np
import pytest

from lobandmixer import spectrum, waves
from lobandmixer.waves import BenchError

ROOT = Path(__file__).resolve().parents[1]
START = 300e-9


def _deck_lo_period():
    """The LO period as the benches write it, evaluated."""
    text = (ROOT / "benches/sources.spice").read_text()
    period = re.search(r"(?m)^vlo .*pulse\(.*\{(1/880e6)\}\)", text)[1]
    numerator, denominator = period.split("/")
    return float(numerator) / float(denominator)


def _mixed(period, time):
    """Two tones at 900 and 905 MHz times a square LO, as an ideal double-balanced mixer would give."""
    rf = np.cos(2 * np.pi * 900e6 * time) + np.cos(2 * np.pi * 905e6 * time)
    lo = np.sign(np.cos(2 * np.pi * time / period))
    return rf * lo


def _im_level(period):
    time = np.arange(0, 501e-9, 2e-12)
    amplitudes = spectrum.lines(time, _mixed(period, time), START, points=100000)
    wanted = spectrum.line(amplitudes, 20e6)
    return max(spectrum.db(spectrum.line(amplitudes, frequency) / wanted) for frequency in (5e6, 15e6, 30e6))


def test_the_deck_period_keeps_products_on_the_grid():
    period = _deck_lo_period()
    assert _im_level(period) < -120
    time = np.arange(0, 501e-9, 5e-12)
    spectrum.check_clock(waves.frequency(time, np.tanh(10 * np.cos(2 * np.pi * time / period)), START, 200e-9), 880e6)


def test_a_typed_period_fails():
    assert _im_level(1.1364e-9) > -60
    time = np.arange(0, 501e-9, 5e-12)
    with pytest.raises(BenchError):
        spectrum.check_clock(waves.frequency(time, np.sin(2 * np.pi * time / 1.1364e-9), START, 200e-9), 880e6)


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_small_line_beside_dc_and_tail(phase):
    time = np.arange(0, 501e-9, 10e-12)
    tail = 30e-6 * np.exp(-(time - START) / 30e-9)
    quiet = 2e-3 + tail
    wave = quiet + 49e-6 * np.cos(2 * np.pi * 5e6 * time + phase)
    amplitudes = spectrum.lines(time, wave, START, reference=(time, quiet))
    assert spectrum.db(spectrum.line(amplitudes, 5e6) / 49e-6) == pytest.approx(0, abs=1)


def test_purity_counts_every_other_line():
    time = np.arange(0, 501e-9, 10e-12)
    wave = np.cos(2 * np.pi * 20e6 * time) + 0.01 * np.cos(2 * np.pi * 395e6 * time)
    assert spectrum.purity(spectrum.lines(time, wave, START), 20e6) == pytest.approx(40, abs=0.1)


def test_off_grid_frequency_fails():
    with pytest.raises(BenchError):
        spectrum.index(22e6 + 1e3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 400e-9, 1000)
    with pytest.raises(BenchError):
        spectrum.lines(time, np.zeros_like(time), START)
