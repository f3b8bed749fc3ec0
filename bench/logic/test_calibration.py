# Calibration logic against the offset loop

import json
import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_NS = 500
CODES = 64
MID_CODE = 32
DONE_EDGE = 23
CAL_EDGES = range(16, 23)
SEED = 20251
HOLD_CYCLES = 200

# Loop figures of the bench
STEP_V = 0.4e-3
INTEGRATOR_GAIN = 40.0


def decision(code, offset_v, step_v, gain, comparator_offset_v):
    """Comparator decision at a trial code: 1 while the trimmed offset is still positive."""
    return gain * (offset_v - step_v * (code - (CODES - 1) / 2)) + comparator_offset_v > 0


def expected_code(offset_v, step_v, gain=INTEGRATOR_GAIN, comparator_offset_v=0.0):
    """Final code of the search: the highest code that the comparator still keeps, or 0.

    The comparator keeps every code below the crossing point of the trimmed
    offset, so the search ends at the last whole code under it.
    """
    crossing = (CODES - 1) / 2 + (offset_v + comparator_offset_v / gain) / step_v
    return min(CODES - 1, max(0, math.ceil(crossing) - 1))


def expected_trials(offset_v, step_v, gain=INTEGRATOR_GAIN, comparator_offset_v=0.0):
    """Codes on trim after edges 16 to 23: the priming trial, six bit trials, the result."""
    trials = [MID_CODE]
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        trials.append(trial)
        if decision(trial, offset_v, step_v, gain, comparator_offset_v):
            code = trial
    trials.append(code)
    if code != expected_code(offset_v, step_v, gain, comparator_offset_v):
        raise RuntimeError(f"reference model disagrees with itself at {offset_v:.6g} V")
    return trials


def centre_offset(code, step_v=STEP_V):
    """Offset that puts the comparator's crossing half a step above the code."""
    return step_v * (code + 0.5 - (CODES - 1) / 2)


class Checks:
    """Every comparison with the reference, counted and logged."""

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.count = 0
        self.failed = 0

    def equal(self, what, got, expected):
        self.count += 1
        if got != expected:
            self.failed += 1
            self.dut._log.error("%s: got %s, expected %s", what, got, expected)
        return got == expected

    def record(self):
        path = os.environ.get("LOGIC_TALLY")
        if path:
            with open(path, "a") as tally:
                tally.write(json.dumps({"test": self.test, "checks": self.count,
                                        "failures": self.failed}) + "\n")
        self.dut._log.info("%s: %d checks, %d failed", self.test, self.count, self.failed)
        assert self.failed == 0, f"{self.failed} of {self.count} checks failed"


def read(signal):
    """A signal's value as an integer, or its text when it holds X or Z."""
    value = signal.value
    if not value.is_resolvable:
        return str(value)
    return value.to_unsigned() if len(signal) > 1 else int(value)


def outputs(dut):
    return read(dut.trim), read(dut.cal), read(dut.done)


async def start(dut):
    """Clock running, the loop set up, reset asserted."""
    dut.rstn.value = 0
    dut.trim_load.value = 0
    dut.trim_code.value = 0
    dut.cmp_forced.value = 0
    dut.cmp_value.value = 0
    dut.step_v.value = STEP_V
    dut.integrator_gain.value = INTEGRATOR_GAIN
    dut.comparator_offset_v.value = 0.0
    dut.offset_v.value = 0.0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=True))
    for _ in range(3):
        await RisingEdge(dut.clk)


async def reset(dut, cycles=3):
    """Reset asserted between edges, released 10 ns after a falling edge."""
    await FallingEdge(dut.clk)
    await Timer(10, unit="ns")
    dut.rstn.value = 0
    dut.trim_load.value = 0
    dut.cmp_forced.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    await Timer(10, unit="ns")
    dut.rstn.value = 1


