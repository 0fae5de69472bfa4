import math

import numpy as np

from model import corners as corner_table
from model.corners import DIVIDE, REFERENCE_HZ, TARGET_HZ, TDC_STAGES

REFERENCE_PS = 1e12 / REFERENCE_HZ
# REF falls half a period after it rises, and the code register loads on the
# first DIV2 edge after that (CKR falling)
REF_FALL_PS = REFERENCE_PS / 2


class Tank:
    """DCO frequency from its codes: 1/f^2 falls linearly with every unit switched off."""

    def __init__(self, corner):
        band, fine = corner["lock_band"], corner["lock_fine"]
        self.lock_band = band
        self.lock_fine = fine
        self.at_lock = 1.0 / TARGET_HZ**2
        self.fine_unit = 2.0 * corner["kdco_hz"] / TARGET_HZ**3
        if corner.get("band_step_hz"):
            self.coarse_unit = 2.0 * corner["band_step_hz"] / TARGET_HZ**3
        else:
            top = 1.0 / corner["f_high_hz"]**2
            self.coarse_unit = (self.at_lock - top - self.fine_unit * (127 - fine)) / (63 - band)
        if self.coarse_unit <= 0:
            raise corner_table.CornerError(f"corner {corner['name']}: the bands do not rise")
        self.fine_unit *= corner.get("gain_scale", 1.0)
        self.scale = corner.get("frequency_scale", 1.0)

    def frequency(self, coarse, fine):
        inverse_square = self.at_lock - self.coarse_unit * (coarse - self.lock_band) - self.fine_unit * (fine - self.lock_fine)
        return self.scale / math.sqrt(inverse_square)

    def fine_gain(self, coarse, fine=64):
        return self.frequency(coarse, fine + 0.5) - self.frequency(coarse, fine - 0.5)

    def lock_code(self, coarse):
        """Fine code (not rounded) where the band holds 4.000 GHz, or None outside 0 to 127."""
        inverse_square = (self.scale / TARGET_HZ)**2
        fine = self.lock_fine + (self.at_lock - self.coarse_unit * (coarse - self.lock_band) - inverse_square) / self.fine_unit
        return fine if 0 <= fine <= 127 else None


class BandTable:
    """DCO frequency from a measured table of each band's fine ends, 1/f^2 linear in the fine code between them."""

    def __init__(self, ends_hz):
        ends = np.asarray(ends_hz, dtype=float)
        if ends.shape != (corner_table.COARSE_CODES, 2) or not np.all(np.isfinite(ends)) or np.any(ends <= 0):
            raise corner_table.CornerError(f"a band table of {ends.shape} values, not every band's two fine ends")
        if np.any(ends[:, 1] <= ends[:, 0]) or np.any(np.diff(ends[:, 0]) <= 0):
            raise corner_table.CornerError("a band table whose bands or fine ranges do not rise")
        self.bottom = 1.0 / ends[:, 0]**2
        self.top = 1.0 / ends[:, 1]**2

    def inverse_square(self, coarse, fine):
        return self.bottom[coarse] + (self.top[coarse] - self.bottom[coarse]) * fine / (corner_table.FINE_CODES - 1)

    def frequency(self, coarse, fine):
        return 1.0 / math.sqrt(self.inverse_square(coarse, fine))

    def fine_gain(self, coarse, fine=64):
        return self.frequency(coarse, fine + 0.5) - self.frequency(coarse, fine - 0.5)

    def lock_code(self, coarse):
        """Fine code (not rounded) where the band holds 4.000 GHz, or None outside 0 to 127."""
        fine = (TARGET_HZ**-2 - self.bottom[coarse]) / (self.top[coarse] - self.bottom[coarse]) * (corner_table.FINE_CODES - 1)
        return fine if 0 <= fine <= corner_table.FINE_CODES - 1 else None


def read_band_ends(path):
    """A band table written by measure/dco.py bands: one line a band, its number and its two fine ends in Hz."""
    rows = []
    with open(path) as stream:
        for line in stream:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            try:
                band, low, high = int(fields[0]), float(fields[1]), float(fields[2])
            except (IndexError, ValueError) as error:
                raise corner_table.CornerError(f"{path}: unreadable line {line.strip()!r}") from error
            if len(fields) != 3 or band != len(rows):
                raise corner_table.CornerError(f"{path}: line {line.strip()!r} out of order")
            rows.append((low, high))
    return BandTable(rows)


def tdc_code(delay_ps, step_ps, boundary_ps):
    """Code of a DIV edge delay_ps after REF at the TDC ports; the 5 to 6 boundary lies at boundary_ps."""
    return int(np.clip(math.floor((delay_ps - boundary_ps) / step_ps) + 6, 0, TDC_STAGES))


def thermometer(code):
    return (1 << code) - 1


