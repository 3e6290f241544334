import sys
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

import test_acquire as acquire_cases
import test_normaliser as normaliser_cases
import test_preset as preset_cases
import test_search as search_cases
from harness import run_watched
from lockstep import BEFORE_EDGE_PS, REFERENCE_PS, Lockstep

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.phase_detect import PhaseDetect  # noqa: E402
from ostrel.model.logic.tdc_decode import TdcDecode  # noqa: E402

# the twins run until the case ends
UNBOUNDED = 10**7
ERROR_HIGH = (1 << 19) - 1
ERROR_LOW = -(1 << 19)
INVERTED = 0xAAAA_AAAA


class ResetFromTop:
    """An instance with no reset port, seen with the reset of the logic around it."""

    def __init__(self, instance, reset):
        self.instance = instance
        self.rst_n = reset

    def __getattr__(self, name):
        return getattr(self.instance, name)


def tdc_decode(dut):
    return Lockstep(ResetFromTop(dut.u_tdc_decode, dut.rst_sync_n), TdcDecode(),
                    ["word"], ["position:3", "valid", "rising"], [], dut.ckr, "tdc_decode")


def phase_detect(dut):
    return Lockstep(dut.u_phase_detect, PhaseDetect(),
                    ["align", "acquire", "track", "fcw", "position:3", "valid", "rising", "count", "inv_period",
                     "high_steps", "dither_steps", "use_corrected", "corrected_phase"],
                    ["error:s", "phase_step:s", "phase_valid", "slip", "settled", "count_phase", "near_edge"],
                    ["ref_phase", "dco_phase", "slip_last", "slip_run"],
                    dut.ckr, "phase_detect")


# branches of the two modules seen over the whole module, counted in cycles
seen = Counter()

BRANCHES = ("no edge", "rising edge first", "falling then rising", "half period", "dither", "reading below zero",
            "guard after a rising edge", "guard after a falling edge", "aligned on the count",
            "aligned on the corrected phase", "acquiring", "predicted", "tracked", "slip", "slip run restarted",
            "resync up", "resync down", "saturated high", "saturated low", "settled", "bubble", "three edges")


def signed_value(signal):
    value = int(signal.value)
    width = len(signal)
    return value - (1 << width) if value >> (width - 1) else value


def branches_now(dut):
    detect = dut.u_phase_detect
    decode = dut.u_tdc_decode
    valid = int(detect.valid.value)
    rising = int(detect.rising.value)
    align = int(detect.align.value)
    track = int(detect.track.value)
    running = align or track
    edge = valid & 1
    error_full = signed_value(detect.error_full)
    offset = signed_value(detect.slip_offset)
    resync = int(detect.resync.value)
    names = {
        "no edge": running and not edge,
        "rising edge first": running and edge and rising & 1,
        "falling then rising": running and edge and not rising & 1 and valid & 2,
        "half period": running and edge and not rising & 1 and not valid & 2,
        "dither": running and edge and int(detect.dither_steps.value) != 0,
        "reading below zero": running and signed_value(detect.steps_seen) < 0,
        "guard after a rising edge": int(detect.near_edge.value) and rising & 1,
        "guard after a falling edge": int(detect.near_edge.value) and not rising & 1,
        "aligned on the count": align and not int(detect.use_corrected.value),
        "aligned on the corrected phase": align and int(detect.use_corrected.value),
        "acquiring": int(detect.acquire.value) and edge,
        "predicted": track and not edge,
        "tracked": track and edge and not int(detect.acquire.value),
        "slip": int(detect.slip.value),
        "slip run restarted": int(detect.slip.value) and int(detect.slip_run.value) != 0
                              and int(detect.run_next.value) == 1,
        "resync up": resync and offset > 0,
        "resync down": resync and offset < 0,
        "saturated high": running and error_full > ERROR_HIGH,
        "saturated low": running and error_full < ERROR_LOW,
        "settled": running and int(detect.settled.value),
        "bubble": int(decode.clean.value) != int(decode.level.value),
        "three edges": int(decode.valid.value) == 7,
    }
    return [name for name, hit in names.items() if hit]