async def search(dut, checks, label, offset_v, comparator_offset_v=0.0, priming_offset_v=None):
    """One search from reset release, checked edge by edge against the reference.

    With priming_offset_v the loop sees that offset during the priming trial
    only, so its decision differs from the one for the first bit.
    """
    dut.offset_v.value = offset_v
    dut.comparator_offset_v.value = comparator_offset_v
    trials = expected_trials(offset_v, STEP_V, comparator_offset_v=comparator_offset_v)
    seen_trim, done_edge, cal_edges = [], None, []
    for edge in range(1, DONE_EDGE + 3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        trim, cal, done = outputs(dut)
        if cal == 1:
            cal_edges.append(edge)
        if done == 1 and done_edge is None:
            done_edge = edge
        if edge >= CAL_EDGES.start:
            seen_trim.append(trim)
        if priming_offset_v is not None and edge == CAL_EDGES.start:
            await Timer(1, unit="ns")
            dut.offset_v.value = priming_offset_v
            await FallingEdge(dut.clk)
            await Timer(1, unit="ns")
            primed = decision(MID_CODE, priming_offset_v, STEP_V, INTEGRATOR_GAIN, comparator_offset_v)
            checks.equal(f"{label}: priming decision", read(dut.cmp), int(primed))
            dut.offset_v.value = offset_v

    checks.equal(f"{label}: done edge", done_edge, DONE_EDGE)
    checks.equal(f"{label}: cal edges", cal_edges, list(CAL_EDGES))
    checks.equal(f"{label}: trial codes", seen_trim[:len(trials)], trials)
    checks.equal(f"{label}: final code", seen_trim[-1], trials[-1])
    return seen_trim[-1]


async def hold(dut, checks, label, expected, cycles=HOLD_CYCLES, seed=SEED):
    """Outputs held while the comparator output and the offset keep changing."""
    generator = random.Random(seed)
    await FallingEdge(dut.clk)
    dut.cmp_forced.value = 1
    changed = None
    for cycle in range(cycles):
        dut.cmp_value.value = generator.getrandbits(1)
        dut.offset_v.value = generator.uniform(-20e-3, 20e-3)
        await RisingEdge(dut.clk)
        await ReadOnly()
        if changed is None and outputs(dut) != expected:
            changed = (cycle, outputs(dut))
        await FallingEdge(dut.clk)
    dut.cmp_forced.value = 0
    checks.equal(f"{label}: first change in {cycles} cycles", changed, None)


@cocotb.test()
async def offsets_across_range(dut):
    """Every code's centre and its two edges, then random offsets."""
    checks = Checks(dut, "offsets_across_range")
    await start(dut)
    cases = []
    for code in range(CODES):
        cases.append(centre_offset(code))
    for code in range(0, CODES, 9):
        cases.append(centre_offset(code) + 0.499 * STEP_V)
        cases.append(centre_offset(code) - 0.499 * STEP_V)
    generator = random.Random(SEED)
    cases += [generator.uniform(-33 * STEP_V, 33 * STEP_V) for _ in range(24)]

    for index, offset_v in enumerate(cases):
        await reset(dut)
        code = await search(dut, checks, f"offset {offset_v * 1e3:+.4f} mV", offset_v)
        if index % 16 == 0:
            dut._log.info("case %d of %d: offset %+.4f mV, code %d", index + 1, len(cases), offset_v * 1e3, code)

    dut._log.info("comparator offset cases")
    for comparator_offset_v in (-30e-3, 12e-3, 45e-3):
        offset_v = generator.uniform(-25 * STEP_V, 25 * STEP_V)
        await reset(dut)
        await search(dut, checks, f"offset {offset_v * 1e3:+.4f} mV, comparator {comparator_offset_v * 1e3:+.1f} mV",
                     offset_v, comparator_offset_v=comparator_offset_v)
    checks.record()


@cocotb.test()
async def range_ends(dut):
    """Offsets at and beyond both ends of the trim range end at 0 or 63 and stay there."""
    checks = Checks(dut, "range_ends")
    await start(dut)
    cases = [(centre_offset(0), 0), (centre_offset(63), 63),
             (centre_offset(0) - 3 * STEP_V, 0), (centre_offset(63) + 3 * STEP_V, 63),
             (-0.5, 0), (0.5, 63)]
    for number, (offset_v, code) in enumerate(cases):
        label = f"offset {offset_v * 1e3:+.3f} mV"
        checks.equal(f"{label}: reference end code", expected_code(offset_v, STEP_V), code)
        await reset(dut)
        await search(dut, checks, label, offset_v)
        await hold(dut, checks, label, (code, 0, 1), seed=SEED + number)
        dut._log.info("%s: code %d held", label, code)
    checks.record()


@cocotb.test()
async def priming_trial_dropped(dut):
    """A priming decision opposite to the first bit's one leaves the result unchanged."""
    checks = Checks(dut, "priming_trial_dropped")
    await start(dut)
    generator = random.Random(SEED + 100)
    cases = [centre_offset(40), centre_offset(20), centre_offset(32), centre_offset(31)]
    cases += [generator.uniform(-30 * STEP_V, 30 * STEP_V) for _ in range(6)]
    for offset_v in cases:
        first = decision(MID_CODE, offset_v, STEP_V, INTEGRATOR_GAIN, 0.0)
        priming_offset_v = -0.02 if first else 0.02
        label = f"offset {offset_v * 1e3:+.4f} mV, priming {priming_offset_v * 1e3:+.0f} mV"
        await reset(dut)
        code = await search(dut, checks, label, offset_v, priming_offset_v=priming_offset_v)
        dut._log.info("%s: code %d", label, code)
    checks.record()


@cocotb.test()
async def done_after_release(dut):
    """Done on the 23rd rising edge wherever in the cycle reset is released."""
    checks = Checks(dut, "done_after_release")
    await start(dut)
    offset_v = centre_offset(45)
    for delay_ns in (1, 120, 249, 260, 380, 499):
        await FallingEdge(dut.clk)
        dut.rstn.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk)
        await Timer(delay_ns, unit="ns")
        dut.rstn.value = 1
        await search(dut, checks, f"release {delay_ns} ns after a rising edge", offset_v)
        dut._log.info("release %d ns after a rising edge checked", delay_ns)
    checks.record()


