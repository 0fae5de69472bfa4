import numpy as np

from model import loop, measure
from model.corners import REFERENCE_HZ, WAKE_SPREAD_PS
from model.loop import Case

REFERENCE_NS = 1e9 / REFERENCE_HZ
SWEEP_HZ = np.array([0.2, 0.5, 1.0, 1.3, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0, 3.5, 4.0, 5.0, 7.0, 10.0, 15.0]) * 1e6
AMPLITUDES_PS = (1.0, 2.0)
SETTLE_CYCLES = 600
RECORD_CYCLES = 4096
TEMPERATURE_DRIFT_C = 40.0
WAKE_POINTS = 5


def transfer(corner, design, amplitude_ps, frequencies=None, record=None, dither_ratio=1.0):
    """|H| of the quantised loop in lock against a sinusoidal reference phase, each tone on a bin of the record."""
    frequencies = SWEEP_HZ if frequencies is None else frequencies
    record = record or RECORD_CYCLES
    tracking = loop.tracking(design)
    magnitudes = []
    for frequency in frequencies:
        # at least sixteen periods of every tone, so the integrator's slow wander averages out
        length = max(record, int(16 * REFERENCE_HZ / frequency))
        on_bin = max(1, round(frequency / REFERENCE_HZ * length)) * REFERENCE_HZ / length
        result = loop.run(corner, tracking, Case(cycles=SETTLE_CYCLES + length, modulation_ps=amplitude_ps,
                                                 modulation_hz=on_bin, dither_ratio=dither_ratio))
        ratio = measure.tone_ratio(result["reference_ps"][SETTLE_CYCLES:], result["output_ps"][SETTLE_CYCLES:],
                                   REFERENCE_HZ / on_bin)
        magnitudes.append(abs(ratio))
    return np.array(magnitudes)


def bandwidth(corner, design, amplitudes=AMPLITUDES_PS, dither_ratio=1.0, frequencies=None, record=None):
    """Bandwidth and peaking at each modulation amplitude."""
    frequencies = SWEEP_HZ if frequencies is None else frequencies
    rows = {}
    for amplitude in amplitudes:
        magnitude = transfer(corner, design, amplitude, frequencies, record, dither_ratio)
        rows[amplitude] = measure.bandwidth_and_peaking(frequencies, magnitude) + (magnitude,)
    return rows


def furthest(values, centre):
    """The value furthest from centre; a tie keeps the first."""
    values = list(values)
    if not values:
        raise measure.MeasureError("no values")
    return max(values, key=lambda value: abs(value - centre))


def deterministic_jitter(corner, design, cycles=4000, window=10, dither_ratio=1.0):
    """Worst peak-to-peak time error of the output over any ten reference cycles of a noiseless run in lock,
    taken at every conversion and every code load."""
    result = loop.run(corner, loop.tracking(design), Case(cycles=SETTLE_CYCLES + cycles, dither_ratio=dither_ratio))
    samples = np.column_stack([result["output_ps"], result["load_ps"]]).ravel()[2 * SETTLE_CYCLES:]
    return measure.peak_to_peak(samples, 2 * window + 1)


def settling_or_length(result):
    """Settling cycle of a run, or the run's length where it ends outside one step: a lower bound."""
    phase = np.asarray(result["phase_ps"], dtype=float)
    if phase.size and abs(phase[-1]) > result["step_ps"]:
        return phase.size
    return measure.settling_cycle(phase, result["step_ps"])


def relock_cycles(corner, design, error_ps=50.0, offsets=(-0.5, 0.0, 0.5), cycles=400):
    """Worst settling cycle over both signs of the error and retained codes up to half a code off."""
    worst = 0
    for sign in (1, -1):
        for offset in offsets:
            result = loop.run(corner, design, Case(cycles=cycles, error_ps=sign * error_ps, fine_offset=offset,
                                                   tracking=False))
            worst = max(worst, settling_or_length(result))
    return worst


def wake_errors(corner, points=WAKE_POINTS):
    return corner["wake_delay_ps"] + np.linspace(-WAKE_SPREAD_PS, WAKE_SPREAD_PS, points)


def wake_relock_cycles(corner, design, cycles=600):
    worst = 0
    for error in wake_errors(corner):
        result = loop.run(corner, design, Case(cycles=cycles, error_ps=error, tracking=False))
        worst = max(worst, settling_or_length(result))
    return worst


def drift_relock_us(corner, design, cycles=1000):
    """Worst relock time after the DCO's temperature slope times 40 C, either way, from every wake-up error."""
    worst = 0
    for delta in (TEMPERATURE_DRIFT_C, -TEMPERATURE_DRIFT_C):
        for error in wake_errors(corner):
            result = loop.run(corner, design, Case(cycles=cycles, error_ps=error, temperature_c=delta, tracking=False))
            worst = max(worst, settling_or_length(result))
    return worst * REFERENCE_NS / 1000


def drift_codes(corner):
    return abs(corner["slope_ppm_k"]) * 1e-6 * TEMPERATURE_DRIFT_C * 4e9 / corner["kdco_hz"]
