import numpy as np
import pytest
from scipy.optimize import brentq

from lobandmixer import stability
from lobandmixer.waves import BenchError


def _two_pole(frequency, gain=1000.0, first=1e4, second=1e7):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("second", [3e6, 1e7, 3e7])
def test_two_pole_margin(second):
    frequency = np.logspace(3, 10, 400)
    unity = brentq(lambda f: abs(_two_pole(f, second=second)) - 1, 1e4, 1e10)
    known = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / second))
    margin, crossing = stability.phase_margin(frequency, _two_pole(frequency, second=second))
    assert margin == pytest.approx(known, abs=0.5)
    assert crossing == pytest.approx(unity, rel=0.02)


def test_inverted_loop_is_not_a_margin():
    # A sign slip turns 0 degrees at DC into 180, and the margin read would be 180 degrees off.
    frequency = np.logspace(3, 10, 400)
    right, _ = stability.phase_margin(frequency, _two_pole(frequency))
    assert 0 < right < 90


def test_loop_below_unity_fails():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(BenchError):
        stability.phase_margin(frequency, _two_pole(frequency, gain=0.5))


def test_loop_never_falling_fails():
    frequency = np.logspace(3, 5, 100)
    with pytest.raises(BenchError):
        stability.phase_margin(frequency, _two_pole(frequency, first=1e9, second=1e10))


def test_overshoot_of_a_damped_step():
    period = 1e-9
    time = np.arange(0, 400e-9, 10e-12)
    zeta, natural = 0.5, 2 * np.pi * 20e6
    after = np.clip(time - 250e-9, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    ripple = 0.01 * np.sin(2 * np.pi * time / period)
    known = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert stability.overshoot(time, 1e-3 * (response + ripple), 250e-9, period) == pytest.approx(known, abs=1.5)
