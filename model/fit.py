"""Model parameters from block simulation results"""

import numpy as np

from .ldo import TAPS, ModelError, polynomial, scaled

RANGE = (-40.0, 85.0)


def finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: empty or not finite")


def fit_polynomial(name, temperature, value, degree):
    """Coefficients in (T - 27 C) / 100 C, lowest order first, and the largest residual."""
    temperature = np.asarray(temperature, dtype=float)
    value = np.asarray(value, dtype=float)
    finite(name, temperature, value)
    if temperature.shape != value.shape:
        raise ModelError(f"{name}: {temperature.size} temperatures against {value.size} values")
    if temperature.size < degree + 2:
        raise ModelError(f"{name}: {temperature.size} points are too few for degree {degree}")
    if temperature.min() > RANGE[0] + 0.1 or temperature.max() < RANGE[1] - 0.1:
        raise ModelError(f"{name}: the sweep does not reach -40 and 85 C")
    coefficients = np.polynomial.polynomial.polyfit(scaled(temperature), value, degree)
    residual = np.max(np.abs(polynomial(coefficients, temperature) - value))
    return coefficients.tolist(), float(residual)


def loop_error(fb, vref):
    """Regulation error of the loop, FB over the VREF that the amplifier sees, less one."""
    fb = np.asarray(fb, dtype=float)
    vref = np.asarray(vref, dtype=float)
    finite("loop", fb, vref)
    if np.any(vref <= 0):
        raise ModelError("loop: the amplifier sees no reference")
    return fb / vref - 1


def ratio_column(name, tap_index, fb, vout):
    """FB over VOUT at every tap of one temperature."""
    tap_index = np.asarray(tap_index, dtype=float)
    fb = np.asarray(fb, dtype=float)
    vout = np.asarray(vout, dtype=float)
    finite(name, tap_index, fb, vout)
    if tap_index.size != TAPS or not np.allclose(tap_index, np.arange(TAPS), atol=1e-6):
        raise ModelError(f"{name}: expected taps 0 to {TAPS - 1}, got {tap_index.size} rows")
    if np.any(vout <= 0):
        raise ModelError(f"{name}: VOUT is not driven")
    ratio = fb / vout
    if np.any(np.diff(ratio) <= 0):
        raise ModelError(f"{name}: the ratio does not rise with every tap")
    return ratio


def sample_statistics(name, values, count):
    """Mean and sample sigma of exactly count mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.size != count:
        raise ModelError(f"{name}: {values.size} samples, expected {count}")
    finite(name, values)
    return float(np.mean(values)), float(np.std(values, ddof=1))
