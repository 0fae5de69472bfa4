from dataclasses import dataclass, field

TDC_TOP = 12

# constants of rtl/pi_filter.sv
FRACTION = 13
INTEGER = 7
ALPHA = 8
RHO = 49
WAKE_SCHEDULE = ((40, 2, 4), (60, 1, 2))
SATURATED_SHIFT = 2


@dataclass
class Gears:
    """Gears after a start as (cycles, alpha shift, rho shift); the tracking gains follow."""

    schedule: tuple = WAKE_SCHEDULE

    def shifts(self, count):
        end = 0
        for cycles, alpha_shift, rho_shift in self.schedule:
            end += cycles
            if count < end:
                return alpha_shift, rho_shift
        return 0, 0

    @property
    def length(self):
        return sum(gear[0] for gear in self.schedule)


@dataclass
class PIFilter:
    """The loop filter of rtl/pi_filter.sv, cycle for cycle.

    levels > 1 adds the subtraction of a reference-delay dither of that many
    levels: the error gains log2(levels) bits below the half step, and the
    integrator as many fractional bits, so that rho times e stays exact.
    proportional_fraction passes alpha e to the delta-sigma unrounded, and
    alpha_bits sets the resolution of alpha (2 bits, quarter codes, in the RTL).
    steer_step > 0 steers the integrator by that many codes a cycle toward
    the saturated side once the TDC has read the same end steer_after times
    in a row, in place of holding it.
    """

    alpha: int = ALPHA
    rho: int = RHO
    gears: Gears = field(default_factory=Gears)
    preset: int = 64
    levels: int = 1
    proportional_fraction: bool = False
    alpha_bits: int = 2
    steer_after: int = 0
    steer_step: float = 0.0
    hold_saturated: bool = True

    def __post_init__(self):
        if self.levels < 1 or self.levels & (self.levels - 1):
            raise ValueError(f"dither levels {self.levels} is not a power of two")
        self.extra = self.levels.bit_length() - 1
        self.fraction = FRACTION + self.extra
        self.integ_max = (1 << (INTEGER + self.fraction)) - 1
        self.integ = self.preset << self.fraction
        self.ds_acc = 0
        self.fine = self.preset
        self.gear_count = 0
        self.prop_q = 0
        self.step_q = 0
        self.hold_q = True
        self.low_q = False
        self.high_q = False
        self.saturated_run = 0
        self.last_end = None

    def start_tracking(self):
        self.gear_count = self.gears.length

    def twice_error(self, tdc, level=0):
        """2 L e for e = tdc - 5.5 + (level - L/2) / L, the conversion less its dither delay.

        The dither levels lie either side of the lock point, so the gap that a
        dither step off the TDC step leaves at the end of the span stays half a
        step away from lock.
        """
        return 2 * self.levels * (tdc - 6) + self.levels + 2 * (level - self.levels // 2)

    def capture(self, tdc, level=0, run=True):
        """Falling edge of REF: products from the settled code."""
        if not run:
            return
        saturated = tdc == 0 or tdc >= TDC_TOP
        alpha_shift, rho_shift = self.gears.shifts(self.gear_count)
        if saturated:
            alpha_shift = SATURATED_SHIFT
        e2 = self.twice_error(tdc, level)

        # alpha in 2^-alpha_bits code, rounded half away from zero; rho in 2^-12 code
        if self.proportional_fraction:
            self.prop_q = ((self.alpha << alpha_shift) * e2) << (self.fraction - 1 - self.extra - self.alpha_bits)
        else:
            unit = 2 * self.levels << self.alpha_bits
            magnitude = ((self.alpha << alpha_shift) * abs(e2) + unit // 2) // unit
            self.prop_q = (magnitude if e2 > 0 else -magnitude) << self.fraction
        self.step_q = (self.rho << rho_shift) * e2
        self.hold_q = saturated and self.hold_saturated

        # frequency steering after a run of conversions at one end
        end = tdc if saturated else None
        self.saturated_run = self.saturated_run + 1 if saturated and end == self.last_end else int(saturated)
        self.last_end = end
        if self.steer_step and saturated and self.saturated_run > self.steer_after:
            units = round(self.steer_step * (1 << self.fraction))
            self.step_q = units if tdc >= TDC_TOP else -units
            self.hold_q = False
        self.low_q = self.integ + self.step_q < 0
        self.high_q = self.integ + self.step_q > self.integ_max
        if self.gear_count < self.gears.length:
            self.gear_count += 1

    def update(self):
        """Rising edge of REF: integrator, delta-sigma and the output code."""
        if self.hold_q:
            integ_next = self.integ
        elif self.low_q:
            integ_next = 0
        elif self.high_q:
            integ_next = self.integ_max
        else:
            integ_next = self.integ + self.step_q
        total = integ_next + self.ds_acc + self.prop_q
        self.integ = integ_next
        self.ds_acc = total & ((1 << self.fraction) - 1)
        self.fine = min(max(total >> self.fraction, 0), 127)
        return self.fine

    @property
    def average(self):
        """Integrator in codes."""
        return self.integ / (1 << self.fraction)