async def count_branches(dut):
    while True:
        await FallingEdge(dut.ckr)
        await Timer(REFERENCE_PS // 2 - BEFORE_EDGE_PS, unit="ps")
        await ReadOnly()
        if int(dut.u_phase_detect.rst_n.value):
            seen.update(branches_now(dut))


async def watched(dut, case, *args, **kwargs):
    """A case with both twins beside their instances, checked over every cycle it runs."""
    twins = [tdc_decode(dut), phase_detect(dut)]
    for twin in twins:
        cocotb.start_soon(twin.run(UNBOUNDED))
    cocotb.start_soon(count_branches(dut))
    await case(dut, *args, **kwargs)
    for twin in twins:
        dut._log.info("%s compared over %d cycles", twin.label, twin.compared)
    for twin in twins:
        twin.check(least=100)


# cold starts, the 5 GHz period seed leaving the half period to the duty ratio

@cocotb.test()
async def cold_start_at_16_slow(dut):
    await watched(dut, search_cases.search_period_and_duty, "slow", 16)


@cocotb.test()
async def cold_start_at_20_slow(dut):
    await watched(dut, search_cases.search_period_and_duty, "slow", 20)


@cocotb.test()
async def cold_start_at_16_fast(dut):
    await watched(dut, search_cases.search_period_and_duty, "fast", 16)


@cocotb.test()
async def cold_start_at_20_fast(dut):
    await watched(dut, search_cases.search_period_and_duty, "fast", 20)


@cocotb.test()
async def count_of_a_low_dco_in_search_fast(dut):
    await watched(dut, search_cases.count_of_a_low_dco, "fast")


# One skew a case: each cold start starts another clock on ckr, so a case of several starts
# clocks the logic from two phases at once.
@cocotb.test()
async def retimer_early_in_search_at_20_slow(dut):
    await watched(dut, search_cases.search_and_lock, "slow", 20, retimer_steps=-3.0)


@cocotb.test()
async def retimer_late_in_search_at_16_slow(dut):
    await watched(dut, search_cases.search_and_lock, "slow", 16, retimer_steps=3.0)


# slips and phase steps while locked

@cocotb.test()
async def true_slip_is_realigned_slow(dut):
    await watched(dut, search_cases.true_slip_is_realigned_slow.func)


@cocotb.test()
async def forced_slip_is_counted_and_recovered_slow(dut):
    await watched(dut, search_cases.forced_slip_is_counted_and_recovered_slow.func)


@cocotb.test()
async def phase_step_while_locked_slow(dut):
    await watched(dut, search_cases.phase_step_while_locked, "slow")


@cocotb.test()
async def phase_step_while_locked_fast(dut):
    await watched(dut, search_cases.phase_step_while_locked, "fast")


@cocotb.test()
async def word_changed_while_locked_slow(dut):
    await watched(dut, search_cases.word_changed_while_locked_slow.func)


async def words_out_of_pattern(dut):
    """Locked at 20, then a word with a bubble, a count misread twice by different amounts, and
    three words with no edge, as from a stuck SAFF bank."""
    dco, _ = await search_cases.search_and_lock(dut, "slow", 20, cycles=680)
    sample = dco.sample
    cycle = {"now": 0}

    def disturbed(levels=0):
        word, count = sample(levels)
        level = word ^ INVERTED
        if cycle["now"] == 5:
            inside = next(tap for tap in range(2, 30) if (level >> (tap - 1)) & 7 in (0, 7))
            word ^= 1 << inside
        if 20 <= cycle["now"] < 23:
            word = INVERTED ^ (0xFFFF_FFFF if level & 1 else 0)
        return word, count

    def misread(number, entry, model):
        cycle["now"] = number
        if number in (10, 11):
            model.misread = number - 9

    dco.sample = disturbed
    after = await run_watched(dut, dco, 60, on_edge=misread)
    slips = [entry["cycle"] for entry in after if entry["slip"]]
    dut._log.info("slips at %s", slips)
    assert 11 in slips and 12 in slips


@cocotb.test()
async def words_out_of_pattern_slow(dut):
    await watched(dut, words_out_of_pattern)


# failures

@cocotb.test()
async def word_beyond_every_band_fast(dut):
    await watched(dut, search_cases.beyond_every_band, "fast")


@cocotb.test()
async def falling_medium_step_fails_calibration_slow(dut):
    await watched(dut, preset_cases.falling_medium_step_fails_calibration_slow.func)


# preset starts

@cocotb.test()
async def preset_then_word_changed_fast(dut):
    await watched(dut, preset_cases.preset_then_word_changed_fast.func)


@cocotb.test()
async def preset_three_percent_off_slow(dut):
    await watched(dut, preset_cases.preset_three_percent_off_slow.func)


@cocotb.test()
async def preset_duty_seed_with_period_seed_40_percent_off_fast(dut):
    await watched(dut, preset_cases.preset_duty_seed_with_period_seed_40_percent_off_fast.func)


@cocotb.test()
async def engage_without_a_frequency_step(dut):
    await watched(dut, acquire_cases.engage_without_a_frequency_step.func)


# long runs: spills, the SAFF clock dither and a bank that gives out

@cocotb.test()
async def ratio_seed_low_by_10_percent_spilling_down_fast(dut):
    await watched(dut, normaliser_cases.ratio_seed_low_by_10_percent_spilling_down_fast.func)


@cocotb.test()
async def saff_dither_seeds_high_at_20_fast(dut):
    await watched(dut, normaliser_cases.saff_dither_seeds_high_at_20_fast.func)


@cocotb.test()
async def saturated_bank_starts_a_search_slow(dut):
    await watched(dut, search_cases.saturated_bank_starts_a_search_slow.func)


@cocotb.test()
async def every_branch_was_run(dut):
    for name in BRANCHES:
        dut._log.info("%-32s %d cycles", name, seen[name])
    missing = [name for name in BRANCHES if not seen[name]]
    assert not missing, f"branches never run: {missing}"
