"""Small-signal and describing-function conductance of a two-terminal current-voltage curve."""

import numpy as np

from .response import MeasurementError


def odd_part(voltage, current):
    """The curve's odd part on its non-negative voltages; a symmetric sweep about zero is required."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise MeasurementError("voltage and current differ in shape")
    if voltage.size < 21:
        raise MeasurementError("too few points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("the curve holds a non-finite value")
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("voltage must rise")
    if not np.allclose(voltage, -voltage[::-1], rtol=0, atol=1e-9 * np.ptp(voltage)):
        raise MeasurementError("the sweep is not symmetric about zero")
    middle = voltage.size // 2
    half = voltage[middle:]
    return half, (current[middle:] - current[::-1][middle:]) / 2


def small_signal(voltage, current, span=0.01):
    """Slope of the odd part within span of zero."""
    half, odd = odd_part(voltage, current)
    near = half <= span
    if np.count_nonzero(near) < 3:
        raise MeasurementError(f"fewer than 3 points within {span:g} V of zero")
    return float(np.polyfit(half[near], odd[near], 1)[0])


def describing(half, odd, amplitude, points=256):
    """Fundamental current over amplitude for a sine of the given peak."""
    angle = (np.arange(points) + 0.5) * (np.pi / 2) / points
    current = np.interp(amplitude * np.sin(angle), half, odd)
    return float(4 / (np.pi * amplitude) * np.mean(current * np.sin(angle)) * (np.pi / 2))


def limit_amplitude(voltage, current):
    """Peak of a sine at which the describing-function conductance rises through zero."""
    half, odd = odd_part(voltage, current)
    amplitudes = half[1:]
    conductance = np.array([describing(half, odd, each) for each in amplitudes])
    if conductance[0] >= 0:
        raise MeasurementError("the conductance is not negative at small amplitude")
    rising = np.nonzero((conductance[:-1] < 0) & (conductance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasurementError("the conductance stays negative over the sweep")
    k = rising[0]
    fraction = -conductance[k] / (conductance[k + 1] - conductance[k])
    return float(amplitudes[k] + fraction * (amplitudes[k + 1] - amplitudes[k]))


def odd_polynomial(voltage, current, span):
    """Linear and cubic coefficients of the curve's odd part within span of zero.

    A fifth-order term is fitted too and dropped, so the cubic is the curve's own and not a chord.
    """
    half, odd = odd_part(voltage, current)
    near = half <= span * (1 + 1e-9)
    if np.count_nonzero(near) < 8 or half[near][-1] < span * 0.99:
        raise MeasurementError(f"the sweep does not reach {span:g} V with 8 points")
    x = half[near]
    basis = np.column_stack([x, x**3, x**5])
    coefficients, *_ = np.linalg.lstsq(basis, odd[near], rcond=None)
    return float(coefficients[0]), float(coefficients[1])
