import copy
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time

from harness import (BAND_STEPS, CODES, CONTROL, FAULTS, GAIN_SET, GAINS, REFERENCE_PS, STATE_STANDBY, STATE_TRACK,
                     STATUS, apb_read, apb_write, calibrate, phase_span_steps, settle_lock, start)
from model import corners
from model.loop import Design
from model.plant import read_band_ends

# band tables of the dco bench, one a corner
BAND_TABLES = Path(__file__).resolve().parents[2] / "tests" / "cases"

DESIGN = Design(levels=8, alpha_bits=4, proportional_fraction=True)

FINE_LOW = 32
FINE_HIGH = 95
CALIBRATION_LIMIT = 40000
RELOCK_LIMIT = 400
# the register block reads the logic through a handshake a few cycles long
STATUS_LAG = 32
# A write reaches the REF domain within one and a half handshakes, about 14
# reference cycles when it just misses a transfer (two REF and two PCLK
# flops, then two REF flops again).
WRITE_LAG = 16
# fractional bits of the integrator
FRACTION = 16

# the sequencer's wait for the DCO's amplitude, in reference cycles
AMPLITUDE_CYCLES = 8
ENABLES = ("out_en", "tdc_en", "div_en", "fbb_en", "dco_en")

FAULT_BAND = 1 << 0
FAULT_GAIN = 1 << 1
FAULT_REF_LOST = 1 << 2
FAULT_LOCK_LOST = 1 << 3
FAULT_SLIP = 1 << 4
FAULT_HOP = 1 << 5


def state(dut):
    return int(dut.control.state.value)


def integrator(dut):
    return int(dut.filter.integ.value)


async def calibrated(dut, corner, seed=1, **options):
    """A loop calibrated from reset and tracking in lock, after checks that hold in every case."""
    loop = await start(dut, corner, seed=seed, **options)
    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None, f"calibration did not end in {CALIBRATION_LIMIT} cycles (state {state(dut)})"
    assert not int(dut.cal_fail.value), "cal_fail set"
    assert await settle_lock(loop, RELOCK_LIMIT) is not None, "no lock after calibration"
    dut._log.info("calibrated in %d cycles: band %d, fine %d, alpha %d, rho %d, response %d, steps %s",
                  taken, int(dut.coarse.value), int(dut.fine.value), int(dut.alpha.value), int(dut.rho.value),
                  int(dut.response.value.to_signed()), int(dut.search.measured.value))
    return loop


def check_band_and_gains(dut, loop, corner):
    coarse = int(dut.coarse.value)
    lock_code = loop.plant.tank.lock_code(coarse)
    assert lock_code is not None and FINE_LOW - 1 <= lock_code <= FINE_HIGH + 1, \
        f"band {coarse} holds 4.000 GHz at fine code {lock_code}"
    alpha, rho = DESIGN.constants(corner, loop.dither_ratio)
    got_alpha, got_rho = int(dut.alpha.value), int(dut.rho.value)
    assert abs(got_alpha - alpha) <= max(1, 0.06 * alpha), f"alpha {got_alpha}, model {alpha}"
    assert abs(got_rho - rho) <= 0.06 * rho, f"rho {got_rho}, model {rho}"


async def hold_lock(dut, loop, cycles):
    await loop.cycles(cycles)
    window = loop.window(cycles)
    assert all(record["lock"] for record in window), "lock dropped while tracking"
    span = phase_span_steps(loop, 64)
    assert span <= 1.0, f"phase {span:.2f} steps from the boundary in the last 64 cycles"


@cocotb.test()
@cocotb.parametrize(name=["tt", "ss", "ff"])
async def cold_start(dut, name):
    """Reset to tracking in lock with each corner's block figures."""
    corner = corners.typed(name)
    loop = await calibrated(dut, corner)
    check_band_and_gains(dut, loop, corner)
    await hold_lock(dut, loop, 300)
    assert int(dut.out_en.value), "output not open in tracking"
    status = await apb_read(dut, STATUS)
    codes = await apb_read(dut, CODES)
    assert status & 0b10011 == 0b10001, f"status {status:#x}"
    assert codes & 0x3F == int(dut.coarse.value), f"codes {codes:#x}"


