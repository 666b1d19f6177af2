import numpy as np

from .waves import BenchError, uniform

WINDOW = 200e-9
GRID = 1 / WINDOW
POINTS = 4000


def phasors(time, values, start, length=WINDOW, points=POINTS, reference=None):
    """Complex peak amplitude of every line on the window's grid, from a rectangular window: a*cos(w*t + p)
    reads a*exp(j*p).

    reference, a (time, values) pair from the same bench with no RF, is taken off first: its DC, LO feedthrough
    and the tail of the coupling networks' start-up then drop out of the bins."""
    samples = uniform(time, values, start, length, points)
    if reference is not None:
        samples = samples - uniform(*reference, start, length, points)
    lines = np.fft.rfft(samples) * 2 / points
    lines[0] /= 2
    return lines


def lines(time, values, start, length=WINDOW, points=POINTS, reference=None):
    """Peak amplitude of every line on the window's grid."""
    return np.abs(phasors(time, values, start, length, points, reference))


def index(frequency, length=WINDOW):
    """The bin of a frequency, which must lie on the window's grid."""
    where = frequency * length
    if abs(where - round(where)) > 1e-6:
        raise BenchError(f"{frequency / 1e6:.6f} MHz is off the {1e-6 / length:g} MHz grid of the window")
    return int(round(where))


def line(amplitudes, frequency, length=WINDOW):
    return amplitudes[index(frequency, length)]


def db(value):
    return 20 * np.log10(np.maximum(value, 1e-30))


def purity(amplitudes, wanted, low=5e6, high=400e6, length=WINDOW):
    """How far the wanted line stands above the largest other line from low to high, in dB."""
    bins = range(index(low, length), index(high, length) + 1)
    others = [amplitudes[one] for one in bins if one != index(wanted, length)]
    return float(db(line(amplitudes, wanted, length)) - db(max(others)))


def check_clock(measured, wanted, tolerance=2e-6):
    """Fail a clock whose frequency would put the products off the grid (a typed period of 1.1364 ns is 32 ppm off)."""
    if abs(measured / wanted - 1) > tolerance:
        raise BenchError(f"the LO runs at {measured / 1e6:.5f} MHz, not {wanted / 1e6:.5f} MHz: write its period as {{1/{wanted / 1e6:g}e6}}")
