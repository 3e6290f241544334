import sys
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

import test_preset
import test_search
from harness import ST_FAILURE, ST_MEDIUM_SEARCH, ST_TRACK, cold_start, run_watched
from lockstep import BEFORE_EDGE_PS, REFERENCE_PS, Lockstep
from plant import Plant
from test_search import beyond_every_band, first, log, search_and_lock, search_period_and_duty

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.band_search import BandSearch  # noqa: E402

INPUTS = ["start", "fcw", "phase", "near_edge", "inv_gain"]
OUTPUTS = ["corrected_phase", "active", "medium_phase", "binary", "done", "failed", "coarse_code", "medium_code",
           "fine_code", "integral:s", "load_gain", "gain", "load_ratio", "ratio_load", "ratio_node", "ratio_value"]
REGISTERS = ["search_phase", "fcw_target", "tick", "bit_index", "edge_trial", "phase_last", "near_last", "rate",
             "rate_valid", "sum", "medium_chosen", "ratio_index", "ratio_error:4", "step_flat", "seen_below",
             "seen_above", "error_below:s", "coarse_code", "medium_code", "fine_code", "integral:s", "failed",
             "load_gain", "gain", "load_ratio", "job", "job_step", "mul_count", "multiplicand:s",
             "shift_factor"]

PH_COARSE = 1
PH_MEDIUM = 2
PH_FINE_HIGH = 4
PH_RATIO = 5
PH_SETTLE = 6
JOB_OFFSET = 3
JOB_STEP = 4
JOB_SCALE = 5
GAIN_LOW = 64 << 8
GAIN_HIGH = 0x0FF_FF00
FINE_TOP = 32 << 16


def scenario(test, dut):
    """The body of a case of another module, run here without registering that case again."""
    return test.func(dut)


def band_search(dut):
    return Lockstep(dut.u_band_search, BandSearch(), INPUTS, OUTPUTS, REGISTERS, dut.ckr, "band_search")


def signed_value(signal):
    return signal.value.to_signed()


