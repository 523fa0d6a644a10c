# ---------------------------------------------------------------------------
# ctrl_bench.py    gemlin_ctrl closed around the phase-domain model
# ---------------------------------------------------------------------------

import json
import math
import os
import traceback
import zlib
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from gemlin import loop
from gemlin.model import FAST_PATTERNS, NEAR_WINDOW, Parameters, Plant

HOST_PERIOD_NS = 20
LOCK_LIMIT     = 2e-6        # the specification's lock time
STATIC_LIMIT   = 40e-12      # the specification's static phase error
FREQUENCIES    = (400e6, 500e6, 560e6)
GUARD_LOW      = 2 / 3
GUARD_HIGH     = 4 / 3

# Sample noise of every case: the largest jitter estimate at tap4 (2.48 ps
# rms) rounded up to 3 ps for the sampler's aperture, which no run has
# measured yet.
SAMPLE_NOISE   = 3e-12

# controller timing, in ref/4 cycles
SYNC           = 2           # flops of every synchroniser
SEARCH_STEP    = 16
SEARCH_WAIT    = 8
GUARD_CYCLES   = 12
GUARD_WAIT     = 4
VOTES          = 8
MAJORITY       = 5
LOSS_RUN       = 4           # samples of a window flag or a failed guard that end lock

# register addresses and control bits
CONTROL, BAND_VALUE, BIAS_COUNT, SETTLE_COUNT, LOCK_COUNT, TIMEOUT_COUNT, STATUS, START_COUNT, LOSS_COUNT = range(9)
ENABLE, RESTART, AUTO_RESEARCH, BAND_OVERRIDE, CLEAR_LOST = 1, 2, 4, 8, 16

# sequencer states
IDLE, BIAS, SEARCH, GUARD, START, SETTLE, ACQUIRE, LOCKED, FAIL = range(9)

# reset values of the counts, in ref/4 cycles; loss is the run of near low that ends lock
DEFAULTS = dict(bias=16, settle=20, lock=32, timeout=256, start=4, loss=32)

# Bounds in ref/4 cycles. cal_fail at a band end comes after the guard, the
# start level, settling, the run at the band end and the flag's synchroniser;
# a new search after a loss needs the loss run, bias start and a synchroniser.
OUT_OF_BAND_CYCLES = GUARD_CYCLES + DEFAULTS["start"] + DEFAULTS["settle"] + LOSS_RUN + SYNC
RESEARCH_CYCLES    = LOSS_RUN + DEFAULTS["bias"] + SYNC

# scripted samples, one value a ref/4 cycle
SEARCH_FAST  = (0, 0, 1, 1)  # 2T/3 to T
SEARCH_SLOW  = (0, 1, 1, 0)  # T to 4T/3
GUARD_PASS   = (0, 1, 1, 0)  # T to 4T/3
GUARD_FAIL   = (0, 1, 0, 1)  # 1.5T to 2T
SCRIPTS      = {4: (1, 0, 1, 0, 1, 0, 1, 0), 5: (1, 1, 0, 1, 0, 1, 0, 1)}
SPLIT_RUNS   = 12


class Inputs(NamedTuple):
    """What the bench drives into the controller in one reference cycle."""
    s:      tuple
    near:   int
    win_hi: int
    win_lo: int


@dataclass
class Controls:
    en:     int
    preset: int
    start:  int
    band:   int
    locked: int
    state:  int


@dataclass
class Status:
    locked:   int
    lost:     int
    cal_fail: int
    band:     int
    state:    int
    near:     int

    @classmethod
    def decode(cls, word):
        return cls(word & 1, (word >> 1) & 1, (word >> 2) & 1, (word >> 3) & 31, (word >> 8) & 15,
                   (word >> 12) & 1)


# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------

def parameter_sets():
    """Corner sets named in GEMLIN_PARAMETERS, else the plan's design values."""
    paths = [path for path in os.environ.get("GEMLIN_PARAMETERS", "").split(os.pathsep) if path]
    if not paths:
        return [("plan", Parameters.plan())]
    sets = [Parameters.load(path) for path in paths]
    return [(parameters.corner, parameters) for parameters in sets]


def line_delay(parameters, band, vdiff, period):
    plant = Plant(parameters, period)
    plant.vdiff = vdiff
    return plant.delay(band)


def expected_band(parameters, period):
    """Highest band whose line is shorter than the period at Vdiff = 0."""
    shorter = [band for band in range(32) if line_delay(parameters, band, 0.0, period) < period]
    return max(shorter) if shorter else 0


def band_fits(parameters, band, period, tolerance=0.01):
    """The search's band, allowing for a neighbour within the tolerance of the period."""
    below = band == 0 or line_delay(parameters, band, 0.0, period) < (1 + tolerance) * period
    above = band == 31 or line_delay(parameters, band + 1, 0.0, period) > (1 - tolerance) * period
    return below and above


def static_low(parameters, ratio):
    """The same corner with every node static low beyond ratio, the worst case for a search."""
    return replace(parameters, loss=[{"ratio": ratio, "levels": [0, 0, 0, 0]}])


def period_at(parameters, band, ratio):
    """Period at which the band's line is ratio periods long at Vdiff = 0."""
    period = 2e-9
    for _ in range(4):
        period = line_delay(parameters, band, 0.0, period) / ratio
    return period


def too_fast(samples):
    return tuple(samples) in FAST_PATTERNS


def guard_ok(samples):
    return not samples[0] and samples[2]


def case_seed(case):
    return zlib.crc32(case.encode())