@cocotb.test()
@cocotb.parametrize(name=["tt", "ss", "ff"])
async def measured_bands(dut, name):
    """Reset to tracking in lock on the band table that the dco bench measured at each corner."""
    corner = corners.typed(name)
    table = read_band_ends(BAND_TABLES / f"dco_bands_{name}.txt")
    corner["band_table"] = table
    assert any(table.lock_code(band) is not None for band in range(corners.COARSE_CODES)), \
        "no band of the table holds 4.000 GHz"
    loop = await calibrated(dut, corner)
    coarse = int(dut.coarse.value)
    lock_code = table.lock_code(coarse)
    assert lock_code is not None, f"band {coarse} does not hold 4.000 GHz in its fine range"
    dut._log.info("band %d holds 4.000 GHz at fine code %.1f", coarse, lock_code)
    await hold_lock(dut, loop, 300)
    assert int(dut.out_en.value), "output not open in tracking"


@cocotb.test()
async def dither_step(dut):
    """A dither step 15 % short of an eighth of the tdc step: gains follow the dithered detector."""
    corner = corners.typed("tt")
    loop = await calibrated(dut, corner, dither_ratio=0.85)
    check_band_and_gains(dut, loop, corner)
    await hold_lock(dut, loop, 300)


@cocotb.test()
async def no_band(dut):
    """No band holds 4.000 GHz: cal_fail, parked at the middle code, output closed."""
    loop = await start(dut, corners.off_target("tt", 0.9))
    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None and int(dut.cal_fail.value), "cal_fail not set"
    await loop.cycles(STATUS_LAG)
    assert int(dut.coarse.value) == 32 and int(dut.fine.value) == 64, "not parked at the middle code"
    assert not int(dut.out_en.value) and not int(dut.lock.value), "output open or lock set"
    faults = await apb_read(dut, FAULTS)
    status = await apb_read(dut, STATUS)
    assert faults & FAULT_BAND and status & 0b10, f"faults {faults:#x}, status {status:#x}"


@cocotb.test()
@cocotb.parametrize(scale=[2.5, 0.4])
async def gain_out_of_range(dut, scale):
    """A fine gain outside 0.5 to 2 times nominal: cal_fail."""
    loop = await start(dut, corners.gain_scaled("tt", scale))
    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None and int(dut.cal_fail.value), "cal_fail not set"
    await loop.cycles(STATUS_LAG)
    faults = await apb_read(dut, FAULTS)
    dut._log.info("faults %#x, response %d", faults, int(dut.response.value.to_signed()))
    assert faults & (FAULT_GAIN | FAULT_BAND), f"faults {faults:#x}"
    assert not int(dut.out_en.value), "output open after cal_fail"


@cocotb.test()
@cocotb.parametrize(lock_fine=[2.0, 125.0])
async def band_end(dut, lock_fine):
    """4.000 GHz at either end of a band."""
    corner = copy.deepcopy(corners.typed("tt"))
    corner["lock_fine"] = lock_fine
    loop = await calibrated(dut, corner)
    check_band_and_gains(dut, loop, corner)
    await hold_lock(dut, loop, 200)


@cocotb.test()
async def skew_sweep(dut):
    """DIV against REF at the logic swept through zero with jitter: no false slip, lock held."""
    loop = await calibrated(dut, corners.typed("tt"), jitter_ps=15.0)
    await apb_write(dut, FAULTS, 0x3F)
    await loop.cycles(8)
    for skew in range(-400, 401, 10):
        loop.skew_ps = float(skew)
        await loop.cycles(20)
    window = loop.window(81 * 20)
    assert all(record["lock"] for record in window), "lock dropped during the sweep"
    faults = await apb_read(dut, FAULTS)
    assert not faults & (FAULT_SLIP | FAULT_LOCK_LOST), f"faults {faults:#x}"
    assert loop.missed_edges == 0