class Paths:
    """Cycles on which the rarer paths of the search ran, read from the RTL at the twin's sampling point."""

    def __init__(self, dut):
        self.search = dut.u_band_search
        self.clock = dut.ckr
        self.seen = Counter()

    def sample(self):
        search = self.search
        if int(search.rst_n.value) == 0:
            return
        phase = int(search.search_phase.value)
        last = int(search.last.value)
        if int(search.start.value) and int(search.active.value):
            self.seen["start while active"] += 1
        if int(search.start.value) and not int(search.active.value):
            self.seen["start from idle"] += 1
        if int(search.near_edge.value) and int(search.rate_valid.value) and int(search.tick.value) != 2:
            self.seen["count predicted"] += 1
        if int(search.wrapped.value):
            self.seen["count wrapped"] += 1
        if last and phase == PH_COARSE and int(search.edge_trial.value):
            self.seen["edge trial"] += 1
        if last and phase in (PH_COARSE, PH_MEDIUM) and int(search.bit_index.value) == 0:
            if not int(search.below_next.value):
                self.seen["every trial fast"] += 1
            elif not int(search.above_next.value):
                self.seen["every trial slow"] += 1
            elif int(search.lower_nearer.value):
                self.seen["lower code nearer"] += 1
            else:
                self.seen["upper code nearer"] += 1
        if last and phase == PH_FINE_HIGH:
            span = signed_value(search.gain_span)
            if span < GAIN_LOW:
                self.seen["gain floored"] += 1
            elif span > GAIN_HIGH:
                self.seen["gain topped"] += 1
        if phase == PH_RATIO and last:
            chosen = int(search.medium_chosen.value)
            if chosen == 0:
                self.seen["ratio codes from zero"] += 1
            elif chosen > 61:
                self.seen["ratio codes at the top"] += 1
        if phase == PH_SETTLE and not last and int(search.tick.value) < 3:
            if int(search.step_flat.value) or int(search.flat_step.value):
                self.seen["flat step"] += 1
        job_end = int(search.job_end.value)
        job = int(search.job.value)
        if job_end and job == JOB_OFFSET and abs(signed_value(search.shift)) == 0x8000:
            self.seen["shift clamped"] += 1
        if job_end and job == JOB_STEP and (int(search.product_13.value) >> 42) & 0xFFF:
            self.seen["step ratio saturated"] += 1
        if job_end and job == JOB_SCALE:
            scaled = signed_value(search.scaled)
            if scaled < 0 or scaled > 0x0FF_FFFF:
                self.seen["ratio clamped"] += 1
        if phase == PH_SETTLE and last:
            target = signed_value(search.fine_target)
            if target < 0 or target > FINE_TOP:
                self.seen["fine target out of range"] += 1
        if int(search.done.value) and int(search.failed.value):
            self.seen["failed"] += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await FallingEdge(self.clock)
            await Timer(REFERENCE_PS // 2 - BEFORE_EDGE_PS, unit="ps")
            await ReadOnly()
            self.sample()


async def watched(dut, cycles, case, *paths_expected):
    twin = band_search(dut)
    paths = Paths(dut)
    cocotb.start_soon(twin.run(cycles))
    cocotb.start_soon(paths.run(cycles))
    # the twin is compared even where the scenario's own checks fail
    try:
        await case
        failure = None
    except AssertionError as exc:
        failure = exc
    dut._log.info("band_search compared over %d cycles, paths %s", twin.compared, dict(sorted(paths.seen.items())))
    twin.check(least=cycles - 100)
    missing = [name for name in paths_expected if not paths.seen[name]]
    assert not missing, f"paths that never ran: {missing}"
    if failure is not None:
        raise failure


@cocotb.test()
async def cold_start_at_16_slow(dut):
    await watched(dut, 700, search_period_and_duty(dut, "slow", 16))


@cocotb.test()
async def cold_start_at_20_slow(dut):
    await watched(dut, 700, search_period_and_duty(dut, "slow", 20))


@cocotb.test()
async def cold_start_at_16_fast(dut):
    await watched(dut, 700, search_period_and_duty(dut, "fast", 16))


@cocotb.test()
async def cold_start_at_20_fast(dut):
    await watched(dut, 700, search_period_and_duty(dut, "fast", 20))


@cocotb.test()
async def retimer_late_at_20_slow(dut):
    await watched(dut, 700, search_and_lock(dut, "slow", 20, retimer_steps=3.0))


@cocotb.test()
async def retimer_early_at_16_slow(dut):
    await watched(dut, 700, search_and_lock(dut, "slow", 16, retimer_steps=-3.0))


async def word_changed_in_the_medium_search(dut, corner):
    dco = Plant(corner, 20)
    await cold_start(dut, dco, 20)
    before = await run_watched(dut, dco, 120)
    assert before[-1]["state"] == ST_MEDIUM_SEARCH, f"state {before[-1]['state']} when the word changed"
    dut.fcw.value = 16
    dco.fcw = 16
    after = await run_watched(dut, dco, 730)
    log(dut, after, every=10)
    assert after[-1]["searches"] == 2 and after[-1]["losses"] == 0
    assert not any(e["cal_failed"] for e in after)
    assert after[-1]["state"] == ST_TRACK and first(after, lambda e: e["locked"]) is not None, "no lock at 16"
    assert abs(after[-1]["rate"] - 16) < 2 * dco.fine_gain(after[-1]["codes"])


async def word_above_a_clipped_ring(dut, corner):
    # the ring tops out below the word, so the fine trials read the same rate and the gain floors
    dco = Plant(corner, 20, ceiling=19.0)
    await cold_start(dut, dco, 20)
    history = await run_watched(dut, dco, 660)
    log(dut, history, every=10)
    assert not any(e["locked"] for e in history), "lock asserted for a word above the ring"
    assert history[-1]["state"] == ST_FAILURE and history[-1]["cal_failed"]
    assert history[-1]["codes"][:2] == (31, 63), f"codes {history[-1]['codes']} are not the top of the banks"


@cocotb.test()
async def word_beyond_every_band_slow(dut):
    await watched(dut, 1350, beyond_every_band(dut, "slow"), "every trial fast", "every trial slow", "edge trial",
                  "failed")


@cocotb.test()
async def word_beyond_every_band_fast(dut):
    await watched(dut, 690, beyond_every_band(dut, "fast"), "every trial fast", "edge trial", "failed")


@cocotb.test()
async def word_changed_after_a_preset_start_fast(dut):
    await watched(dut, 980, scenario(test_preset.preset_then_word_changed_fast, dut), "start from idle")


@cocotb.test()
async def word_changed_while_locked_slow(dut):
    await watched(dut, 1380, scenario(test_search.word_changed_while_locked_slow, dut), "start from idle")


@cocotb.test()
async def trials_above_8_ghz_fast(dut):
    await watched(dut, 700, scenario(test_search.trials_above_8_ghz_in_search_fast, dut), "count wrapped")


@cocotb.test()
async def falling_medium_step_slow(dut):
    await watched(dut, 640, scenario(test_preset.falling_medium_step_fails_calibration_slow, dut), "flat step",
                  "failed")


@cocotb.test()
async def ratio_trials_below_the_ceiling_slow(dut):
    await watched(dut, 700, scenario(test_search.ratio_seed_at_the_top_of_the_range_slow, dut))


@cocotb.test()
async def word_changed_in_the_medium_search_slow(dut):
    await watched(dut, 880, word_changed_in_the_medium_search(dut, "slow"), "start while active")


@cocotb.test()
async def word_above_a_clipped_ring_slow(dut):
    await watched(dut, 690, word_above_a_clipped_ring(dut, "slow"), "every trial slow", "gain floored",
                  "ratio codes at the top", "flat step", "fine target out of range", "failed")