def after(cycles):
    return "none" if cycles is None else "after %g ref/4 cycles" % cycles


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Bench:

    def __init__(self, dut):
        self.dut = dut
        self.checks = []
        self.lock_times = []
        self.case = None
        self.plant = None
        self.history = []
        self.history_case = None
        self.edges = []
        self.shown = []
        self.windows = []
        self.release = 0
        self.hook = None
        self.script = None
        self.tick = Event()
        self.task = None

    # -- checks --------------------------------------------------------------

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append(dict(case=self.case, check=name, passed=passed, detail=str(detail)))
        self.dut._log.info("%s %s: %s %s", "pass" if passed else "MISS", self.case, name, detail)
        return passed

    # -- reference and plant -------------------------------------------------

    def controls(self):
        dut = self.dut
        values = (dut.en.value, dut.preset.value, dut.start.value, dut.band.value,
                  dut.locked.value, dut.u_seq.state.value)
        if not all(value.is_resolvable for value in values):
            raise RuntimeError("unknown controller output at cycle %d" % len(self.history))
        return Controls(*(int(value) for value in values))

    async def reference(self):
        dut = self.dut
        period = self.plant.period
        while True:
            running = self.plant.period is not None
            if running:
                period = self.plant.period
            controls = self.controls()
            index = len(self.history)
            prescale = dut.prescale.value
            if running and prescale.is_resolvable and int(prescale) == 1:
                self.edges.append(index)
            if self.hook:
                self.hook(index, controls)
            observation = self.plant.step(controls.band, controls.preset, controls.start, controls.en)
            inputs = Inputs(observation.s, observation.near, observation.win_hi, observation.win_lo)
            if self.script:
                inputs = inputs._replace(**(self.script(index, controls) or {}))
            self.shown.append(inputs)
            self.history.append((controls, observation, period))
            self.tick.set()
            self.tick.clear()

            whole = round(period * 1e12)
            if running:
                dut.ref_clk.value = 1
            await Timer(whole // 2, unit="ps")
            dut.ref_clk.value = 0
            dut.s.value = sum(level << k for k, level in enumerate(inputs.s))
            dut.win_hi.value = inputs.win_hi
            dut.win_lo.value = inputs.win_lo
            dut.ref_ok.value = observation.ref_ok
            dut.near.value = inputs.near
            await Timer(whole - whole // 2, unit="ps")

    async def cycles(self, count):
        target = len(self.history) + count
        while len(self.history) < target:
            await self.tick.wait()

    async def until(self, condition, limit):
        """Runs reference cycles until condition(controls) holds; the cycle index, or None."""
        for _ in range(limit):
            await self.cycles(1)
            if condition(self.history[-1][0]):
                return len(self.history) - 1
        return None

    # -- register port -------------------------------------------------------

    async def write(self, addr, value):
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.addr.value = addr
        dut.wdata.value = value
        dut.wr.value = 1
        await FallingEdge(dut.hclk)
        dut.wr.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.addr.value = addr
        await RisingEdge(dut.hclk)
        await ReadOnly()
        value = dut.rdata.value
        await FallingEdge(dut.hclk)
        if not value.is_resolvable:
            raise RuntimeError("unknown read data at address %d" % addr)
        return int(value)

    async def status(self):
        # two host cycles let the status synchronisers follow the ref/4 domain
        await FallingEdge(self.dut.hclk)
        await FallingEdge(self.dut.hclk)
        return Status.decode(await self.read(STATUS))

    # -- start of a case -----------------------------------------------------

    async def start(self, case, parameters, frequency, writes=()):
        """Both resets, the given register writes, then rst_n released."""
        dut = self.dut
        self.finish()
        self.case = case
        if self.task:
            self.task.cancel()
        self.hook = None
        self.script = None
        dut.rst_n.value = 0
        dut.hrst_n.value = 0
        dut.ref_clk.value = 0
        dut.ref_ok.value = 0
        dut.s.value = 0
        dut.win_hi.value = 0
        dut.win_lo.value = 0
        dut.near.value = 0
        dut.wr.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        await Timer(5, unit="ns")

        self.plant = Plant(parameters, 1.0 / frequency, noise=SAMPLE_NOISE, seed=case_seed(case))
        self.history = []
        self.history_case = case
        self.edges = []
        self.shown = []
        self.task = cocotb.start_soon(self.reference())
        await self.cycles(4)
        dut.hrst_n.value = 1

        # hrst_n is released through a two-flop synchroniser on hclk
        for _ in range(3):
            await FallingEdge(dut.hclk)
        for addr, value in writes:
            await self.write(addr, value)
        await self.cycles(2)
        dut.rst_n.value = 1
        self.release = len(self.history)

    # -- ref/4 edges ---------------------------------------------------------

    def next_edge(self):
        """Number of the ref/4 edge that captures what the bench drives in the present cycle.

        The bench drives its inputs at the reference's falling edge, after
        the rising edge of the present cycle, so the next ref/4 edge
        captures them.
        """
        return len(self.edges)

    def captured(self, m):
        """Inputs that ref/4 edge m captured, those driven in the cycle before it."""
        return self.shown[self.edges[m] - 1]

    def edge_before(self, index):
        """The ref/4 edge whose outputs the controls show first at history index, or None."""
        return next((m for m, edge in enumerate(self.edges) if edge == index - 1), None)

    def since_reset(self, index):
        return sum(entry[2] for entry in self.history[self.release:index + 1])

    def states(self, first=0, last=None):
        return [entry[0].state for entry in self.history[first:last]]

    def never_locked(self, first=0):
        return not any(entry[0].locked for entry in self.history[first:])

    def first(self, condition, start=0):
        """First history index from start whose controls meet condition, or None."""
        return next((i for i in range(start, len(self.history)) if condition(self.history[i][0])), None)

    # -- votes ---------------------------------------------------------------

    def vote_windows(self):
        """Every complete search step and guard of the history, with the count its vote was shown.

        A vote at a ref/4 edge takes the synchronised sample, which is what the
        bench drove SYNC edges before. The decision is the trial bit after the
        step, or the state after the guard.
        """
        edges = self.edges
        states = [self.history[i][0].state for i in edges]
        bands = [self.history[i][0].band for i in edges]

        def count(first, reading):
            return sum(bool(reading(self.captured(m - SYNC).s)) for m in range(first, first + VOTES))

        windows = []
        for m in range(SYNC, len(edges)):
            if states[m] == SEARCH and states[m - 1] == BIAS:
                for step in range(5):
                    first = m + step * SEARCH_STEP
                    decision = first + SEARCH_STEP
                    if decision >= len(edges) or any(state != SEARCH for state in states[first:decision]) \
                            or states[decision] != (SEARCH if step < 4 else GUARD):
                        break
                    windows.append(dict(case=self.history_case, kind="search", band=bands[first],
                                        count=count(first + SEARCH_WAIT, too_fast),
                                        decision=bool(bands[decision] >> (4 - step) & 1)))
            elif states[m] == GUARD and states[m - 1] in (BIAS, SEARCH):
                decision = m + GUARD_CYCLES
                if decision < len(edges) and all(state == GUARD for state in states[m:decision]) \
                        and states[decision] in (START, FAIL):
                    windows.append(dict(case=self.history_case, kind="guard", band=bands[m],
                                        count=count(m + GUARD_WAIT, guard_ok),
                                        decision=states[decision] == START))
        return windows

    def finish(self):
        """Checks every vote of the history's case against the samples it was shown."""
        if not self.history_case:
            return
        case, self.case = self.case, self.history_case
        windows = self.vote_windows()
        self.windows += windows
        self.check("votes seen", windows, "%d votes" % len(windows))
        rules = (("search", "5 of 8 too fast keep the bit", ("cleared", "kept")),
                 ("guard", "5 of 8 guard patterns pass", ("failed", "passed")))
        for kind, rule, outcomes in rules:
            votes = [window for window in windows if window["kind"] == kind]
            if not votes:
                continue
            wrong = ["band %d shown %d of 8, %s" % (window["band"], window["count"], outcomes[window["decision"]])
                     for window in votes if window["decision"] != (window["count"] >= MAJORITY)]
            split = sum(0 < window["count"] < VOTES for window in votes)
            self.check("%s votes, %s" % (kind, rule), not wrong,
                       "%d votes, %d split%s" % (len(votes), split, "; " + ", ".join(wrong) if wrong else ""))
        self.case = case
        self.history_case = None


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

async def lock_from_reset(bench, name, parameters, frequency, writes=()):
    """Cold start; returns the index of the first locked cycle, or None."""
    await bench.start(name, parameters, frequency, writes)
    return await bench.until(lambda c: c.locked, 4000)


def release_checks(bench, period, start_count=DEFAULTS["start"]):
    history = bench.history
    releases = [i for i in range(1, len(history))
                if history[i - 1][0].preset and not history[i][0].preset]
    if not bench.check("released once", len(releases) == 1, "%d releases" % len(releases)):
        return
    release = releases[0]
    raised = max(i for i in range(release) if not history[i][0].start) + 1
    held = release - raised
    bench.check("start held before release", held >= 4 * start_count,
                "%d reference cycles with start high" % held)
    error = history[release][1].error
    bench.check("line short by less than half a period at release", -period / 2 < error < 0,
                "error %.1f ps, period %.1f ps" % (error * 1e12, period * 1e12))
    bench.check("guard passed before release", GUARD in bench.states(0, release),
                "states %s" % sorted(set(bench.states(0, release))))


def same_search(bench, first, second):
    """Two searches agree, or part at a trial whose votes the sample noise split."""
    if first == second:
        return True
    bit = (first ^ second).bit_length() - 1
    trial = first >> (bit + 1) << (bit + 1) | 1 << bit
    return any(window["kind"] == "search" and window["band"] == trial and 0 < window["count"] < VOTES
               for window in bench.vote_windows())


def lock_cycle(bench):
    """First cycle after which locked stays high to the end of the history, or None."""
    index = len(bench.history)
    while index and bench.history[index - 1][0].locked:
        index -= 1
    return index if index < len(bench.history) else None


def phase_at_lock(bench, index):
    error = bench.history[index][1].error
    bench.check("phase error at lock", abs(error) <= STATIC_LIMIT, "%.2f ps" % (error * 1e12))


async def cold_start(bench, corner, parameters, frequency):
    name = "cold start %s %d MHz" % (corner, round(frequency / 1e6))
    period = 1.0 / frequency
    first = await lock_from_reset(bench, name, parameters, frequency)
    if not bench.check("locked", first is not None):
        return
    await bench.cycles(400)
    bench.check("lock held", all(entry[0].locked for entry in bench.history[first:]))
    locked = lock_cycle(bench)
    if not bench.check("locked at the end", locked is not None):
        return
    seconds = bench.since_reset(locked)
    bench.lock_times.append(dict(corner=corner, frequency_hz=frequency, seconds=seconds))
    bench.check("lock time within the limit", seconds <= LOCK_LIMIT, "%.3f us" % (seconds * 1e6))
    phase_at_lock(bench, locked)

    want = expected_band(parameters, period)
    band = bench.history[locked][0].band
    bench.check("band of the search", band_fits(parameters, band, period), "band %d, expected %d" % (band, want))
    release_checks(bench, period)

    error = bench.history[-1][1].error
    bench.check("static error", abs(error) <= STATIC_LIMIT, "%.2f ps" % (error * 1e12))
    status = await bench.status()
    bench.check("status", status.locked and not status.lost and not status.cal_fail and status.band == band
                and status.near, status)


async def slow_loop(bench, parameters):
    """Ten times the loop capacitance: the counts end long before the phase settles."""
    slow = replace(parameters, capacitance=10 * parameters.capacitance)
    writes = [(TIMEOUT_COUNT, 1023)]
    first = await lock_from_reset(bench, "slow loop, ten times the capacitance", slow, 500e6, writes)
    if not bench.check("locked", first is not None):
        return
    await bench.cycles(400)
    locked = lock_cycle(bench)
    if not bench.check("locked at the end", locked is not None):
        return
    phase_at_lock(bench, locked)
    released = next(i for i, entry in enumerate(bench.history) if not entry[0].preset)
    counts = 4 * (DEFAULTS["settle"] + DEFAULTS["lock"])
    bench.check("lock waits for the phase", locked - released > 2 * counts,
                "%d reference cycles after release, counts %d" % (locked - released, counts))


def research_name(research):
    return "re-search %s" % ("on" if research else "off")


async def out_of_band(bench, name, parameters, period, research, cal_fail_cycles=6000):
    control = ENABLE | (AUTO_RESEARCH if research else 0)
    await bench.start(name, parameters, 1.0 / period, [(CONTROL, control)])
    failed = await bench.until(lambda c: c.state == FAIL, cal_fail_cycles)
    bench.check("cal_fail", failed is not None)

    # a band end or the guard raises cal_fail long before the timeout would
    searched = bench.first(lambda c: c.state == SEARCH)
    ended = None if searched is None else bench.first(lambda c: c.state != SEARCH, searched)
    cycles = None if failed is None or ended is None else (failed - ended) / 4
    bench.check("cal_fail within %d cycles of the search's end" % OUT_OF_BAND_CYCLES,
                cycles is not None and cycles <= OUT_OF_BAND_CYCLES, after(cycles))

    await bench.cycles(400)
    bench.check("lock never asserted", bench.never_locked())
    if failed is not None:
        bench.check("cal_fail held", all(state == FAIL for state in bench.states(failed)))
    status = await bench.status()
    bench.check("status", status.cal_fail and not status.locked, status)
    return bench.history[failed][0].band if failed is not None else None


async def below_every_band(bench, corner, parameters, research=False):
    """Band 31 reads short; the loop pins beyond win_hi, or the guard fails."""
    suffix = "%s, %s" % (corner, research_name(research))
    top = line_delay(parameters, 31, 0.0, 1 / 400e6)
    at_flag = line_delay(parameters, 31, parameters.flag_high, 1 / 400e6)
    first = line_delay(parameters, 16, 0.0, 1 / 400e6)

    # the first trial must still read short (above T/2) for the search to reach band 31
    longest = min(top / GUARD_LOW, 2 * first)
    if at_flag < longest:
        period = math.sqrt(at_flag * longest)
        band = await out_of_band(bench, "below every band, window flag %s" % suffix, parameters, period, research)
        bench.check("search ends at band 31", band == 31, "band %s" % band)
    else:
        bench.case = "below every band, window flag %s" % suffix
        bench.check("case possible", False, "no period between band 31 at win_hi and the guard or T/2 at band 16")

    period = top / 0.4
    await out_of_band(bench, "below every band, line under half a period %s" % suffix, parameters, period, research)

    # after cal_fail an in-band reference does not lock until restart
    bench.plant.period = 1 / 500e6
    await bench.cycles(1500)
    bench.check("no lock before restart", bench.never_locked())
    await bench.write(CONTROL, ENABLE | RESTART | (AUTO_RESEARCH if research else 0))
    locked = await bench.until(lambda c: c.locked, 4000)
    bench.check("lock after restart", locked is not None)


async def above_every_band(bench, corner, parameters, research=False):
    """Band 0 reads long: within the guard but beyond win_lo, and between 1.6T and 2T."""
    suffix = "%s, %s" % (corner, research_name(research))
    bottom = line_delay(parameters, 0, 0.0, 1 / 560e6)
    at_flag = line_delay(parameters, 0, parameters.flag_low, 1 / 560e6)
    if at_flag > bottom / GUARD_HIGH:
        period = math.sqrt(at_flag * bottom / GUARD_HIGH)
        band = await out_of_band(bench, "above every band, window flag %s" % suffix, parameters, period, research)
        bench.check("search ends at band 0", band == 0, "band %s" % band)
    else:
        bench.case = "above every band, window flag %s" % suffix
        bench.check("case possible", False, "band 0 reaches the guard's edge within the window")

    band = await out_of_band(bench, "above every band, band 0 at 1.8T %s" % suffix, parameters, bottom / 1.8,
                             research)
    bench.check("search ends at band 0", band == 0, "band %s" % band)
    bench.check("never released", all(entry[0].preset for entry in bench.history[bench.release:]))


async def reference_stops(bench, parameters):
    locked = await lock_from_reset(bench, "reference stops after lock", parameters, 500e6)
    if not bench.check("locked", locked is not None):
        return
    await bench.cycles(50)
    bench.plant.period = None
    stop = len(bench.history)
    await bench.cycles(100)
    after = bench.history[stop + 3:]
    bench.check("locked clears", not any(entry[0].locked for entry in after))
    status = await bench.status()
    bench.check("lost sets while stopped", status.lost and not status.locked, status)

    bench.plant.period = 1 / 500e6
    relocked = await bench.until(lambda c: c.locked, 4000)
    bench.check("lock after the reference returns", relocked is not None)
    status = await bench.status()
    bench.check("lost stays set", status.lost, status)
    await bench.write(CONTROL, ENABLE | CLEAR_LOST)
    status = await bench.status()
    bench.check("clear_lost", not status.lost and status.locked, status)


async def short_dropout(bench, parameters):
    """A reference gap shorter than a host cycle still reports the loss."""
    locked = await lock_from_reset(bench, "short reference gap", parameters, 500e6)
    if not bench.check("locked", locked is not None):
        return
    await bench.cycles(50)
    bench.plant.period = None
    await bench.cycles(2)
    bench.plant.period = 1 / 500e6
    relocked = await bench.until(lambda c: c.locked, 4000)
    bench.check("lock after the gap", relocked is not None)
    status = await bench.status()
    bench.check("lost sets", status.lost, status)


async def start_near_2t(bench, parameters):
    """A band at 1.3T at Vdiff = 0, inside the guard, kicked at release so that the line starts near 2T.

    Beyond 1.5T at release, the detector pairs each reference edge with the
    tap edge two periods back, so the loop pulls the line towards 2T.
    """
    band = 8
    period = line_delay(parameters, band, 0.0, 1 / 500e6) / 1.3
    bench.case = "line started near 2T"
    steps = [parameters.pump_vdiff[-1] * k / 200 for k in range(201)]
    vdiff = next((v for v in steps if line_delay(parameters, band, v, period) >= 1.6 * period), None)
    if not bench.check("1.6T within the pump range", vdiff is not None):
        return
    bench.dut._log.info("band %d at 1.3T, kicked to Vdiff = %.3f V", band, vdiff)

    def kick(index, controls):
        if index and bench.history[index - 1][0].preset and not controls.preset:
            bench.plant.vdiff = vdiff

    writes = [(BAND_VALUE, band), (CONTROL, ENABLE | BAND_OVERRIDE)]
    await bench.start("line started near 2T", parameters, 1 / period, writes)
    bench.hook = kick
    failed = await bench.until(lambda c: c.state == FAIL, 5000)
    bench.check("cal_fail after the timeout", failed is not None)
    bench.check("lock never asserted", bench.never_locked())
    released = [entry[1] for entry in bench.history if not entry[0].preset]
    guard = [not entry.s[0] and entry.s[2] for entry in released[-100:]]
    bench.check("guard fails at the end", released and not any(guard),
                "line at %.3fT" % (bench.plant.delay(band) / period))


# ---------------------------------------------------------------------------
# Cases with scripted near, window flags and guard
# ---------------------------------------------------------------------------

QUALIFYING = dict(s=GUARD_PASS, near=1, win_hi=0, win_lo=0)
DROPS      = {"near": dict(near=0), "win_hi": dict(win_hi=1), "win_lo": dict(win_lo=1),
              "guard": dict(s=GUARD_FAIL)}
RUNS_AFTER = 100          # ref/4 edges watched after the last scripted drop


class EdgeScript:
    """The controller's inputs scripted by ref/4 edge once it has spent WAIT edges in ACQUIRE.

    Until then near is held low, so that no sample counts towards lock. From
    edge start on every sample qualifies (guard pattern, near high, no window
    flag), except where a drop replaces some inputs: drops are (first edge
    after start, edges, kind), and a kind of DROPS names what they replace.
    """

    WAIT = 6

    def __init__(self, bench, drops=()):
        self.bench = bench
        self.drops = list(drops)
        self.start = None

    def __call__(self, index, controls):
        m = self.bench.next_edge()
        if self.start is None and controls.state == ACQUIRE:
            self.start = m + self.WAIT
        if self.start is None or m < self.start:
            return dict(near=0)
        inputs = dict(QUALIFYING)
        for first, length, kind in self.drops:
            if first <= m - self.start < first + length:
                inputs.update(DROPS[kind])
        return inputs

    def last(self):
        return max([first + length for first, length, _ in self.drops], default=0)


def output_edges(bench, first_index):
    """ref/4 edges at which locked rose or fell, from history index first_index on."""
    changes = []
    for index in range(max(first_index, 1), len(bench.history)):
        if bench.history[index][0].locked != bench.history[index - 1][0].locked:
            changes.append((bench.edge_before(index), bench.history[index][0].locked))
    return changes


async def scripted_lock(bench, name, parameters, drops=(), lock=None, loss=None, expect=()):
    """Inputs scripted by ref/4 edge in the searched band; the edges where locked changes against expect.

    expect lists (edge after the script's start, level) of every change of
    locked; the specification's latencies give them. lock and loss, when
    given, are written to the lock and loss-run registers first.
    """
    writes = [(BAND_VALUE, expected_band(parameters, 1 / 500e6)), (CONTROL, ENABLE | BAND_OVERRIDE)]
    writes += [(LOCK_COUNT, lock)] if lock is not None else []
    writes += [(LOSS_COUNT, loss)] if loss is not None else []
    await bench.start(name, parameters, 500e6, writes)
    script = EdgeScript(bench, drops)
    bench.script = script
    started = await bench.until(lambda c: script.start is not None, 4000)
    if not bench.check("script started in ACQUIRE", started is not None):
        return
    last = max([edge for edge, _ in expect] + [script.last()]) + RUNS_AFTER
    while bench.next_edge() < script.start + last:
        await bench.cycles(4)
    seen = [(edge - script.start, level) for edge, level in output_edges(bench, started)]
    bench.check("locked changes at the exact edges", seen == list(expect),
                "edges after the script's start, with the level: seen %s, expected %s" % (seen, list(expect)))
    status = await bench.status()
    lost = any(level == 0 for _, level in expect)
    bench.check("sticky loss bit", status.lost == lost, status)


async def scripted_cases(bench, parameters):
    """Exact latencies of lock and loss from scripted samples, and drops one sample short of each run.

    The specification's latencies: locked rises SYNC ref/4 edges after the
    edge that captures the lock count's last sample of an unbroken run of
    qualifying samples, and falls SYNC edges after the one that captures the
    last sample of a run of LOSS_RUN faults (window flag or failed guard) or
    of loss-count samples of near low. A sample that does not qualify clears
    the lock count.
    """
    lock, loss = DEFAULTS["lock"], DEFAULTS["loss"]
    rises = lambda first, count=lock: (first + count + SYNC - 1, 1)
    falls = lambda first, count: (first + count + SYNC - 1, 0)

    await scripted_lock(bench, "lock latency, default lock count", parameters, expect=[rises(0)])
    await scripted_lock(bench, "lock latency, lock count 7 written", parameters, lock=7, expect=[rises(0, 7)])
    await scripted_lock(bench, "near drop in the middle of the lock count", parameters,
                        drops=[(lock // 2, 1, "near")], expect=[rises(lock // 2 + 1)])
    await scripted_lock(bench, "window flag in the middle of the lock count", parameters,
                        drops=[(5, 1, "win_lo")], expect=[rises(6)])

    after = lock + 30
    short = [(after, LOSS_RUN - 1, "win_hi"), (after + 20, LOSS_RUN - 1, "win_lo"),
             (after + 40, LOSS_RUN - 1, "guard"), (after + 60, loss - 1, "near")]
    await scripted_lock(bench, "drops one sample short of each run after lock", parameters, drops=short,
                        expect=[rises(0)])

    for kind in ("win_hi", "win_lo", "guard"):
        await scripted_lock(bench, "loss from %s after lock, then lock again" % kind, parameters,
                            drops=[(after, LOSS_RUN, kind)],
                            expect=[rises(0), falls(after, LOSS_RUN), rises(after + LOSS_RUN)])
    for count in (None, 12):
        run = loss if count is None else count
        name = "loss from near low alone after lock, loss run %s" % ("default" if count is None else
                                                                    "%d written" % count)
        await scripted_lock(bench, name, parameters, loss=count, drops=[(after, run + 10, "near")],
                            expect=[rises(0), falls(after, run), rises(after + run + 10)])


# ---------------------------------------------------------------------------
# Supply steps and a sustained phase error on the model
# ---------------------------------------------------------------------------

SUPPLY_STEP  = 20e-3       # the step after lock that must not drop it (architecture, section 4)
SUPPLY_RAMP  = 10e-9       # the step's rise or fall time
STEP_WATCH   = 800         # reference cycles watched after the step
ERROR_OFFSET = 3 * NEAR_WINDOW


def near_runs(bench, first_edge):
    """Lengths of the runs of near low that the ref/4 edges captured from first_edge on."""
    runs, run = [], 0
    for m in range(first_edge, len(bench.edges)):
        if bench.captured(m).near:
            runs.append(run)
            run = 0
        else:
            run += 1
    return [length for length in runs + [run] if length]


async def supply_step(bench, corner, parameters, frequency, step):
    """A supply step after lock, with the line following vdd by the corner's measured sensitivity."""
    name = "supply step %+.0f mV after lock %s %d MHz" % (step * 1e3, corner, round(frequency / 1e6))
    locked = await lock_from_reset(bench, name, parameters, frequency)
    if not bench.check("locked", locked is not None):
        return
    await bench.cycles(100)
    first = len(bench.history)
    edge = bench.next_edge()
    ramp = max(1, math.ceil(SUPPLY_RAMP * frequency))

    def supply(index, controls):
        bench.plant.supply = step * min(1.0, (index - first + 1) / ramp)

    bench.hook = supply
    await bench.cycles(STEP_WATCH)
    errors = [entry[1].error for entry in bench.history[first:]]
    largest = max(errors, key=abs)
    runs = near_runs(bench, edge)
    bench.check("lock held through the step", all(entry[0].locked for entry in bench.history[locked:]),
                "tap4 moved to %.1f ps, line %.2f ps/mV; longest run of near low %d ref/4 cycles, loss run %d"
                % (largest * 1e12, parameters.supply_sensitivity * 1e9, max(runs, default=0), DEFAULTS["loss"]))
    status = await bench.status()
    bench.check("sticky loss bit clear", status.locked and not status.lost, status)


async def sustained_error(bench, corner, parameters, offset):
    """A phase error that the detector does not see: loss exactly a loss run after near stays low."""
    name = "sustained phase error %+.0f ps after lock %s" % (offset * 1e12, corner)
    locked = await lock_from_reset(bench, name, parameters, 500e6)
    if not bench.check("locked", locked is not None):
        return
    await bench.cycles(100)
    first = bench.next_edge()
    bench.plant.offset = offset
    fell = await bench.until(lambda c: not c.locked, 4 * (DEFAULTS["loss"] + 100))
    if not bench.check("lock drops", fell is not None):
        return
    fall = bench.edge_before(fell)
    # the last sample that the sequencer saw before the fall, and its run of near low
    last = fall - SYNC
    begin = last
    while begin > first and not bench.captured(begin - 1).near:
        begin -= 1
    faults = [m for m in range(begin, last + 1)
              if bench.captured(m).win_hi or bench.captured(m).win_lo or not guard_ok(bench.captured(m).s)]
    bench.check("lock drops exactly after the loss run", not bench.captured(last).near and not faults
                and fall - begin == DEFAULTS["loss"] + SYNC - 1,
                "near low from edge %d, lock fell at edge %d (%d edges), faults at %s, tap4 error %.1f ps"
                % (begin - first, fall - first, fall - begin, faults, bench.history[fell][1].error * 1e12))
    await bench.cycles(400)
    bench.check("no lock while the error lasts", not any(entry[0].locked for entry in bench.history[fell:]))
    status = await bench.status()
    bench.check("sticky loss bit set", status.lost and not status.locked, status)


async def stuck_minimum(bench, parameters):
    period = 1 / 500e6
    locked = await lock_from_reset(bench, "line stuck at its minimum", parameters, 500e6)
    if not bench.check("locked", locked is not None):
        return
    bench.plant.stuck_delay = line_delay(parameters, 0, parameters.pump_vdiff[0], period)
    stuck = len(bench.history)
    lost = await bench.until(lambda c: not c.locked, 100)
    bench.check("lock drops", lost is not None and lost - stuck <= 4 * 8, "after %s cycles" % (
        None if lost is None else lost - stuck))
    failed = await bench.until(lambda c: c.state == FAIL, 2000)
    bench.check("cal_fail after the timeout", failed is not None)
    bench.check("never relocked", not any(entry[0].locked for entry in bench.history[stuck + 40:]))
    status = await bench.status()
    bench.check("status", status.lost and status.cal_fail, status)


async def lost_edges(bench, corner, parameters):
    """The first trial (band 16) near 2T, where every node has lost its edges and reads low."""
    period = max(line_delay(parameters, 16, 0.0, 1 / 500e6) / 2.1, line_delay(parameters, 0, 0.0, 1 / 500e6) / 0.9)
    variant = static_low(parameters, 1.6)
    name = "trial band loses its edges %s %d MHz" % (corner, round(1e-6 / period))
    locked = await lock_from_reset(bench, name, variant, 1 / period)
    first = next((entry for entry in bench.history if entry[0].state == SEARCH), None)
    bench.check("first trial has no edges", first is not None and math.isnan(first[1].error)
                and first[1].s == (0, 0, 0, 0), "s %r" % (first[1].s if first else None,))
    if not bench.check("locked", locked is not None):
        return
    band = bench.history[locked][0].band
    want = expected_band(variant, period)
    bench.check("band of the search", band_fits(variant, band, period), "band %d, expected %d" % (band, want))


async def window_loss(bench, parameters, research):
    name = "window flag loss, re-search %s" % ("on" if research else "off")
    control = ENABLE | (AUTO_RESEARCH if research else 0)
    locked = await lock_from_reset(bench, name, parameters, 500e6, [(CONTROL, control)])
    if not bench.check("locked", locked is not None):
        return
    band = bench.history[locked][0].band
    await bench.cycles(50)

    # a reference step to another band, beyond this band's reach, holds a window flag
    here = 1 / 500e6
    longest = line_delay(parameters, band, parameters.flag_high, here)
    shortest = line_delay(parameters, band, parameters.flag_low, here)
    slower = [b for b in range(32) if line_delay(parameters, b, 0.0, here) > 1.05 * longest]
    faster = [b for b in range(32) if line_delay(parameters, b, 0.0, here) < 0.95 * shortest]
    if not bench.check("other band beyond reach", slower or faster):
        return
    target = min(slower) if slower else max(faster)
    period = 1.02 * line_delay(parameters, target, 0.0, here)
    bench.plant.period = period
    step = len(bench.history)
    lost = await bench.until(lambda c: not c.locked, 2000)
    if not bench.check("lock drops", lost is not None):
        return
    status = await bench.status()
    bench.check("lost sets", status.lost, status)

    if research:
        relocked = await bench.until(lambda c: c.locked, 4000)
        bench.check("new search", SEARCH in bench.states(lost))
        searched = bench.first(lambda c: c.state == SEARCH, lost)
        cycles = None if searched is None else (searched - lost) / 4
        bench.check("new search within %d cycles of the loss" % RESEARCH_CYCLES,
                    cycles is not None and cycles <= RESEARCH_CYCLES, after(cycles))
        if bench.check("lock after the new search", relocked is not None):
            new = bench.history[relocked][0].band
            want = expected_band(parameters, period)
            bench.check("band of the new search", band_fits(parameters, new, period),
                        "band %d, expected %d" % (new, want))
    else:
        failed = await bench.until(lambda c: c.state == FAIL, 2000)
        bench.check("no new search", SEARCH not in bench.states(step))
        bench.check("cal_fail after the timeout", failed is not None)
        bench.check("lock never again", not any(entry[0].locked for entry in bench.history[lost:]))


async def register_port(bench, parameters):
    period = 1 / 500e6
    name = "restart and band override"
    locked = await lock_from_reset(bench, name, parameters, 500e6)
    if not bench.check("locked", locked is not None):
        return
    band = bench.history[locked][0].band
    await bench.cycles(50)

    override = max(band - 1, 0)
    await bench.write(BAND_VALUE, override)
    await bench.write(CONTROL, ENABLE | BAND_OVERRIDE | RESTART)
    mark = len(bench.history)
    relocked = await bench.until(lambda c: c.locked and c.band == override, 4000)
    bench.check("lock in the override band", relocked is not None, "band %d" % override)
    bench.check("no search under override", SEARCH not in bench.states(mark))
    status = await bench.status()
    bench.check("restart is no loss", not status.lost, status)

    await bench.write(CONTROL, ENABLE | RESTART)
    mark = len(bench.history)
    await bench.until(lambda c: not c.locked, 100)
    relocked = await bench.until(lambda c: c.locked, 4000)
    bench.check("search after restart", SEARCH in bench.states(mark))
    if bench.check("lock after restart", relocked is not None):
        new = bench.history[relocked][0].band
        bench.check("band of the search", same_search(bench, band, new), "band %d, expected %d" % (new, band))

    await bench.write(CONTROL, 0)
    idle = await bench.until(lambda c: c.state == IDLE and not c.en, 200)
    bench.check("disable", idle is not None)
    await bench.write(CONTROL, ENABLE)
    relocked = await bench.until(lambda c: c.locked, 4000)
    bench.check("lock after enable", relocked is not None)

    # the transistor loop run's counts: lock must come before the shortest such run's step
    counts = dict(bias=loop.BIAS_COUNT, start=loop.START_COUNT, settle=loop.SETTLE_COUNT, lock=loop.LOCK_COUNT)
    writes = [(BAND_VALUE, band), (CONTROL, ENABLE | BAND_OVERRIDE), (BIAS_COUNT, counts["bias"]),
              (START_COUNT, counts["start"]), (SETTLE_COUNT, counts["settle"]), (LOCK_COUNT, counts["lock"])]
    locked = await lock_from_reset(bench, "band override from reset, loop run counts", parameters, 500e6, writes)
    if bench.check("locked", locked is not None):
        cycles = locked - bench.release
        shortest = loop.RELEASE_BY + loop.LEAST_WINDOW + loop.LOCK_CYCLES
        bench.check("lock before the loop run's step", cycles <= shortest,
                    "%d reference cycles from reset, step at edge %d at the earliest" % (cycles, shortest))
        bench.check("no search", SEARCH not in bench.states())
        release_checks(bench, period, start_count=counts["start"])
    status = await bench.status()
    registers = [await bench.read(addr) for addr in range(9)]
    bench.check("registers read back",
                registers[:6] == [ENABLE | BAND_OVERRIDE, band, counts["bias"], counts["settle"], counts["lock"], 256]
                and registers[7] == counts["start"] and registers[8] == DEFAULTS["loss"], registers)


async def lock_timeout(bench, parameters, research):
    """Override to a band that reaches the period only beyond the window flag."""
    name = "lock timeout, re-search %s" % ("on" if research else "off")
    frequency = 500e6
    band = min(expected_band(parameters, 1 / frequency) + 2, 30)
    period = 0.985 * line_delay(parameters, band, parameters.flag_low, 1 / frequency)
    ratio = line_delay(parameters, band, 0.0, period) / period
    bench.case = name
    if not bench.check("case possible", ratio < GUARD_HIGH, "line at %.3fT" % ratio):
        return
    timeout = 100
    control = ENABLE | BAND_OVERRIDE | (AUTO_RESEARCH if research else 0)
    writes = [(BAND_VALUE, band), (TIMEOUT_COUNT, timeout), (CONTROL, control)]
    await bench.start(name, parameters, 1 / period, writes)

    release = await bench.until(lambda c: not c.preset, 2000)
    if not bench.check("released", release is not None):
        return
    if research:
        # the override band is tried again after every timeout
        searched = await bench.until(lambda c: c.state == BIAS, 4 * timeout + 40)
        bench.check("new start after the timeout", searched is not None)
    else:
        failed = await bench.until(lambda c: c.state == FAIL, 4 * timeout + 40)
        if bench.check("cal_fail after the timeout", failed is not None):
            cycles = (failed - release) / 4
            bench.check("timeout count", abs(cycles - timeout) <= 2, "%.1f ref/4 cycles" % cycles)
    bench.check("lock never asserted", bench.never_locked())


async def lock_time_only(bench, parameters, frequency):
    first = await lock_from_reset(bench, "lock time", parameters, frequency)
    if not bench.check("locked", first is not None):
        return
    await bench.cycles(400)
    locked = lock_cycle(bench)
    if bench.check("locked at the end", locked is not None):
        phase_at_lock(bench, locked)
        bench.lock_times.append(dict(corner=parameters.corner, frequency_hz=frequency,
                                     seconds=bench.since_reset(locked)))


async def restarts(bench, control, runs):
    """Restarts after each decision of the guard; the number of runs that came back to bias start."""
    for run in range(runs):
        if await bench.until(lambda c: c.state == GUARD, 2000) is None:
            return run
        if await bench.until(lambda c: c.state != GUARD, 200) is None:
            return run
        await bench.write(CONTROL, control | RESTART)
        if await bench.until(lambda c: c.state == BIAS, 200) is None:
            return run
    return runs


async def split_search(bench, corner, parameters):
    """A trial band's line at the period, so that the sample noise splits that trial's votes."""
    band = max(expected_band(parameters, 1 / 500e6), 1)
    period = period_at(parameters, band, 1.0)
    name = "split votes, search with band %d at the period %s" % (band, corner)
    await bench.start(name, parameters, 1 / period)
    offset = line_delay(parameters, band, 0.0, period) - period
    bench.check("line at the period", abs(offset) < SAMPLE_NOISE / 10, "%.3f ps" % (offset * 1e12))
    runs = await restarts(bench, ENABLE, SPLIT_RUNS)
    bench.check("searches", runs == SPLIT_RUNS, "%d of %d" % (runs, SPLIT_RUNS))


async def split_guard(bench, corner, parameters):
    """An override band whose line lies at 4T/3, the guard's edge, so that the noise splits its votes."""
    band = min(range(32), key=lambda b: abs(period_at(parameters, b, GUARD_HIGH) - 2e-9))
    period = period_at(parameters, band, GUARD_HIGH)
    name = "split votes, guard with band %d at 4T/3 %s" % (band, corner)
    control = ENABLE | BAND_OVERRIDE
    await bench.start(name, parameters, 1 / period, [(BAND_VALUE, band), (CONTROL, control)])
    offset = line_delay(parameters, band, 0.0, period) - GUARD_HIGH * period
    bench.check("line at 4T/3", abs(offset) < SAMPLE_NOISE / 10, "%.3f ps" % (offset * 1e12))
    runs = await restarts(bench, control, SPLIT_RUNS)
    bench.check("guards", runs == SPLIT_RUNS, "%d of %d" % (runs, SPLIT_RUNS))


def scripted(sequence, state, first, second, band=None):
    """Samples of a periodic sequence, one value a ref/4 cycle, while the controller is in state."""
    def samples(index, controls):
        if controls.state != state or (band is not None and controls.band != band):
            return None
        return dict(s=first if sequence[index // 4 % len(sequence)] else second)
    return samples


async def threshold_search(bench, parameters, fast):
    """The first trial shown exactly fast of any eight ref/4 samples as too fast."""
    name = "search vote at %d of 8 too fast" % fast
    await bench.start(name, parameters, 500e6)
    bench.script = scripted(SCRIPTS[fast], SEARCH, SEARCH_FAST, SEARCH_SLOW, band=16)
    stepped = await bench.until(lambda c: c.state == SEARCH and c.band != 16, 1000)
    if not bench.check("first step ended", stepped is not None):
        return
    await bench.cycles(8)
    band = bench.history[stepped][0].band
    window = next((window for window in bench.vote_windows() if window["kind"] == "search"), None)
    shown = window and window["band"] == 16 and window["count"]
    bench.check("first trial shown %d of 8" % fast, shown == fast, "shown %s" % shown)
    if fast >= MAJORITY:
        bench.check("bit kept at %d of 8" % fast, band >> 4 & 1, "band %d after the first step" % band)
    else:
        bench.check("bit cleared at %d of 8" % fast, not band >> 4 & 1, "band %d after the first step" % band)


async def threshold_guard(bench, parameters, passing):
    """The guard shown exactly passing of any eight ref/4 samples as its pattern."""
    name = "guard vote at %d of 8 passing" % passing
    band = expected_band(parameters, 1 / 500e6)
    await bench.start(name, parameters, 500e6, [(BAND_VALUE, band), (CONTROL, ENABLE | BAND_OVERRIDE)])
    bench.script = scripted(SCRIPTS[passing], GUARD, GUARD_PASS, GUARD_FAIL)
    decided = await bench.until(lambda c: c.state not in (IDLE, BIAS, GUARD), 1000)
    if not bench.check("guard decided", decided is not None):
        return
    await bench.cycles(8)
    state = bench.history[decided][0].state
    window = next((window for window in bench.vote_windows() if window["kind"] == "guard"), None)
    shown = window and window["count"]
    bench.check("guard shown %d of 8" % passing, shown == passing, "shown %s" % shown)
    if passing >= MAJORITY:
        bench.check("guard passes at %d of 8" % passing, state == START, "state %d" % state)
    else:
        bench.check("cal_fail at %d of 8" % passing, state == FAIL, "state %d" % state)
        status = await bench.status()
        bench.check("status", status.cal_fail and not status.locked, status)


def split_checks(bench):
    """The split cases must have shown the controller a 4:4 and a 5:3 vote."""
    bench.case = "split votes, all corners"
    counts = [window["count"] for window in bench.windows if window["case"].startswith("split votes")]
    seen = {count: counts.count(count) for count in range(VOTES + 1) if count in counts}
    bench.check("a 4:4 vote", 4 in seen, "counts %s" % seen)
    bench.check("a 5:3 vote", 5 in seen, "counts %s" % seen)


# ---------------------------------------------------------------------------
# Test
# ---------------------------------------------------------------------------

def plan():
    sets = parameter_sets()
    cases = []
    for corner, parameters in sets:
        cases += [(cold_start, corner, parameters, frequency) for frequency in FREQUENCIES]
        cases += [(below_every_band, corner, parameters, research) for research in (False, True)]
        cases += [(above_every_band, corner, parameters, research) for research in (False, True)]
        cases += [(lost_edges, corner, parameters), (split_search, corner, parameters),
                  (split_guard, corner, parameters)]
        cases += [(supply_step, corner, parameters, frequency, sign * SUPPLY_STEP)
                  for frequency in FREQUENCIES for sign in (-1, 1)]
        cases += [(sustained_error, corner, parameters, sign * ERROR_OFFSET) for sign in (1, -1)]
    # the typical corner's set for the cases that run once, else the first
    typical = next((parameters for corner, parameters in sets if corner.startswith("tt")), sets[0][1])
    cases += [(reference_stops, typical), (short_dropout, typical), (start_near_2t, typical),
              (stuck_minimum, typical), (window_loss, typical, True), (window_loss, typical, False),
              (register_port, typical), (lock_timeout, typical, False), (lock_timeout, typical, True),
              (slow_loop, typical), (scripted_cases, typical)]
    cases += [(threshold_search, typical, fast) for fast in sorted(SCRIPTS)]
    cases += [(threshold_guard, typical, passing) for passing in sorted(SCRIPTS)]
    return sets, cases


@cocotb.test()
async def closed_loop(dut):
    results = Path(os.environ["GEMLIN_RESULTS"])
    Clock(dut.hclk, HOST_PERIOD_NS, unit="ns").start()
    bench = Bench(dut)

    frequency = os.environ.get("GEMLIN_FREQUENCY")
    if frequency:
        sets = parameter_sets()
        cases = [(lock_time_only, sets[0][1], float(frequency))]
    else:
        sets, cases = plan()
    if not os.environ.get("GEMLIN_PARAMETERS"):
        dut._log.info("parameters: Parameters.plan(), the plan's design values, while tests/cases holds no corner set")

    for case in cases:
        try:
            await case[0](bench, *case[1:])
        except Exception as error:
            bench.check("case ran", False, "%s: %s" % (type(error).__name__, error))
            dut._log.error(traceback.format_exc())
    bench.finish()
    if bench.task:
        bench.task.cancel()
    if not frequency:
        split_checks(bench)

    results.write_text(json.dumps(dict(
        parameters=[dict(name=name, corner=parameters.corner, run=parameters.run) for name, parameters in sets],
        checks=bench.checks,
        lock_times=bench.lock_times,
        votes=bench.windows,
        complete=True), indent=1) + "\n")
