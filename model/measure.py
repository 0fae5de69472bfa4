import math

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    pass


def _series(values, name, shortest=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})")
    if array.ndim != 1 or array.size < shortest:
        raise MeasureError(f"{name}: {array.size} values, need at least {shortest}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: values that are not finite")
    return array


def integrated_jitter(frequency_hz, psd_s2_hz, low_hz, high_hz):
    """rms time jitter from a one-sided time-error spectrum (s^2/Hz), integrated
    from low_hz to high_hz with the spectrum interpolated on log axes."""
    frequency = _series(frequency_hz, "frequency", 2)
    psd = _series(psd_s2_hz, "spectrum", 2)
    if frequency.size != psd.size:
        raise MeasureError("frequency and spectrum differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise MeasureError("the spectrum must be positive")
    if frequency[0] > low_hz * 1.0001 or frequency[-1] < high_hz * 0.9999:
        raise MeasureError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not {low_hz:.3g} to {high_hz:.3g} Hz")
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return math.sqrt(np.trapezoid(values, grid))


def phase_noise_jitter(frequency_hz, l_dbc_hz, carrier_hz, low_hz, high_hz):
    """rms time jitter from single-sideband phase noise L(f) of a carrier."""
    l = _series(l_dbc_hz, "phase noise", 2)
    psd = 2 * 10 ** (l / 10) / (2 * math.pi * carrier_hz) ** 2
    return integrated_jitter(frequency_hz, psd, low_hz, high_hz)


def time_error_spectrum(samples_s, sample_hz, segment=None):
    """One-sided spectrum (s^2/Hz) of a time-error record sampled at sample_hz, by Welch's method."""
    samples = _series(samples_s, "time error", 64)
    segment = segment or min(samples.size, 1 << int(math.log2(samples.size)))
    frequency, psd = signal.welch(samples - samples.mean(), fs=sample_hz, window="hann", nperseg=segment,
                                  detrend="linear", scaling="density")
    return frequency[1:], psd[1:]


def tone_ratio(reference, output, cycles_per_period):
    """Complex ratio of output to reference at one tone, over a whole number of its periods."""
    reference = _series(reference, "reference")
    output = _series(output, "output")
    if reference.size != output.size:
        raise MeasureError("reference and output differ in length")
    periods = math.floor(reference.size / cycles_per_period)
    if periods < 1:
        raise MeasureError("the record holds less than one period of the tone")
    length = int(round(periods * cycles_per_period))
    index = np.arange(length)
    carrier = np.exp(-2j * math.pi * index / cycles_per_period)
    incoming = np.sum(reference[:length] * carrier)
    if abs(incoming) < 1e-12 * length:
        raise MeasureError("the reference holds no tone at that frequency")
    return np.sum((output[:length] - output[:length].mean()) * carrier) / incoming


def bandwidth_and_peaking(frequency_hz, magnitude):
    """-3 dB frequency and the peaking in dB of a closed-loop magnitude sweep.

    The -3 dB point is the first crossing of 1/sqrt(2), interpolated on log
    axes; a sweep that never falls below it, or starts below it, fails.
    """
    frequency = _series(frequency_hz, "frequency", 3)
    magnitude = _series(magnitude, "magnitude", 3)
    if frequency.size != magnitude.size:
        raise MeasureError("frequency and magnitude differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitudes must be positive")
    floor = 1 / math.sqrt(2)
    if magnitude[0] < floor:
        raise MeasureError("the sweep starts above the bandwidth")
    below = np.nonzero(magnitude < floor)[0]
    if below.size == 0:
        raise MeasureError("the sweep never falls 3 dB")
    i = below[0]
    fraction = (math.log(floor) - math.log(magnitude[i - 1])) / (math.log(magnitude[i]) - math.log(magnitude[i - 1]))
    bandwidth = math.exp(math.log(frequency[i - 1]) + fraction * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    peaking = max(0.0, 20 * math.log10(magnitude.max()))
    return bandwidth, peaking


def settling_cycle(trajectory, tolerance):
    """First cycle from which |trajectory| stays within tolerance to the end; fails if it never does."""
    values = _series(trajectory, "trajectory")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.nonzero(np.abs(values) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        raise MeasureError("the trajectory ends outside the tolerance")
    return int(outside[-1] + 1)


def peak_to_peak(trajectory, window):
    """Largest peak-to-peak of trajectory over every run of window samples."""
    values = _series(trajectory, "trajectory")
    if window < 2 or values.size < window:
        raise MeasureError(f"{values.size} samples for a window of {window}")
    runs = np.lib.stride_tricks.sliding_window_view(values, window)
    return float(np.max(runs.max(axis=1) - runs.min(axis=1)))


def step_error_pct(model, measured, settle):
    """Largest gap between the model's and the measured phase-step response over the
    first settle cycles, as a share of the measured start error."""
    model = _series(model, "model")
    measured = _series(measured, "measured")
    if settle < 2 or model.size < settle or measured.size < settle:
        raise MeasureError(f"{model.size} and {measured.size} cycles for a settling of {settle}")
    if abs(measured[0]) < 1e-3:
        raise MeasureError("the measured run starts with no error")
    return float(100 * np.max(np.abs(model[:settle] - measured[:settle])) / abs(measured[0]))


def corrects_sign(trajectory, step_ps, cycles=10):
    """1 if the phase moves toward the lock point by at least half a step over the first cycles."""
    values = _series(trajectory, "trajectory", cycles + 1)
    start = values[0]
    if abs(start) < step_ps:
        raise MeasureError("the run starts within one step, so it shows no correction")
    moved = values[cycles] - start
    return int(moved * start < 0 and abs(values[cycles]) < abs(start) - step_ps / 2)


def worst(figures, key, larger_is_worse=True):
    """Worst value of key over corners and the corner that gave it; a corner without it fails."""
    if not figures:
        raise MeasureError("no corners")
    values = {}
    for corner, table in figures.items():
        if key not in table or table[key] is None or not math.isfinite(table[key]):
            raise MeasureError(f"corner {corner} has no {key}")
        values[corner] = table[key]
    pick = max if larger_is_worse else min
    corner = pick(values, key=values.get)
    return values[corner], corner
