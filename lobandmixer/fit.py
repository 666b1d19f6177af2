import numpy as np

from . import intercept
from .spectrum import index, phasors
from .waves import BenchError, uniform

TONES = (900e6, 905e6)
SLOPE_TOLERANCE = 0.5
FILTER_OHMS = 2000.0
FILTER_FARADS = 0.5e-12


def tone_lines(time, pins, output, start, length, points=6000, shift=0.0):
    """The pin tones and the output's fundamentals, IM3 and IM2 lines of a two-tone at 900 and 905 MHz; shift
    reads the fundamentals and IM3 that far lower (the LO, for the IF of a running mixer)."""
    first, second = TONES
    spacing = second - first
    inputs, outputs = phasors(time, pins, start, length, points), phasors(time, output, start, length, points)
    take = lambda lines, frequency: complex(lines[index(frequency, length)])
    return {
        "pin_first": take(inputs, first), "pin_second": take(inputs, second),
        "first": take(outputs, first - shift), "second": take(outputs, second - shift),
        "im3_low": take(outputs, first - spacing - shift), "im3_high": take(outputs, second + spacing - shift),
        "im2": take(outputs, spacing),
    }


def _check_lines(high, low):
    for name, lines in (("high", high), ("low", low)):
        missing = {"pin_first", "pin_second", "first", "second", "im3_low", "im3_high", "im2"} - set(lines)
        if missing:
            raise BenchError(f"the {name} level lacks {', '.join(sorted(missing))}")


def held_cubic(v, a2, a3):
    """The model's input polynomial, held at the cubic's peak beyond it."""
    if a3 < 0:
        peak = np.sqrt(-1 / (3 * a3))
        v = np.clip(v, -peak, peak)
    return v + a2 * v ** 2 + a3 * v ** 3


def switched_lines(pin_first, pin_second, a2, a3, slope, threshold, vdd, period, edge, length=200e-9, points=40000):
    """Tone lines of the model's IF current (its held cubic times its tanh of the benches' LO pulse) with these
    pin tones, read at the IF."""
    time = np.arange(points + 1) * length / points
    first, second = TONES
    pins = np.real(pin_first * np.exp(2j * np.pi * first * time) + pin_second * np.exp(2j * np.pi * second * time))
    switched = np.tanh((lo_pulse(time, vdd, period, edge) - threshold) / slope)
    return tone_lines(time, pins, held_cubic(pins, a2, a3) * switched, 0.0, length, points, shift=1 / period)


SIDES = {"im3_low": ("first", "pin_first", "pin_second"), "im3_high": ("second", "pin_second", "pin_first")}


def _im3_slopes(high, low):
    """Check that each IM3 line at the IF rises 3 dB per dB of the pin tones, as the twotone bench does."""
    for side, (_, near, _) in SIDES.items():
        rise = 20 * np.log10(abs(high[near]) / abs(low[near]))
        if abs(rise) < 1:
            raise BenchError("the two levels are less than 1 dB apart")
        measured = 20 * np.log10(max(abs(high[side]), 1e-30) / max(abs(low[side]), 1e-30)) / rise
        if not abs(measured - 3) <= SLOPE_TOLERANCE:
            raise BenchError(f"the {side} line rises {measured:.2f} dB/dB, not 3: it is no cubic product")


def running_cubic(high, low, a2, slope, threshold, vdd, period, edge):
    """(a3, side, phase in degrees, spread in dB) at which the model gives the transistors' IM3 with the LO running.

    The transistors' lines are those of tone_lines read at the IF. a3 is set so that the model, with the high
    level's pin tones, its own held cubic and its tanh switching of the benches' LO, has the same IM3 against its
    fundamental as the transistors' larger side. phase says how far that product stands off a compressing
    cubic, and spread how far the two sides differ, which a memoryless cubic can't follow."""
    _check_lines(high, low)
    _im3_slopes(high, low)
    ratios = {side: high[side] / high[fundamental] for side, (fundamental, _, _) in SIDES.items()}
    side = max(ratios, key=lambda name: abs(ratios[name]))
    _, near, far = SIDES[side]
    if abs(high[near]) == 0 or abs(high[far]) == 0:
        raise BenchError("a pin tone is missing")
    k = ratios[side] / (high[near] * np.conj(high[far]))
    if np.real(k) >= 0:
        raise BenchError(f"the IM3 product expands the fundamental ({np.degrees(np.angle(k)):.0f} deg), "
                         "which the model's cubic (a3 <= 0) can't give")
    wanted = abs(ratios[side])
    a3 = -4 / 3 * abs(k)
    for _ in range(30):
        lines = switched_lines(high["pin_first"], high["pin_second"], a2, a3, slope, threshold, vdd, period, edge)
        step = wanted / abs(lines[side] / lines[SIDES[side][0]])
        a3 *= step
        if abs(step - 1) < 1e-6:
            break
    else:
        raise BenchError(f"the model's IM3 does not reach the transistors' ({step:.4g} off)")
    spread = 20 * np.log10(abs(ratios["im3_low"]) / abs(ratios["im3_high"]))
    return float(a3), side, float(np.degrees(np.angle(-k))), float(abs(spread))


