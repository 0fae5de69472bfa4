import numpy as np

from model.corners import DIVIDE, REFERENCE_HZ, TARGET_HZ
from model.plant import REF_FALL_PS, REFERENCE_PS

# A code acts from the load that follows REF falling (half a DIV2 period
# after it on average) until the next load.
DIV2_PS = 2e12 / TARGET_HZ
LOAD_FRACTION = (REF_FALL_PS + DIV2_PS / 2) / REFERENCE_PS


def code_gain_ps(kdco_hz):
    """DIV phase moved in one reference cycle by one fine code."""
    return DIVIDE * kdco_hz / TARGET_HZ**2 * 1e12


def normalised_gain(kdco_hz, step_ps):
    """G: TDC steps a cycle per code."""
    return code_gain_ps(kdco_hz) / step_ps


def open_loop(frequency_hz, g_alpha, g_rho, load_fraction=LOAD_FRACTION):
    """Loop gain from the DIV phase back to itself, with alpha e + rho sum(e) and the code
    acting after one and two cycles in the shares the load time gives."""
    z = np.exp(1j * 2 * np.pi * np.asarray(frequency_hz, dtype=float) / REFERENCE_HZ)
    filter_gain = g_alpha + g_rho / (1 - 1 / z)
    latency = load_fraction * z**-3 + (1 - load_fraction) * z**-2
    return filter_gain * latency / (1 - 1 / z)


def closed_loop(frequency_hz, g_alpha, g_rho, load_fraction=LOAD_FRACTION):
    """Output phase against reference phase."""
    loop = open_loop(frequency_hz, g_alpha, g_rho, load_fraction)
    return loop / (1 + loop)


def error_transfer(frequency_hz, g_alpha, g_rho, load_fraction=LOAD_FRACTION):
    """Output phase against the DCO's own phase noise."""
    return 1 / (1 + open_loop(frequency_hz, g_alpha, g_rho, load_fraction))


def gains(alpha_code, rho_code, kdco_hz, step_ps, alpha_bits=2):
    """G alpha and G rho from the logic's constants (alpha in 2^-alpha_bits code, rho in 2^-12 code)."""
    g = normalised_gain(kdco_hz, step_ps)
    return g * alpha_code / (1 << alpha_bits), g * rho_code / 4096