class Plant:
    """DCO, /32 divider and TDC, stepped one reference period at a time.

    The DIV delay at the TDC ports is the DCO's phase: a DIV edge falls where
    the DCO has counted a multiple of 32 cycles. The code set before step k is
    the one the logic holds just after REF edge k, and the code register loads
    it at the first DIV2 edge after REF falls in that period.
    """

    def __init__(self, corner, seed=1, coarse=None, fine=None, error_ps=0.0, tdc_noise_ps=0.0, dco_noise_ps=0.0):
        self.corner = corner_table.check(corner)
        self.tank = corner["band_table"] if corner.get("band_table") else Tank(corner)
        self.step_ps = corner["tdc_step_ps"]
        self.boundary_ps = corner["tdc_boundary_ps"]
        self.rng = np.random.default_rng(seed)
        self.tdc_noise_ps = tdc_noise_ps
        self.dco_noise_ps = dco_noise_ps
        self.coarse = corner["lock_band"] if coarse is None else coarse
        self.fine = round(corner["lock_fine"]) if fine is None else fine
        self.loaded = (self.coarse, self.fine)
        self.pending = self.loaded
        self.temperature_c = 0.0
        self.enabled = True
        self.restarted = False
        self.cycle = 0
        self.reference_delay_ps = 0.0

        # DCO cycles counted at the present REF edge, placed so that the next
        # DIV edge arrives error_ps after the lock point
        self.count = -(self.boundary_ps + error_ps) * 1e-12 * self.frequency()

    def frequency(self, codes=None):
        coarse, fine = self.loaded if codes is None else codes
        return self.tank.frequency(coarse, fine) * (1 + self.corner["slope_ppm_k"] * 1e-6 * self.temperature_c)

    def set_codes(self, coarse, fine):
        if not (0 <= coarse < corner_table.COARSE_CODES and 0 <= fine < corner_table.FINE_CODES):
            raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}")
        self.pending = (int(coarse), int(fine))

    def set_enable(self, on):
        if on and not self.enabled:
            self.restarted = True
        self.enabled = bool(on)

    def set_temperature_step(self, delta_c):
        self.temperature_c += delta_c

    def set_reference_delay(self, delay_ps):
        """Extra delay of the next REF edge at the TDC's start port (reference modulation or dither)."""
        self.reference_delay_ps = delay_ps

    def div_delay_ps(self):
        """Delay from the REF edge to the DIV edge that the TDC sees, with DIV high for half its period."""
        period_ps = DIVIDE * 1e12 / self.frequency()
        since = (self.count % DIVIDE) / DIVIDE * period_ps
        if since < period_ps / 2:
            return -since
        return period_ps - since

    def restart(self):
        # the DCO starts with no phase relation to REF, and its enable and the
        # dividers add a corner-dependent delay
        error_ps = self.rng.uniform(-corner_table.WAKE_SPREAD_PS, corner_table.WAKE_SPREAD_PS) + self.corner["wake_delay_ps"]
        self.count = -(self.boundary_ps + error_ps) * 1e-12 * self.frequency()
        self.restarted = False
        return error_ps

    def step(self):
        result = {"cycle": self.cycle, "enabled": self.enabled, "wake_error_ps": None}
        if not self.enabled:
            self.loaded = self.pending
            result.update(tdc=0, q=0, valid=False, delay_ps=None, div_edges_ps=[], div_count=0, frequency_hz=0.0,
                          coarse=self.loaded[0], fine=self.loaded[1])
            self.cycle += 1
            return result
        if self.restarted:
            self.loaded = self.pending
            result["wake_error_ps"] = self.restart()

        # conversion at this REF edge
        start_ps = self.reference_delay_ps
        delay_ps = self.div_delay_ps() - start_ps + self.rng.normal(0.0, self.tdc_noise_ps) if self.tdc_noise_ps else \
            self.div_delay_ps() - start_ps
        code = tdc_code(delay_ps, self.step_ps, self.boundary_ps)
        result.update(tdc=code, q=thermometer(code), valid=True, delay_ps=delay_ps,
                      phase_ps=delay_ps - self.boundary_ps)

        # run the DCO to the next REF edge, loading the code at the first DIV2 edge after REF falls
        old = self.frequency()
        count_at_fall = self.count + old * REF_FALL_PS * 1e-12
        load_count = 2 * math.floor(count_at_fall / 2) + 2
        load_ps = REF_FALL_PS + (load_count - count_at_fall) / old * 1e12
        if load_ps < REFERENCE_PS:
            self.loaded = self.pending
            new = self.frequency()
            end_count = load_count + new * (REFERENCE_PS - load_ps) * 1e-12
        else:
            new = old
            end_count = self.count + old * REFERENCE_PS * 1e-12
        if self.dco_noise_ps:
            end_count += self.rng.normal(0.0, self.dco_noise_ps) * 1e-12 * new

        edges = []
        first = math.floor(self.count / DIVIDE) + 1
        for multiple in range(first, math.floor(end_count / DIVIDE) + 1):
            target = multiple * DIVIDE
            if target <= load_count or load_ps >= REFERENCE_PS:
                edges.append((target - self.count) / old * 1e12)
            else:
                edges.append(load_ps + (target - load_count) / new * 1e12)
        # DIV phase moved between the conversion and the load, for the time error between conversions
        load_shift_ps = -(old / TARGET_HZ - 1) * min(load_ps, REFERENCE_PS)
        result.update(div_edges_ps=edges, div_count=len(edges), frequency_hz=new, load_ps=load_ps, load_shift_ps=load_shift_ps,
                      coarse=self.loaded[0], fine=self.loaded[1])
        self.count = end_count
        self.cycle += 1
        return result
