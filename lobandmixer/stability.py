import numpy as np

from .waves import BenchError


def phase_margin(frequency, loop):
    """(degrees, Hz) at the first fall of |loop| through 1, with the phase unwrapped from the lowest frequency."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise BenchError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it never crosses unity from above")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise BenchError("the loop gain stays above unity over the whole sweep")
    after = below[0]
    before = after - 1
    share = np.log(magnitude[before]) / (np.log(magnitude[before]) - np.log(magnitude[after]))
    crossing = np.exp(np.log(frequency[before]) + share * (np.log(frequency[after]) - np.log(frequency[before])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    at_crossing = phase[before] + share * (phase[after] - phase[before])
    return float(180 + at_crossing), float(crossing)


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no samples from {start:.3g} to {stop:.3g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def overshoot(time, values, step, period):
    """Overshoot of a step response in percent, from averages over whole periods (the LO's ripple drops out)."""
    ends = np.arange(step - 5 * period, time[-1] + 1e-15, period)
    averages = np.array([mean(time, values, start, start + period) for start in ends[:-1]])
    before, after = averages[:5].mean(), averages[5:]
    final = after[-5:].mean()
    change = final - before
    if abs(change) < 1e-6:
        raise BenchError(f"the step moved the common mode only {change * 1e3:.4f} mV")
    return float(max(0.0, (after - final).max() / change * 100 if change > 0 else (final - after).max() / -change * 100))
