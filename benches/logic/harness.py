import heapq
import math

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.corners import DIVIDE
from model.plant import Plant

REFERENCE_PS = 8000
# the TDC word reaches the logic at the arrival that the flow's constraints take
TDC_SETTLE_PS = 1550
# DIV edges of the next period that come before its code load (REF falling or
# later) depend only on the present state, so they are placed a period early.
# That lets a DIV tree skew move them ahead of the REF edge.
EARLY_PS = 4000
LEVELS = 8
PCLK_PERIOD_NS = 20

# register map of rtl/regs.sv
CONTROL = 0x00
STATUS = 0x04
CODES = 0x08
GAINS = 0x0C
GAIN_SET = 0x10
BAND_STEPS = 0x14
RESPONSE = 0x18
FAULTS = 0x1C

STATE_TRACK = 6
STATE_STANDBY = 12


class Loop:
    """The logic closed around the plant, one reference period at a time."""

    def __init__(self, dut, corner, seed=1, skew_ps=0.0, jitter_ps=0.0, dither_ratio=1.0):
        self.dut = dut
        self.corner = corner
        self.dither_ratio = dither_ratio
        self.reference_shift_ps = 0.0
        self.plant = Plant(corner, seed=seed, coarse=32, fine=64)
        self.plant.set_enable(False)
        self.rng = np.random.default_rng(seed + 1000)
        self.skew_ps = skew_ps
        self.jitter_ps = jitter_ps
        self.reference_on = True
        self.events = []
        self.order = 0
        self.now = 0
        self.cycle = 0
        self.predicted = False
        self.records = []
        self.missed_edges = 0

    # events
    def push(self, time_ps, kind, value=None):
        heapq.heappush(self.events, (int(round(time_ps)), self.order, kind, value))
        self.order += 1

    def div_edge(self, time_ps, half_ps):
        if self.jitter_ps:
            time_ps += self.rng.normal(0.0, self.jitter_ps)
        time_ps += self.skew_ps
        if time_ps <= self.now:
            self.missed_edges += 1
            return
        self.push(time_ps, "div", 1)
        self.push(time_ps + half_ps, "div", 0)

    def early_edges(self):
        """DIV edges of the next period before EARLY_PS, from the present count and frequency."""
        plant = self.plant
        if not plant.enabled or plant.restarted:
            return []
        frequency = plant.frequency()
        period_ps = DIVIDE * 1e12 / frequency
        edge = ((math.floor(plant.count / DIVIDE) + 1) * DIVIDE - plant.count) / frequency * 1e12
        edges = []
        while edge < EARLY_PS:
            edges.append(edge)
            edge += period_ps
        return edges

    def step(self, start_ps):
        dut = self.dut
        coarse = int(dut.coarse.value)
        fine = int(dut.fine.value)
        dco = int(dut.dco_en.value)
        div = int(dut.div_en.value)
        tdc_on = int(dut.tdc_en.value)
        level = int(dut.dither.value)
        self.plant.set_enable(bool(dco and div))
        # the dither cell delays REF at the TDC's start by its level, about the middle one
        dither_ps = (level - LEVELS // 2) * self.dither_ratio * self.corner["tdc_step_ps"] / LEVELS
        self.plant.set_reference_delay(self.reference_shift_ps + dither_ps)
        self.plant.set_codes(coarse, fine)
        predicted = self.predicted
        result = self.plant.step()

        if self.reference_on:
            word = result["q"] if result["valid"] and tdc_on and div else 0
            self.push(start_ps + TDC_SETTLE_PS, "q", word)

        half_ps = DIVIDE * 0.5e12 / result["frequency_hz"] if result["frequency_hz"] else REFERENCE_PS / 2
        for edge in result["div_edges_ps"]:
            if predicted and edge < EARLY_PS:
                continue
            self.div_edge(start_ps + edge, half_ps)
        early = self.early_edges()
        for edge in early:
            self.div_edge(start_ps + REFERENCE_PS + edge, half_ps)
        self.predicted = bool(early) or (self.plant.enabled and not self.plant.restarted)

        self.records.append({
            "cycle": self.cycle,
            "reference": self.reference_on,
            "tdc": result["tdc"] if result["valid"] else None,
            "phase_ps": result["phase_ps"] + dither_ps if result["valid"] else None,
            "wake_error_ps": result["wake_error_ps"],
            "coarse": coarse,
            "fine": fine,
            "frequency_hz": result["frequency_hz"],
            "lock": int(dut.lock.value),
            "ref_lost": int(dut.ref_lost.value),
            "cal_fail": int(dut.cal_fail.value),
            "dco_en": dco,
            "div_en": div,
            "fbb_en": int(dut.fbb_en.value),
            "tdc_en": tdc_on,
            "out_en": int(dut.out_en.value),
            "integ": int(dut.filter.integ.value),
        })

    async def run(self):
        """Reference edges, conversions and DIV edges for as long as the test lasts."""
        dut = self.dut
        while True:
            start_ps = self.cycle * REFERENCE_PS
            if self.reference_on:
                self.push(start_ps, "ref", 1)
                self.push(start_ps + REFERENCE_PS // 2, "ref", 0)
            self.push(start_ps + 1, "step", start_ps)
            end_ps = start_ps + REFERENCE_PS
            while self.events and self.events[0][0] < end_ps:
                time_ps, _, kind, value = heapq.heappop(self.events)
                if time_ps > self.now:
                    await Timer(time_ps - self.now, unit="ps")
                    self.now = time_ps
                if kind == "ref":
                    dut.ref_clk.value = value
                elif kind == "div":
                    dut.div_clk.value = value
                elif kind == "q":
                    dut.q.value = value
                elif kind == "step":
                    self.step(value)
            if end_ps > self.now:
                await Timer(end_ps - self.now, unit="ps")
                self.now = end_ps
            self.cycle += 1

    # test helpers
    async def cycles(self, count):
        await Timer(count * REFERENCE_PS, unit="ps")

    async def until(self, predicate, limit):
        """Wait up to limit cycles for predicate(last record); the cycles waited, or None."""
        first = self.cycle
        while self.cycle - first < limit:
            await Timer(REFERENCE_PS, unit="ps")
            if self.records and predicate(self.records[-1]):
                return self.cycle - first
        return None

    def window(self, count):
        return self.records[-count:]


async def start(dut, corner, seed=1, skew_ps=0.0, jitter_ps=0.0, dither_ratio=1.0):
    """Reset the logic, start the clocks and the loop; return the Loop."""
    dut.rst_n.value = 0
    dut.presetn.value = 0
    dut.standby.value = 0
    dut.q.value = 0
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_NS, unit="ns").start())
    loop = Loop(dut, corner, seed=seed, skew_ps=skew_ps, jitter_ps=jitter_ps, dither_ratio=dither_ratio)
    cocotb.start_soon(loop.run())
    await loop.cycles(3)
    dut.rst_n.value = 1
    dut.presetn.value = 1
    return loop


async def apb_write(dut, address, data):
    await FallingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.penable.value = 0
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    error = int(dut.pslverr.value)
    await FallingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return error


async def apb_read(dut, address, with_error=False):
    await FallingEdge(dut.pclk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    dut.penable.value = 0
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    data = int(dut.prdata.value)
    error = int(dut.pslverr.value)
    await FallingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return (data, error) if with_error else data


async def calibrate(dut, loop, limit=40000):
    """Wait for calibration to end in tracking or in cal_fail; the cycles taken, or None."""
    return await loop.until(lambda record: record["cal_fail"]
                            or int(dut.control.state.value) == STATE_TRACK, limit)


async def settle_lock(loop, limit):
    return await loop.until(lambda record: record["lock"], limit)


def phase_span_steps(loop, count):
    phases = [record["phase_ps"] for record in loop.window(count)]
    if any(phase is None for phase in phases):
        return math.inf
    step = loop.corner["tdc_step_ps"]
    return max(abs(phase) for phase in phases) / step
