"""Figures that the benches compute from simulated points."""

import math


class MeasureError(ValueError):
    """Input that no figure can honestly be taken from."""


def _finite(name, numbers):
    numbers = [float(number) for number in numbers]
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{name} holds a value that is not finite")
    return numbers


def derivative_deviation_pct(x, y):
    """Largest |local slope - end-to-end slope| / |end-to-end slope|, in percent."""
    x, y = _finite("x", x), _finite("y", y)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a derivative needs at least three points of x and y")
    steps = [b - a for a, b in zip(x, x[1:])]
    if not all(step > 0 for step in steps) and not all(step < 0 for step in steps):
        raise MeasureError("x must be strictly monotonic")
    mean = (y[-1] - y[0]) / (x[-1] - x[0])
    if mean == 0:
        raise MeasureError("the end-to-end slope is zero, so no relative deviation exists")
    local = [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]
    return max(abs(slope - mean) for slope in local) / abs(mean) * 100


def function_error_pct(outputs, inputs, weights, full_scale):
    """Largest |IOUT - sum of W_i x_i| over the vectors, in percent of full scale."""
    outputs = _finite("outputs", outputs)
    if len(outputs) != len(inputs) or not outputs:
        raise MeasureError("one output is needed for each input vector")
    weights = _finite("weights", weights)
    worst = 0.0
    for output, vector in zip(outputs, inputs):
        vector = _finite("vector", vector)
        if len(vector) != len(weights):
            raise MeasureError("each vector needs one entry per weight")
        expected = sum(w * x for w, x in zip(weights, vector))
        worst = max(worst, abs(output - expected))
    return worst / full_scale * 100


def settle_time(times, values, tolerance, start=0.0):
    """Time from start until values stay within tolerance (relative) of their last value."""
    times, values = _finite("times", times), _finite("values", values)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("settling needs matching times and values")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    band = abs(final) * tolerance
    last_outside = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_outside = time
    if last_outside is None:
        return 0.0
    later = [time for time in times if time > last_outside]
    if not later:
        raise MeasureError("the signal never settled inside the record")
    return later[0] - start


def dynamic_range_db(signal_rms, noise_rms):
    """Ratio of a signal to integrated noise, in decibels."""
    signal_rms, noise_rms = _finite("signal", [signal_rms])[0], _finite("noise", [noise_rms])[0]
    if signal_rms <= 0 or noise_rms <= 0:
        raise MeasureError("signal and noise must both be positive")
    return 20 * math.log10(signal_rms / noise_rms)


def integrate(frequencies, density):
    """Trapezoidal integral of a spectral density over frequency."""
    frequencies, density = _finite("frequencies", frequencies), _finite("density", density)
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("an integral needs matching frequencies and densities")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    return sum((f2 - f1) * (d1 + d2) / 2 for f1, f2, d1, d2 in zip(frequencies, frequencies[1:], density, density[1:]))


def worst(values, key=abs):
    """The entry of largest magnitude, and its index."""
    values = _finite("values", values)
    if not values:
        raise MeasureError("there is no value to pick a worst from")
    index = max(range(len(values)), key=lambda i: key(values[i]))
    return values[index], index


def bandwidth_3db(frequencies, magnitudes):
    """First frequency where the magnitude falls 3 dB below its low-frequency value, interpolated in log frequency."""
    frequencies, magnitudes = _finite("frequencies", frequencies), _finite("magnitudes", magnitudes)
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("a bandwidth needs matching frequencies and magnitudes")
    reference = magnitudes[0]
    if reference <= 0:
        raise MeasureError("the low-frequency magnitude must be positive")
    level = reference / math.sqrt(2)
    for i in range(1, len(frequencies)):
        if magnitudes[i] < level:
            f1, f2, m1, m2 = frequencies[i - 1], frequencies[i], magnitudes[i - 1], magnitudes[i]
            share = (m1 - level) / (m1 - m2)
            return 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))
    raise MeasureError("the magnitude never fell 3 dB inside the sweep")


def sample_at(times, values, instants, tolerance):
    """Values of a recorded waveform at chosen instants, each from the nearest stored point.

    A staircase is sampled at the end of each flat level, so the nearest point must lie within
    tolerance of the instant; a record that has no point there cannot give that level.
    """
    times, values = _finite("times", times), _finite("values", values)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("sampling needs matching times and values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must not decrease")
    samples = []
    for instant in instants:
        nearest = min(range(len(times)), key=lambda k: abs(times[k] - instant))
        if abs(times[nearest] - instant) > tolerance:
            raise MeasureError(f"no recorded point within {tolerance:g} s of {instant:g} s")
        samples.append(values[nearest])
    return samples
