import math
from dataclasses import dataclass, replace

import numpy as np

from model import linear
from model.filter import ALPHA, RHO, SATURATED_SHIFT, WAKE_SCHEDULE, Gears, PIFilter
from model.plant import REF_FALL_PS, Plant

# Linear targets of the gain normalisation: G alpha and G rho give a 1.89 MHz
# closed-loop bandwidth and 0.73 dB of peaking with the loop's latency.
G_ALPHA = 0.072
G_RHO = 0.0006


@dataclass(frozen=True)
class Design:
    """What the logic does: gains, gears, dither and the proportional path."""

    alpha: int = ALPHA
    rho: int = RHO
    normalise: bool = True
    schedule: tuple = WAKE_SCHEDULE
    levels: int = 1
    sequence: str = "rotate"
    proportional_fraction: bool = False
    alpha_bits: int = 2
    steering: bool = False
    hold_saturated: bool = True
    saturated_shift: int = SATURATED_SHIFT

    def dither_ratio(self, corner, ratio=1.0):
        """The dither step over its nominal, a TDC step over the levels: the cell's own where the corner gives it."""
        if self.levels > 1 and corner.get("dither_step_ps"):
            ratio *= corner["dither_step_ps"] * self.levels / corner["tdc_step_ps"]
        return ratio

    def constants(self, corner, dither_ratio=1.0):
        """ALPHA in 2^-alpha_bits code and RHO in 2^-12 code, as the gain normalisation sets them.

        The normalisation measures G through the detector with the dither
        running, so a dither step off its nominal scales G by the inverse.
        dither_ratio scales the step beyond the corner's own.
        """
        if not self.normalise:
            return self.alpha, self.rho
        g = linear.normalised_gain(corner["kdco_hz"] * corner.get("gain_scale", 1.0), corner["tdc_step_ps"])
        if self.levels > 1:
            g /= self.dither_ratio(corner, dither_ratio)
        return max(1, round((1 << self.alpha_bits) * G_ALPHA / g)), max(1, round(4096 * G_RHO / g))


@dataclass
class Case:
    """Start and stimulus of one run."""

    cycles: int = 200
    error_ps: float = 0.0
    fine_offset: float = 0.0
    tracking: bool = True
    temperature_c: float = 0.0
    modulation_ps: float = 0.0
    modulation_hz: float = 0.0
    dither_ratio: float = 1.0
    tdc_noise_ps: float = 0.0
    dco_noise_ps: float = 0.0
    seed: int = 1


class Dither:
    """Level of the reference-delay dither for each conversion."""

    def __init__(self, levels, sequence, seed=1):
        self.levels = levels
        self.sequence = sequence
        self.count = 0
        self.state = (seed * 7919) & 0x7FFF or 1
        bits = levels.bit_length() - 1
        self.order = [int(format(level, f"0{bits}b")[::-1], 2) if bits else 0 for level in range(levels)]

    def next(self):
        if self.levels == 1:
            return 0
        if self.sequence == "rotate":
            level = self.order[self.count % self.levels]
        elif self.sequence == "prbs":
            # PRBS15, x^15 + x^14 + 1, shifted once for every bit of the level
            level = 0
            for _ in range(self.levels.bit_length() - 1):
                bit = ((self.state >> 14) ^ (self.state >> 13)) & 1
                self.state = ((self.state << 1) | bit) & 0x7FFF
                level = (level << 1) | bit
        else:
            raise ValueError(f"unknown dither sequence {self.sequence}")
        self.count += 1
        return level


def design_filter(design, alpha, rho, preset=64):
    """The loop filter of the design at gains alpha and rho."""
    return PIFilter(alpha=alpha, rho=rho, gears=Gears(design.schedule), preset=preset,
                    levels=design.levels, proportional_fraction=design.proportional_fraction,
                    alpha_bits=design.alpha_bits, steering=design.steering,
                    hold_saturated=design.hold_saturated, saturated_shift=design.saturated_shift)