@cocotb.test()
async def band_hop(dut):
    """A drift after a first-band success moves one band by the measured step."""
    corner = corners.typed("tt")
    loop = await calibrated(dut, corner)
    assert int(dut.search.moves.value) == 0, "calibration moved band"
    steps = await apb_read(dut, BAND_STEPS)
    await apb_write(dut, FAULTS, 0x3F)
    band = int(dut.coarse.value)
    fine = int(dut.fine.value)

    # drift towards the nearer end of the fine range at about 0.02 codes a
    # cycle, through the plant's temperature input
    slope = corner["slope_ppm_k"] * 1e-6 * 4e9 / corner["kdco_hz"]
    rate = (0.02 if fine >= 64 else -0.02) / -slope
    before = None
    for cycle in range(8000):
        loop.plant.set_temperature_step(rate)
        await loop.cycles(1)
        if int(dut.coarse.value) != band:
            before = loop.records[-3]["integ"]
            break
    assert before is not None, "no hop"
    hop_cycle = loop.cycle
    step = int(dut.search.step_down.value) if int(dut.coarse.value) > band else int(dut.search.step_up.value)
    await loop.cycles(2)
    moved = int(dut.coarse.value) - band
    assert abs(moved) == 1 and (moved > 0) == (fine >= 64), f"moved {moved} bands"
    dut._log.info("hop at cycle %d by %d, step %d, band steps %#x", hop_cycle, moved, step, steps)
    for _ in range(300):
        loop.plant.set_temperature_step(rate)
        await loop.cycles(1)
    span = phase_span_steps(loop, 300)
    dut._log.info("phase within %.2f steps of the boundary after the hop", span)
    assert span <= 3.0, f"the hop moved the phase {span:.2f} steps"
    assert steps >> 30 != 0, "no band step measured"
    await hold_lock(dut, loop, 200)
    faults = await apb_read(dut, FAULTS)
    assert faults & FAULT_HOP and not faults & FAULT_LOCK_LOST, f"faults {faults:#x}"


@cocotb.test()
async def standby_wake(dut):
    """Standby entry in order, retained codes, and relock from the wake-up error."""
    loop = await calibrated(dut, corners.typed("tt"), seed=5)
    relocks = []
    for wake in range(4):
        coarse = int(dut.coarse.value)
        first = loop.cycle
        if wake % 2:
            dut.standby.value = 1
        else:
            await apb_write(dut, CONTROL, 0x31)
        assert await loop.until(lambda record: state(dut) == STATE_STANDBY, 40) is not None, "no standby"
        integ = integrator(dut)
        await loop.cycles(50)

        # output closed first, DCO and well bias last
        records = loop.records[first:]
        fall = {}
        for name in ENABLES:
            fall[name] = next(record["cycle"] for record in records if not record[name])
        assert fall["out_en"] < fall["tdc_en"] < fall["div_en"] < fall["dco_en"] == fall["fbb_en"], f"order {fall}"
        assert int(dut.coarse.value) == coarse and integrator(dut) == integ, "codes not retained"

        dut.standby.value = 0
        await apb_write(dut, CONTROL, 0x30)
        woken = loop.cycle
        taken = await settle_lock(loop, RELOCK_LIMIT)
        error = next((record["wake_error_ps"] for record in loop.records[woken:]
                      if record["wake_error_ps"] is not None), None)
        dut._log.info("wake %d: error %s ps, lock after %s cycles", wake, error, taken)
        assert taken is not None, f"no lock after the wake-up error of {error} ps"
        relocks.append(taken)
        await hold_lock(dut, loop, 100)
        assert int(dut.out_en.value), "output closed after wake-up"
    dut._log.info("relock cycles %s", relocks)


def watch_enables(dut):
    """Every change of the block enables, as (time in ps, value), from now on."""
    changes = {name: [] for name in ENABLES}

    async def watch(name):
        signal = getattr(dut, name)
        while True:
            await signal.value_change
            changes[name].append((get_sim_time("ps"), str(signal.value)))

    for name in ENABLES:
        cocotb.start_soon(watch(name))
    return changes


def edges(changes, value, start_ps, stop_ps):
    """The time of each enable's one change, which must be to value, from start_ps to stop_ps."""
    found = {}
    for name, events in changes.items():
        within = [(time, level) for time, level in events if start_ps <= time < stop_ps]
        assert len(within) == 1 and within[0][1] == value, f"{name} changed {within} instead of once to {value}"
        found[name] = within[0][0]
    return found


