import math

import numpy as np

from model import linear, loop, measure
from model.corners import REFERENCE_HZ, TARGET_HZ
from model.loop import Case

OUTPUT_HZ = 2.0e9
LOW_HZ = 10e3
HIGH_HZ = 20e6
NOISE_CYCLES = 1 << 17
SEGMENT = 1 << 15
SETTLE_CYCLES = 600


def dco_step_ps(pn_f2_hz, carrier_hz=TARGET_HZ, reference_hz=REFERENCE_HZ):
    """rms time-error step of the free-running DCO in one reference period from L(f) = pn_f2_hz / f^2.

    A random walk with steps of variance q every T has a one-sided spectrum
    q / (2 pi^2 T f^2), and L(f) = pn_f2 / f^2 gives pn_f2 / (2 pi^2 fc^2 f^2),
    so q = pn_f2 T / fc^2.
    """
    if not pn_f2_hz > 0:
        raise measure.MeasureError(f"1/f^2 coefficient {pn_f2_hz} is not positive")
    return math.sqrt(pn_f2_hz / reference_hz) / carrier_hz * 1e12


def free_running_psd(frequency_hz, pn_f2_hz, pn_f3_hz2, carrier_hz=TARGET_HZ):
    """One-sided time-error spectrum (s^2/Hz) of the free-running DCO."""
    frequency = np.asarray(frequency_hz, dtype=float)
    l = pn_f2_hz / frequency**2 + pn_f3_hz2 / frequency**3
    return 2 * l / (2 * math.pi * carrier_hz) ** 2


def to_dbc(frequency_hz, psd_s2_hz, carrier_hz=OUTPUT_HZ):
    """L(f) at a carrier from a one-sided time-error spectrum."""
    return 10 * np.log10(np.asarray(psd_s2_hz) * (2 * math.pi * carrier_hz) ** 2 / 2)


def time_domain(corner, design, dco=True, reference=True, cycles=None, seed=1):
    """Spectrum of the output time error from the quantised loop in lock, with the chosen device noise."""
    cycles = cycles or NOISE_CYCLES
    case = Case(cycles=SETTLE_CYCLES + cycles, seed=seed,
                dco_noise_ps=dco_step_ps(corner["pn_f2_hz"]) if dco else 0.0,
                tdc_noise_ps=corner["ref_jitter_fs"] * 1e-3 if reference else 0.0)
    result = loop.run(corner, loop.tracking(design), case)
    samples = result["output_ps"][SETTLE_CYCLES:] * 1e-12
    return measure.time_error_spectrum(samples, REFERENCE_HZ, min(SEGMENT, cycles))


def flicker_psd(frequency_hz, corner, design):
    """The DCO's 1/f^3 part through the loop's linear error transfer, which the time-domain run leaves out."""
    alpha, rho = design.constants(corner)
    g_alpha, g_rho = linear.gains(alpha, rho, corner["kdco_hz"], corner["tdc_step_ps"], design.alpha_bits)
    shaping = np.abs(linear.error_transfer(frequency_hz, g_alpha, g_rho)) ** 2
    return free_running_psd(frequency_hz, 0.0, corner["pn_f3_hz2"]) * shaping


def jitter(corner, design, seed=1):
    """Integrated rms jitter at the 2.000 GHz output, 10 kHz to 20 MHz, and the spectra by source.

    An estimate from the simulated DCO phase noise and reference device noise:
    the 1/f^2 DCO noise and the reference jitter run through the quantised loop
    in time with the TDC, dither and delta-sigma; the 1/f^3 part is added
    through the linear error transfer.
    """
    frequency, total = time_domain(corner, design, seed=seed)
    _, quiet = time_domain(corner, design, dco=False, reference=False, seed=seed)
    flicker = flicker_psd(frequency, corner, design)
    combined = total + flicker
    inside = (frequency >= LOW_HZ * 0.5) & (frequency <= HIGH_HZ * 1.5)
    rms = measure.integrated_jitter(frequency[inside], combined[inside], LOW_HZ, HIGH_HZ)
    quantisation = measure.integrated_jitter(frequency[inside], quiet[inside], LOW_HZ, HIGH_HZ)
    return {
        "jitter_ps": rms * 1e12,
        "quantisation_ps": quantisation * 1e12,
        "frequency_hz": frequency,
        "total": combined,
        "quantisation": quiet,
        "flicker": flicker,
        "free_running": free_running_psd(frequency, corner["pn_f2_hz"], corner["pn_f3_hz2"]),
    }