def run(corner, design=Design(), case=Case()):
    """The quantised loop in time, one reference cycle a step.

    The fine code starts at the lock code plus fine_offset (retained codes);
    temperature_c moves the DCO before the first conversion. Returns the DIV
    phase against the 5/6 boundary at every conversion, without the dither
    and the reference modulation, with the codes and the filter's integrator
    and delta-sigma accumulator after each update.
    """
    alpha, rho = design.constants(corner, case.dither_ratio)
    lock_fine = corner["lock_fine"]
    start = lock_fine + case.fine_offset
    preset = int(math.floor(start))
    plant = Plant(corner, seed=case.seed, coarse=corner["lock_band"], fine=preset, error_ps=case.error_ps,
                  tdc_noise_ps=case.tdc_noise_ps, dco_noise_ps=case.dco_noise_ps)
    plant.set_temperature_step(case.temperature_c)
    loop_filter = design_filter(design, alpha, rho, preset)
    loop_filter.integ = int(round(start * (1 << loop_filter.fraction)))
    if case.tracking:
        loop_filter.start_tracking()
    dither = Dither(design.levels, design.sequence, seed=case.seed)
    step_ps = corner["tdc_step_ps"]
    dither_step_ps = design.dither_ratio(corner, case.dither_ratio) * step_ps / design.levels

    phase = np.empty(case.cycles)
    output = np.empty(case.cycles)
    reference = np.empty(case.cycles)
    at_load = np.empty(case.cycles)
    codes = np.empty(case.cycles, dtype=int)
    fine = np.empty(case.cycles, dtype=int)
    integ, ds = [], []
    slips = SlipCounter()
    for cycle in range(case.cycles):
        level = dither.next()
        modulation = case.modulation_ps * math.sin(2 * math.pi * case.modulation_hz * cycle / 125e6)
        plant.set_reference_delay(modulation + (level - design.levels // 2) * dither_step_ps)
        result = plant.step()
        phase[cycle] = result["phase_ps"] + plant.reference_delay_ps - modulation
        output[cycle] = result["phase_ps"] + plant.reference_delay_ps
        reference[cycle] = modulation
        at_load[cycle] = output[cycle] + result["load_shift_ps"]
        codes[cycle] = result["tdc"]
        loop_filter.capture(result["tdc"], level, slip=slips.capture(result["div_edges_ps"]))
        fine[cycle] = loop_filter.update()
        integ.append(loop_filter.integ)
        ds.append(loop_filter.ds_acc)
        plant.set_codes(corner["lock_band"], fine[cycle])
    return {"phase_ps": phase, "output_ps": output, "load_ps": at_load, "reference_ps": reference, "tdc": codes, "fine": fine,
            "integ": np.array(integ), "ds": np.array(ds), "fraction": loop_filter.fraction,
            "alpha": alpha, "rho": rho, "lock_fine": lock_fine, "step_ps": step_ps}


class SlipCounter:
    """DIV edges between falling REF edges, as rtl/edge_counter.sv counts them.

    The count of an interval reaches the steering two falling edges after
    the interval closes (capture, then resolve), and the counter's output is
    not valid for the first three falling edges after a start.
    """

    LATENCY = 2
    WARM = 3

    def __init__(self):
        self.late = 0
        self.counts = []

    def capture(self, edges_ps):
        """Edges of one plant step (ps after its REF rising edge); returns +1 (slow), -1 (fast) or 0."""
        early = sum(1 for edge in edges_ps if edge < REF_FALL_PS)
        self.counts.append(self.late + early)
        self.late = len(edges_ps) - early
        if len(self.counts) <= max(self.LATENCY, self.WARM):
            return 0
        count = self.counts[-1 - self.LATENCY]
        return 1 if count == 0 else -1 if count > 1 else 0


def tracking(design):
    return replace(design, schedule=())