def check_start(rise, label):
    """DCO and well bias together, then the amplitude wait, the dividers and tdc, and the output last."""
    cycles = {name: (time - rise["dco_en"]) / REFERENCE_PS for name, time in rise.items()}
    assert rise["fbb_en"] == rise["dco_en"], f"{label}: fbb_en not with dco_en, cycles {cycles}"
    assert min(cycles["div_en"], cycles["tdc_en"]) >= AMPLITUDE_CYCLES, \
        f"{label}: dividers or tdc before the amplitude wait, cycles {cycles}"
    assert rise["out_en"] > max(rise["div_en"], rise["tdc_en"]), f"{label}: output not last, cycles {cycles}"


@cocotb.test()
async def standby_enables(dut):
    """Enables at power-up, standby entry and standby exit, timed at every change."""
    loop = await start(dut, corners.typed("tt"), seed=3)
    changes = watch_enables(dut)
    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None and not int(dut.cal_fail.value), "calibration did not end in tracking"
    assert await settle_lock(loop, RELOCK_LIMIT) is not None, "no lock after calibration"
    check_start(edges(changes, "1", 0, get_sim_time("ps")), "power-up")

    # entry: output, tdc, dividers, then DCO and well bias, a cycle or more apart
    entered = get_sim_time("ps")
    dut.standby.value = 1
    assert await loop.until(lambda record: state(dut) == STATE_STANDBY, 40) is not None, "no standby"
    await loop.cycles(20)
    fall = edges(changes, "0", entered, get_sim_time("ps"))
    cycles = {name: (time - fall["out_en"]) / REFERENCE_PS for name, time in fall.items()}
    dut._log.info("entry, cycles after out_en fell: %s", cycles)
    for earlier, later in (("out_en", "tdc_en"), ("tdc_en", "div_en"), ("div_en", "dco_en")):
        assert fall[later] - fall[earlier] >= REFERENCE_PS, f"{later} not a cycle after {earlier}, cycles {cycles}"
    assert fall["fbb_en"] == fall["dco_en"], f"fbb_en not with dco_en, cycles {cycles}"
    assert int(dut.bias_en.value), "bias_en dropped in standby"

    # exit
    woken = get_sim_time("ps")
    dut.standby.value = 0
    assert await settle_lock(loop, RELOCK_LIMIT) is not None, "no lock after standby exit"
    await loop.cycles(4)
    rise = edges(changes, "1", woken, get_sim_time("ps"))
    dut._log.info("exit, cycles after dco_en rose: %s",
                  {name: (time - rise["dco_en"]) / REFERENCE_PS for name, time in rise.items()})
    check_start(rise, "exit")


@cocotb.test()
@cocotb.parametrize(direction=["down", "up"])
async def saturated_frequency_error(dut, direction):
    """A frequency error of 55 codes, twice the saturated proportional term, is steered out."""
    corner = copy.deepcopy(corners.typed("tt"))
    if direction == "up":
        # calibration then lands low in its band, so the lock code can rise
        corner["lock_fine"] = 2.0
    loop = await calibrated(dut, corner)
    integ = integrator(dut)
    codes = 55.0 if direction == "up" else -55.0
    assert 8 <= (integ >> FRACTION) + codes <= 119, "the error would reach a hop"
    slope = corner["slope_ppm_k"] * 1e-6 * 4e9 / corner["kdco_hz"]
    loop.plant.set_temperature_step(codes / -slope)
    first = loop.cycle
    await loop.cycles(64)
    taken = await settle_lock(loop, 6000)
    saturated = sum(1 for record in loop.records[first:] if record["tdc"] in (0, 12))
    moved = (integrator(dut) - integ) / (1 << FRACTION)
    dut._log.info("lock after %s cycles, %d saturated, integrator %+.1f codes", taken, saturated, moved)
    assert saturated >= 32, "the error did not hold the tdc in saturation"
    assert taken is not None, "no relock from the frequency error"
    await hold_lock(dut, loop, 200)
    assert abs(moved - codes) < 3, f"integrator moved {moved:+.1f} codes"


