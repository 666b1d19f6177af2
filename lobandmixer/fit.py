import numpy as np

from .spectrum import index, phasors
from .waves import BenchError, uniform

TONES = (900e6, 905e6)
SLOPE_TOLERANCE = 0.5
FILTER_OHMS = 2000.0
FILTER_FARADS = 0.5e-12


def tone_lines(time, pins, output, start, length, points=6000):
    """The pin tones and the output's fundamentals, IM3 and IM2 lines of a two-tone at 900 and 905 MHz."""
    first, second = TONES
    spacing = second - first
    inputs, outputs = phasors(time, pins, start, length, points), phasors(time, output, start, length, points)
    take = lambda lines, frequency: complex(lines[index(frequency, length)])
    return {
        "pin_first": take(inputs, first), "pin_second": take(inputs, second),
        "first": take(outputs, first), "second": take(outputs, second),
        "im3_low": take(outputs, first - spacing), "im3_high": take(outputs, second + spacing),
        "im2": take(outputs, spacing),
    }


def cubic(high, low):
    """(a1, a2, a3, phase) of y = a1*(v + a2*v^2 + a3*v^3) from the tone lines of two levels.

    Each IM3 line over its neighbouring fundamental is k*A1*conj(A2) / (1 + k*(|A1|^2 + 2*|A2|^2)) with
    k = 3*a3/4, which is solved for k; a3 takes k's real part, and the phase says how far the product stands off
    the memoryless line. The 5 MHz product is read through the 900 MHz transfer."""
    for name, lines in (("high", high), ("low", low)):
        missing = {"pin_first", "pin_second", "first", "second", "im3_low", "im3_high", "im2"} - set(lines)
        if missing:
            raise BenchError(f"the {name} level lacks {', '.join(sorted(missing))}")
    levels = [20 * np.log10(abs(lines["pin_first"])) for lines in (low, high)]
    products = [20 * np.log10(max(abs(lines["im3_low"]), 1e-30)) for lines in (low, high)]
    if abs(levels[1] - levels[0]) < 1:
        raise BenchError("the two levels are less than 1 dB apart")
    measured = (products[1] - products[0]) / (levels[1] - levels[0])
    if not abs(measured - 3) <= SLOPE_TOLERANCE:
        raise BenchError(f"the IM3 line rises {measured:.2f} dB/dB, not 3: it is no cubic product")
    one, two = high["pin_first"], high["pin_second"]
    ks = []
    for product, fundamental, near, far in ((high["im3_low"], high["first"], one, two),
                                            (high["im3_high"], high["second"], two, one)):
        ratio = product / fundamental
        spread = abs(near) ** 2 + 2 * abs(far) ** 2
        ks.append(ratio / (near * np.conj(far) - ratio * spread))
    k = np.mean(ks)
    a3 = 4 / 3 * float(np.real(k))
    gain = high["first"] / (one * (1 + k * (abs(one) ** 2 + 2 * abs(two) ** 2)))
    a2 = float(np.real(high["im2"] / (gain * two * np.conj(one))))
    return float(abs(gain)), a2, a3, float(np.degrees(np.angle(k * np.sign(np.real(k)))))


def input_ip3(a3, r_in, source_ohms=100.0):
    """Available power per tone at which the cubic's IM3 meets the fundamental, from a source of source_ohms."""
    if a3 >= 0:
        raise BenchError(f"a3 = {a3:.4g} /V^2 does not compress, so it has no intercept")
    pins = np.sqrt(4 / (3 * -a3))
    emf = pins * (r_in + source_ohms) / r_in
    return float(10 * np.log10(emf ** 2 / (8 * source_ohms) / 1e-3))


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


def model_switching(slope, threshold, vdd, period, edge):
    """Fundamental of the model's tanh((lo - threshold)/slope) with the bench's LO pulse (0 to vdd, edge long)."""
    time = np.linspace(0, period, 20000, endpoint=False)
    high = 0.5 * period - edge
    lo = np.interp(time, [0, edge, edge + high, 2 * edge + high, period], [0, vdd, vdd, 0, 0])
    switched = np.tanh((lo - threshold) / slope)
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