@cocotb.test()
async def code_held_after_done(dut):
    """The code holds for many cycles after done while the comparator toggles."""
    checks = Checks(dut, "code_held_after_done")
    await start(dut)
    for number, code in enumerate((5, 27, 32, 58)):
        label = f"code {code}"
        await reset(dut)
        await search(dut, checks, label, centre_offset(code))
        await hold(dut, checks, label, (code, 0, 1), cycles=HOLD_CYCLES, seed=SEED + 200 + number)
        dut._log.info("%s held for %d cycles", label, HOLD_CYCLES)
    checks.record()


async def load(dut, checks, label, code, previous):
    """Load a code through the override and read it back on trim.

    The outputs before the request passes the synchroniser are checked
    against previous, unless a search is still running (None).
    """
    await FallingEdge(dut.clk)
    dut.trim_code.value = code
    dut.trim_load.value = 1
    seen = []
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append(outputs(dut))
    if previous is not None:
        checks.equal(f"{label}: outputs before the synchroniser passes", seen[:2], [previous] * 2)
    checks.equal(f"{label}: read back on the third edge", seen[2], (code, 0, 1))

    # Hold the request a while, then drop it
    for _ in range(5):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.trim_load.value = 0
    await hold(dut, checks, f"{label}, request dropped", (code, 0, 1), cycles=60, seed=SEED + code)


@cocotb.test()
async def override(dut):
    """Codes loaded after done, in mid-search and during the wait, then a new search."""
    checks = Checks(dut, "override")
    await start(dut)

    # Load after a finished search
    await reset(dut)
    await search(dut, checks, "before override", centre_offset(12))
    previous = (12, 0, 1)
    for code in (0, 63, 21, 42, 32):
        await load(dut, checks, f"load {code} after done", code, previous)
        previous = (code, 0, 1)
        dut._log.info("code %d loaded and held", code)

    # Load in mid-search and during the wait
    for edges, code in ((19, 9), (5, 50), (15, 33)):
        await reset(dut)
        dut.offset_v.value = centre_offset(60)
        for _ in range(edges - 1):
            await RisingEdge(dut.clk)
        await load(dut, checks, f"load {code} after edge {edges}", code, None)
        dut._log.info("code %d loaded after edge %d", code, edges)

    # Search again after reset
    await reset(dut)
    await search(dut, checks, "search after override", centre_offset(47))
    checks.record()


@cocotb.test()
async def override_timing(dut):
    """A request held through reset release lands on the fifth edge; one between edges is lost."""
    checks = Checks(dut, "override_timing")
    await start(dut)

    # Hold the request through reset release
    await reset(dut)
    dut.rstn.value = 0
    dut.offset_v.value = centre_offset(50)
    dut.trim_code.value = 11
    dut.trim_load.value = 1
    await FallingEdge(dut.clk)
    await Timer(10, unit="ns")
    dut.rstn.value = 1
    seen = []
    for _ in range(5):
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append(outputs(dut))
    checks.equal("request through release: before the code lands", seen[:4], [(MID_CODE, 0, 0)] * 4)
    checks.equal("request through release: fifth edge", seen[4], (11, 0, 1))
    await FallingEdge(dut.clk)
    dut.trim_load.value = 0
    await hold(dut, checks, "request through release, dropped", (11, 0, 1), cycles=40, seed=SEED + 11)

    # Pulse the request between two rising edges after a search
    await reset(dut)
    code = await search(dut, checks, "search before a short pulse", centre_offset(50))
    await FallingEdge(dut.clk)
    await Timer(50, unit="ns")
    dut.trim_code.value = 7
    dut.trim_load.value = 1
    await Timer(100, unit="ns")
    dut.trim_load.value = 0
    await hold(dut, checks, "pulse between edges", (code, 0, 1), cycles=20, seed=SEED + 7)
    dut._log.info("pulse between edges ignored, code %d held", code)
    checks.record()


@cocotb.test()
async def reset_mid_search(dut):
    """Reset at every stage of a search returns every output to its reset state."""
    checks = Checks(dut, "reset_mid_search")
    await start(dut)
    generator = random.Random(SEED + 300)
    for edges in (3, 15, 16, 17, 19, 21, 22, 23, 30):
        first_v = generator.uniform(-30 * STEP_V, 30 * STEP_V)
        second_v = generator.uniform(-30 * STEP_V, 30 * STEP_V)
        label = f"reset after edge {edges}"
        await reset(dut)
        dut.offset_v.value = first_v
        for _ in range(edges):
            await RisingEdge(dut.clk)
        await Timer(100, unit="ns")
        dut.rstn.value = 0
        await Timer(1, unit="ns")
        checks.equal(f"{label}: outputs in reset", outputs(dut), (MID_CODE, 0, 0))
        for _ in range(3):
            await RisingEdge(dut.clk)
        await ReadOnly()
        checks.equal(f"{label}: outputs held in reset", outputs(dut), (MID_CODE, 0, 0))
        await FallingEdge(dut.clk)
        await Timer(10, unit="ns")
        dut.rstn.value = 1
        code = await search(dut, checks, f"{label}, new search", second_v)
        dut._log.info("%s: new search ended at code %d", label, code)
    checks.record()