@cocotb.test()
async def reference_lost(dut):
    """A reference that stops: ref_lost, lock cleared, integrator held; then relock."""
    loop = await calibrated(dut, corners.typed("tt"))
    integ = integrator(dut)
    loop.reference_on = False
    stopped = loop.cycle
    await loop.cycles(24)
    records = loop.records[stopped:]
    lost = next((record["cycle"] - stopped for record in records if record["ref_lost"]), None)
    assert lost is not None and lost <= 20, f"ref_lost after {lost} cycles"
    assert not int(dut.lock.value), "lock pin set without a reference"
    assert integrator(dut) == integ, "integrator moved without a reference"
    await loop.cycles(40)
    loop.reference_on = True
    back = loop.cycle
    cleared = await loop.until(lambda record: not record["ref_lost"], 10)
    assert cleared is not None, "ref_lost not cleared"
    taken = await settle_lock(loop, RELOCK_LIMIT)
    dut._log.info("ref_lost after %d cycles, cleared after %d, lock after %s", lost, cleared, taken)
    assert taken is not None, "no relock after the reference returned"
    await hold_lock(dut, loop, 100)
    faults = await apb_read(dut, FAULTS)
    assert faults & FAULT_REF_LOST, f"faults {faults:#x}"
    assert loop.cycle - back < RELOCK_LIMIT + 200


@cocotb.test()
async def phase_step_ff(dut):
    """A 50 ps phase step at the ff tdc step keeps lock."""
    loop = await calibrated(dut, corners.typed("ff"))
    await hold_lock(dut, loop, 100)
    loop.reference_shift_ps = 50.0
    first = loop.cycle
    await loop.cycles(200)
    records = loop.records[first:]
    assert any(record["tdc"] in (0, 12) for record in records), "the step did not saturate the tdc"
    assert all(record["lock"] for record in records), "lock dropped after a 50 ps step"
    await hold_lock(dut, loop, 100)


@cocotb.test()
async def registers(dut):
    """APB reset values, read back, errors, fault clearing and the gain override."""
    loop = await start(dut, corners.typed("tt"))
    assert await apb_read(dut, CONTROL) == 0x30
    assert await apb_read(dut, GAIN_SET) == (45 << 16) | 22
    data, error = await apb_read(dut, 0x40, with_error=True)
    assert error and data == 0, "unmapped read without error"
    assert await apb_write(dut, 0x24, 1), "unmapped write without error"

    assert not await apb_write(dut, GAIN_SET, (60 << 16) | 9)
    assert await apb_read(dut, GAIN_SET) == (60 << 16) | 9
    assert not await apb_write(dut, CONTROL, 0x32)
    assert await apb_read(dut, CONTROL) == 0x32 and int(dut.sel3.value) == 1
    await apb_write(dut, CONTROL, 0x30)

    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None and state(dut) == STATE_TRACK
    await loop.cycles(STATUS_LAG)
    gains = await apb_read(dut, GAINS)
    assert gains == (int(dut.rho.value) << 16) | int(dut.alpha.value), f"gains {gains:#x}"
    codes = await apb_read(dut, CODES)
    assert codes & 0x3F == int(dut.coarse.value)

    # the override takes the written gains
    await apb_write(dut, CONTROL, 0x38)
    await loop.cycles(STATUS_LAG)
    assert int(dut.alpha.value) == 9 and int(dut.rho.value) == 60
    assert await apb_read(dut, GAINS) == (60 << 16) | 9
    await apb_write(dut, CONTROL, 0x30)

    # write one to clear a fault; a new calibration from the register
    await apb_write(dut, CONTROL, 0x34)
    await loop.cycles(WRITE_LAG)
    assert state(dut) != STATE_TRACK, "calibrate bit ignored"
    taken = await calibrate(dut, loop, CALIBRATION_LIMIT)
    assert taken is not None and state(dut) == STATE_TRACK
    await loop.cycles(STATUS_LAG)
    faults = await apb_read(dut, FAULTS)
    await apb_write(dut, FAULTS, faults)
    await loop.cycles(STATUS_LAG)
    assert await apb_read(dut, FAULTS) & faults == 0, "faults not cleared"
    status = await apb_read(dut, STATUS)
    assert (status >> 8) & 0xF == STATE_TRACK and status & 0b10000, f"status {status:#x}"
