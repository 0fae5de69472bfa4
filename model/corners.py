import copy

TARGET_HZ = 4.0e9
REFERENCE_HZ = 125.0e6
DIVIDE = 32
TDC_STAGES = 12
FINE_CODES = 128
COARSE_CODES = 64

# The wake-up delay has no bench yet. It is the review's estimate of the
# enable and divider delay after standby, the same at every corner, until
# the standby-exit bench measures it.
WAKE_DELAY_PS = 100.0
WAKE_SPREAD_PS = 125.0

# Block figures at the three corners, each with the run that gave it. The
# lock code is interpolated in the band table of the dco bench's tank fit
# (measure/dco.py), so it carries a fraction. These dco runs fed the tail from
# an ideal reference, so their slopes leave out the bias block's: with
# bias_beta the block extraction gives -34 to -40 ppm/K (runs/model.md).
TYPED = {
    "tt": {
        "name": "tt",
        "tdc_step_ps": 8.646,
        "tdc_boundary_ps": 8.93,
        "lock_band": 34,
        "lock_fine": 38.07,
        "kdco_hz": 238.336e3,
        "f_high_hz": 4.43729e9,
        "slope_ppm_k": -5.11032,
        "wake_delay_ps": WAKE_DELAY_PS,
        "runs": {
            "tdc": "tdc bench at tt, 2026-12-22: step_ps 8.646, boundary_ps 8.93",
            "dco": "dco bench at tt, 2026-12-22: band 34, kdco 238.336 kHz, f_high 4.43729 GHz, slope -5.11 ppm/K",
        },
    },
    "ss": {
        "name": "ss",
        "tdc_step_ps": 12.28,
        "tdc_boundary_ps": 14.61,
        "lock_band": 41,
        "lock_fine": 51.92,
        "kdco_hz": 212.216e3,
        "f_high_hz": 4.35116e9,
        "slope_ppm_k": -14.0298,
        "wake_delay_ps": WAKE_DELAY_PS,
        "runs": {
            "tdc": "tdc bench at ss, 2026-12-22: step_ps 12.28, boundary_ps 14.61",
            "dco": "dco deck of 2026-12-22 at ss with measure/dco.py: band 41, kdco 212.216 kHz, "
                   "f_high 4.35116 GHz, slope -14.03 ppm/K",
        },
    },
    "ff": {
        "name": "ff",
        "tdc_step_ps": 5.93,
        "tdc_boundary_ps": 2.32,
        "lock_band": 25,
        "lock_fine": 55.95,
        "kdco_hz": 275.9e3,
        "f_high_hz": 4.52014e9,
        "slope_ppm_k": 2.65526,
        "wake_delay_ps": WAKE_DELAY_PS,
        "runs": {
            "tdc": "tdc bench at ff, 2026-12-22: step_ps 5.93, boundary_ps 2.32",
            "dco": "dco deck of 2026-12-22 at ff with measure/dco.py: band 25, kdco 275.9 kHz, "
                   "f_high 4.52014 GHz, slope +2.66 ppm/K",
        },
    },
}

# Delay step of ref_dither a level at each corner, on the schematic, from the
# dither bench (benches/dither.sp with measure/dither.py, seed 1, runs/dither.md).
# The model bench does not run the cell, so a change to it is typed in here.
DITHER_STEP_PS = {"tt": 1.0562, "ss": 1.4057, "ff": 0.8155}

REQUIRED = ("tdc_step_ps", "tdc_boundary_ps", "lock_band", "lock_fine", "kdco_hz", "slope_ppm_k", "wake_delay_ps")


class CornerError(ValueError):
    pass


def check(corner):
    missing = [key for key in REQUIRED if corner.get(key) is None]
    if missing:
        raise CornerError(f"corner {corner.get('name', '?')}: no {', '.join(missing)}")
    if not corner.get("band_step_hz") and not corner.get("f_high_hz"):
        raise CornerError(f"corner {corner.get('name', '?')}: neither band_step_hz nor f_high_hz")
    for key in ("tdc_step_ps", "kdco_hz"):
        if not corner[key] > 0:
            raise CornerError(f"corner {corner.get('name', '?')}: {key} = {corner[key]} is not positive")
    if not 0 <= corner["lock_band"] < COARSE_CODES or not 0 <= corner["lock_fine"] <= FINE_CODES - 1:
        raise CornerError(f"corner {corner.get('name', '?')}: lock codes out of range")
    return corner


def typed(name):
    if name not in TYPED:
        raise CornerError(f"no typed-in corner {name}")
    return check(copy.deepcopy(TYPED[name]))


def off_target(name="tt", scale=0.9):
    """A corner whose whole tuning range is moved by scale, so that no band holds 4.000 GHz."""
    corner = typed(name)
    corner["name"] = f"{name}_off_target"
    corner["frequency_scale"] = scale
    return corner


def gain_scaled(name="tt", scale=2.5):
    """A corner whose fine gain is scale times the typed-in one, with the band spacing kept."""
    corner = typed(name)
    corner["name"] = f"{name}_gain_x{scale:g}"
    corner["gain_scale"] = scale
    return corner


NOISE = ("pn_f2_hz", "pn_f3_hz2", "ref_jitter_fs")


def from_blocks(blocks, noise=True):
    """A corner from the block figures that model.blocks.extract() returns at the signoff corner,
    with the noise figures only with noise."""
    needed = ("corner", "tdc_step_ps", "tdc_boundary_ps", "dco_band", "dco_fine_code", "dco_lock_hz", "dco_kdco_hz",
              "dco_band_step_hz", "dco_slope_ppm_k") + NOISE * noise
    missing = [key for key in needed if blocks.get(key) is None]
    if missing:
        raise CornerError(f"the block figures hold no {', '.join(missing)}")
    if not blocks["dco_kdco_hz"] > 0:
        raise CornerError(f"fine gain {blocks['dco_kdco_hz']} Hz a code is not positive")
    corner = {
        "name": blocks["corner"],
        "tdc_step_ps": float(blocks["tdc_step_ps"]),
        "tdc_boundary_ps": float(blocks["tdc_boundary_ps"]),
        "lock_band": int(blocks["dco_band"]),
        "lock_fine": blocks["dco_fine_code"] - (blocks["dco_lock_hz"] - TARGET_HZ) / blocks["dco_kdco_hz"],
        "kdco_hz": float(blocks["dco_kdco_hz"]),
        "band_step_hz": float(blocks["dco_band_step_hz"]),
        "slope_ppm_k": float(blocks["dco_slope_ppm_k"]),
        "wake_delay_ps": WAKE_DELAY_PS,
        **{key: float(blocks[key]) for key in NOISE if noise},
        "dither_step_ps": DITHER_STEP_PS.get(blocks["corner"]),
        "runs": {"blocks": f"model.blocks.extract() at {blocks['corner']}",
                 "dither": f"dither bench at {blocks['corner']}, runs/dither.md"},
    }
    if corner["dither_step_ps"] is None:
        raise CornerError(f"no dither step at corner {blocks['corner']}")
    return check(corner)