def running_iip3(high, low, high_dbm, low_dbm):
    """Input IP3 in dBm available per tone from the IF lines of two levels, the worse side, with the slopes
    checked as the twotone bench checks them."""
    _check_lines(high, low)
    db = lambda value: float(20 * np.log10(max(abs(value), 1e-30)))
    inputs = [low_dbm, high_dbm]
    for name, wanted, tolerance in (("first", 1, 0.2), ("second", 1, 0.2), ("im3_low", 3, 0.5), ("im3_high", 3, 0.5)):
        intercept.check_slope(f"the {name} line", intercept.slope(inputs, [db(low[name]), db(high[name])]), wanted, tolerance)
    return intercept.worst([intercept.third_order(high_dbm, db(high[fundamental]), db(high[side]))
                            for side, (fundamental, _, _) in SIDES.items()])


def switching_table(states, gains):
    """(drive states, switched share) with the share of each state's gain taken against state 1, odd about 0."""
    states = np.asarray(states, float)
    gains = np.asarray(gains, complex)
    order = np.argsort(states)
    states, gains = states[order], gains[order]
    if states[0] != 0 or not np.any(np.isclose(states, 1)) or len(states) < 4:
        raise BenchError(f"the switching states {list(states)} do not run from 0 through 1")
    on = gains[np.isclose(states, 1)][0]
    if abs(on) == 0:
        raise BenchError("the gain with the pair on is zero")
    share = np.real(gains / on)
    return np.concatenate([-states[:0:-1], states]), np.concatenate([-share[:0:-1], share])


def fundamental(time, values, period, cycles):
    """Magnitude of the fundamental of a periodic wave over its last whole cycles."""
    start = time[-1] - cycles * period
    if start < time[0]:
        raise BenchError(f"the run is shorter than {cycles} LO periods")
    points = 400 * cycles
    samples = uniform(time, values, start, cycles * period, points)
    return float(abs(np.fft.rfft(samples)[cycles]) * 2 / points)


def transistor_switching(time, drive, swing, table, period, cycles=20):
    """(share with the pair fully driven, fundamental of the share over it) of the quad over the gate drive of a
    running LO; a square drive gives (1, 4/pi)."""
    states, share = table
    state = np.clip(drive / (2 * swing), states[0], states[-1])
    switched = np.interp(state, states, share)
    start = time[-1] - cycles * period
    held = float(np.max(np.abs(switched[time >= start])))
    if held <= 0:
        raise BenchError("the running drive never switches the quad")
    return held, fundamental(time, switched, period, cycles) / held


def impedance(time, voltage, current, start, length, frequency, points=5000):
    """Voltage over current at one frequency on the window's grid."""
    where = index(frequency, length)
    through = phasors(time, current, start, length, points)[where]
    if abs(through) == 0:
        raise BenchError(f"no current at {frequency / 1e6:g} MHz")
    return complex(phasors(time, voltage, start, length, points)[where] / through)


def lo_pulse(time, vdd, period, edge):
    """The benches' LO: 0 to vdd with edges edge long, high for half a period between the edges' midpoints."""
    high = 0.5 * period - edge
    return np.interp(np.mod(time, period), [0, edge, edge + high, 2 * edge + high, period], [0, vdd, vdd, 0, 0])


def model_switching(slope, threshold, vdd, period, edge):
    """Fundamental of the model's tanh((lo - threshold)/slope) with the bench's LO pulse (0 to vdd, edge long)."""
    time = np.linspace(0, period, 20000, endpoint=False)
    switched = np.tanh((lo_pulse(time, vdd, period, edge) - threshold) / slope)
    return float(abs(np.fft.rfft(switched)[1]) * 2 / len(time))


def lo_slope(wanted, threshold, vdd, period, edge, smallest=1e-3):
    """The tanh slope (V) at which the model's switching fundamental matches the transistors'."""
    sharpest = model_switching(smallest, threshold, vdd, period, edge)
    if not 0 < wanted <= sharpest * (1 + 1e-6):
        raise BenchError(f"a switching fundamental of {wanted:.4f} is beyond the model's reach ({sharpest:.4f} at most)")
    low, high = smallest, 10 * vdd
    for _ in range(60):
        middle = np.sqrt(low * high)
        if model_switching(middle, threshold, vdd, period, edge) > wanted:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def output(if_impedance, frequency):
    """(r_out per side, c_out per side) of the IP's IF output, with the bench's 2 kohm and 0.5 pF taken off the
    differential impedance that the bench measured."""
    admittance = 1 / if_impedance - (1 / FILTER_OHMS + 2j * np.pi * frequency * FILTER_FARADS)
    if admittance.real <= 0 or admittance.imag < 0:
        raise BenchError(f"the IF output admittance {admittance:.4g} S is no resistance with a capacitance")
    return float(1 / (2 * admittance.real)), float(2 * admittance.imag / (2 * np.pi * frequency))


def termination(admittance, frequency):
    """(r_in, c_in) of the differential RF input from its admittance at frequency."""
    if admittance.real <= 0:
        raise BenchError(f"the RF input admittance {admittance:.4g} S has no resistance")
    return float(1 / admittance.real), float(max(admittance.imag, 0.0) / (2 * np.pi * frequency))
