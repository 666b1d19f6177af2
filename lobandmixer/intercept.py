import numpy as np

from .waves import BenchError


def third_order(input_dbm, fundamental_dbm, product_dbm):
    """Input IP3 from one level: the input plus half the distance from the fundamental down to the IM3 product."""
    return input_dbm + (fundamental_dbm - product_dbm) / 2


def third_order_from_harmonic(input_dbm, harmonic_db):
    """Input IP3 of a memoryless cubic from its third harmonic at one tone: two tones of that level each give an
    IM3 product three times the harmonic (9.54 dB above it)."""
    return input_dbm - (harmonic_db + 20 * np.log10(3)) / 2


def second_order(input_dbm, fundamental_dbm, product_dbm):
    return input_dbm + (fundamental_dbm - product_dbm)


def slope(inputs_dbm, outputs_dbm):
    """dB out per dB in between two levels."""
    (low, high), (out_low, out_high) = inputs_dbm, outputs_dbm
    if high == low:
        raise BenchError("two equal input levels give no slope")
    return (out_high - out_low) / (high - low)


def check_slope(name, measured, wanted, tolerance):
    if not abs(measured - wanted) <= tolerance:
        raise BenchError(f"{name} rises {measured:.2f} dB/dB, not {wanted} +- {tolerance}: the product is not what it is taken for")


def worst(values, higher_is_better=True):
    """The worst of several figures."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError(f"no worst among {values}")
    return min(values) if higher_is_better else max(values)


def compression_point(inputs_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its small-signal value (the first level's)."""
    inputs, gains = np.asarray(inputs_dbm, float), np.asarray(gains_db, float)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise BenchError("compression needs three or more rising input levels")
    target = gains[0] - drop_db
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise BenchError(f"the gain fell only {gains[0] - gains.min():.2f} dB up to {inputs[-1]:.1f} dBm")
    upper = below[0]
    if upper == 0:
        raise BenchError("the gain is already compressed at the lowest level")
    lower = upper - 1
    share = (gains[lower] - target) / (gains[lower] - gains[upper])
    return float(inputs[lower] + share * (inputs[upper] - inputs[lower]))
