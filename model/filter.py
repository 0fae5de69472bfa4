from dataclasses import dataclass, field

TDC_TOP = 12

# constants of rtl/pi_filter.sv
FRACTION = 13
INTEGER = 7
ALPHA = 8
RHO = 49
WAKE_SCHEDULE = ((40, 2, 4), (60, 1, 2))
SATURATED_SHIFT = 2

# constants of rtl/frequency_steering.sv
CREEP_AFTER = 32
CREEP_GAIN = 44
SLIP_GAIN = 1079000
MIN_INTERVAL = 4
SINCE_MAX = (1 << 14) - 1
COUNT_MAX = (1 << 6) - 1


@dataclass
class Gears:
    """Gears after a start as (cycles, alpha shift, rho shift); the tracking gains follow.

    A gear may add a fourth entry, the alpha shift at a saturated conversion
    in that gear, in place of the filter's own.
    """

    schedule: tuple = WAKE_SCHEDULE

    def gear(self, count):
        end = 0
        for gear in self.schedule:
            end += gear[0]
            if count < end:
                return gear
        return None

    def shifts(self, count):
        gear = self.gear(count)
        return (0, 0) if gear is None else (gear[1], gear[2])

    def saturated_shift(self, count, tracking):
        gear = self.gear(count)
        return tracking if gear is None or len(gear) < 4 else gear[3]

    @property
    def length(self):
        return sum(gear[0] for gear in self.schedule)


class Steering:
    """The frequency steering of rtl/frequency_steering.sv, cycle for cycle.

    Its output is registered on the falling edge of REF, so the filter applies
    a step one capture after the conversion or slip that asked for it. Steps
    are in 2^-fraction code.
    """

    def __init__(self, fraction=FRACTION):
        self.scale = fraction - 13
        self.step_max = 0xFFFFFF >> (3 - self.scale)
        self.count = 0
        self.since = 0
        self.last = 0
        self.steer = False
        self.step = 0

    def capture(self, tdc, rho, slip=0):
        """slip is +1 for a reference cycle without a DIV edge (DIV slow), -1 for one with two or more."""
        saturated = tdc == 0 or tdc >= TDC_TOP
        count, since = self.count, self.since
        self.steer, self.step = False, 0
        self.count = count + (count != COUNT_MAX) if saturated else 0
        if since != SINCE_MAX:
            self.since = since + 1

        # a slip in the same direction as the last one times the error
        if slip:
            self.since = 0
            if slip == self.last and since >= MIN_INTERVAL:
                interval_log = since.bit_length() - 1
                size = min(((SLIP_GAIN * rho) << self.scale) >> interval_log, self.step_max)
                self.steer, self.step = True, size if slip > 0 else -size
            self.last = slip

        # a long saturation pulls towards its own side
        elif saturated and count >= CREEP_AFTER - 1:
            size = (rho * CREEP_GAIN) << self.scale
            self.steer, self.step = True, -size if tdc == 0 else size


@dataclass
class PIFilter:
    """The loop filter of rtl/pi_filter.sv, cycle for cycle.

    levels > 1 adds the subtraction of a reference-delay dither of that many
    levels: the error gains log2(levels) bits below the half step, and the
    integrator as many fractional bits, so that rho times e stays exact.
    proportional_fraction passes alpha e to the delta-sigma unrounded, and
    alpha_bits sets the resolution of alpha (2 bits, quarter codes, in the RTL).
    steering adds the frequency steering of the RTL, which needs the DIV
    slips of each reference cycle passed to capture().
    """

    alpha: int = ALPHA
    rho: int = RHO
    gears: Gears = field(default_factory=Gears)
    preset: int = 64
    levels: int = 1
    proportional_fraction: bool = False
    alpha_bits: int = 2
    steering: bool = False
    hold_saturated: bool = True
    saturated_shift: int = SATURATED_SHIFT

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
        self.steerer = Steering(self.fraction) if self.steering else None

    def start_tracking(self):
        self.gear_count = self.gears.length

    def twice_error(self, tdc, level=0):
        """2 L e for e = tdc - 5.5 + (level - L/2) / L, the conversion less its dither delay.

        The dither levels lie either side of the lock point, so the gap that a
        dither step off the TDC step leaves at the end of the span stays half a
        step away from lock.
        """
        return 2 * self.levels * (tdc - 6) + self.levels + 2 * (level - self.levels // 2)

    def capture(self, tdc, level=0, run=True, slip=0):
        """Falling edge of REF: products from the settled code."""
        if not run:
            return
        steer = self.steerer is not None and self.steerer.steer
        saturated = tdc == 0 or tdc >= TDC_TOP
        alpha_shift, rho_shift = self.gears.shifts(self.gear_count)
        if saturated:
            alpha_shift = self.gears.saturated_shift(self.gear_count, self.saturated_shift)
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
        if steer:
            self.step_q = self.steerer.step
            self.hold_q = False
        if self.steerer is not None:
            self.steerer.capture(tdc, self.rho, slip)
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
