import sys
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

import test_normaliser
import test_preset
import test_search
from harness import ST_TRACK
from lockstep import Lockstep

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.clock_dither import ClockDither  # noqa: E402
from ostrel.model.logic.normalise import (ACC_TOP, DUTY_HIGH, DUTY_LOW, GAIN_FLOOR, PERIOD_FLOOR,  # noqa: E402
                                          Normalise)
from ostrel.model.logic.package import (DITHER_SIZE_HIGH, DITHER_SIZE_LOW, GAIN_GEAR_CYCLES, GAIN_MIN,  # noqa: E402
                                        PERIOD_MIN)
from ostrel.model.logic.reciprocal import Reciprocal  # noqa: E402

# a bound well past any scenario, which ends the run
WATCH_CYCLES = 10**7

NORMALISE_INPUTS = ["load_seeds", "load_duty", "track", "tracking", "restart", "learn", "follow", "load_gain",
                    "gain_value", "period_seed", "gain_seed", "duty_seed", "position:3", "valid", "rising",
                    "phase_step:s", "phase_valid", "dither:s", "code_offset:s"]
NORMALISE_OUTPUTS = ["period_est", "high_steps", "inv_period", "gain_est", "inv_gain"]
NORMALISE_REGISTERS = ["period_acc", "duty_acc", "gain_acc", "duty_samples", "gear_count", "code_increment",
                       "interval_dither"]

# paths of the normaliser and the dither that the file as a whole must take
REQUIRED = {"seeds", "seeds with duty", "whole period tracked", "half period tracked", "whole period searched",
            "half period searched", "period followed", "gain loaded", "gain up", "gain down", "gain held",
            "gear restart", "rising first", "falling first", "dither running", "dither sizes learned",
            "inverse period newton", "inverse period reseed", "inverse gain newton", "inverse gain reseed"}
paths = Counter()


def normalise_paths(twin, values):
    (load_seeds, load_duty, track, tracking, restart, learn, follow, load_gain, gain_value, period_seed,
     gain_seed, duty_seed, position, valid, rising, phase_step, phase_valid, dither, code_offset) = values
    whole = (valid >> 2) & 1
    half = (valid >> 1) & 1
    taken = []
    if load_seeds:
        taken.append("seeds with duty" if load_duty else "seeds")
    elif track:
        if whole:
            taken.append("whole period tracked")
        elif half and twin.duty_samples == 63:
            taken.append("half period tracked")
        if phase_valid and twin.interval_dither != 0:
            taken.append("gain up" if twin.interval_dither > 0 else "gain down")
            if twin.gear_count == GAIN_GEAR_CYCLES:
                taken.append("gain held")
    elif learn:
        if half:
            taken.append("whole period searched" if whole else "half period searched")
            if follow:
                taken.append("period followed")
        if load_gain:
            taken.append("gain loaded")
    if restart and twin.gear_count > 0:
        taken.append("gear restart")
    if (track or learn) and half:
        taken.append("rising first" if rising & 1 else "falling first")
    return taken


def limits_reached(twin):
    """Estimates held at a limit after the edge, counted but not required."""
    reached = []
    if hasattr(twin, "duty_acc"):
        if twin.duty_acc in (DUTY_LOW, DUTY_HIGH):
            reached.append("duty at a limit")
        if twin.gain_acc == GAIN_FLOOR:
            reached.append("gain at its floor")
        if twin.period_acc in (PERIOD_FLOOR, ACC_TOP):
            reached.append("period at a limit")
    if hasattr(twin, "size") and any(size in (DITHER_SIZE_LOW, DITHER_SIZE_HIGH) for size in twin.size):
        reached.append("dither size at a limit")
    return reached


def reciprocal_paths(name):
    def taken(twin, values):
        return [f"{name} newton" if twin.correct_phase else f"{name} reseed"]
    return taken


def dither_paths(twin, values):
    enable, track, word_valid = values[:3]
    if not (enable and track):
        return []
    return ["dither running", "dither sizes learned"] if word_valid else ["dither running"]


class Tallied:
    """A twin that counts the paths its inputs take before each rising edge."""

    def __init__(self, twin, paths_of):
        self.twin = twin
        self.paths_of = paths_of

    def reset(self):
        self.twin.reset()

    def outputs(self, *values):
        return self.twin.outputs(*values)

    def clock(self, *values):
        paths.update(self.paths_of(self.twin, values))
        self.twin.clock(*values)
        paths.update(limits_reached(self.twin))

    def __getattr__(self, name):
        return getattr(self.twin, name)


def watchers(dut):
    normalise = Normalise()
    dither = ClockDither()
    inv_period = Reciprocal(16, 24, 32, PERIOD_MIN)
    inv_gain = Reciprocal(16, 25, 30, GAIN_MIN)
    reciprocal_ports = (["value"], ["result"], ["result", "residual", "correct_phase"])
    return [
        Lockstep(dut.u_normalise, Tallied(normalise, normalise_paths), NORMALISE_INPUTS, NORMALISE_OUTPUTS,
                 NORMALISE_REGISTERS, dut.ckr, "normalise"),
        Lockstep(dut.u_normalise.u_inv_period, Tallied(inv_period, reciprocal_paths("inverse period")),
                 *reciprocal_ports, dut.ckr, "u_inv_period"),
        Lockstep(dut.u_normalise.u_inv_gain, Tallied(inv_gain, reciprocal_paths("inverse gain")),
                 *reciprocal_ports, dut.ckr, "u_inv_gain"),
        Lockstep(dut.u_clock_dither, Tallied(dither, dither_paths),
                 ["enable", "track", "word_valid", "phase_step:s", "period_est"], ["levels", "dither_steps"],
                 ["prbs", "levels", "word_levels", "size:3", "words", "sum:3", "held:3", "job", "mul_count"],
                 dut.ckr, "clock_dither"),
    ]


async def watched(dut, scenario, least, follow_writes=False):
    twins = watchers(dut)
    for twin in twins:
        cocotb.start_soon(twin.run(WATCH_CYCLES))
    if follow_writes:
        cocotb.start_soon(take_written_seeds(dut, twins[0].twin.twin, twins[3].twin.twin))
    await scenario
    for twin in twins:
        dut._log.info("%s: %d cycles compared", twin.label, twin.compared)
    for twin in twins:
        twin.check(least=least)


async def take_written_seeds(dut, normalise, dither):
    """The dithered gain case writes the gain accumulator and the stage sizes once tracking, just
    after that rising edge, so the twins take the same values before the next edge."""
    while True:
        await RisingEdge(dut.ckr)
        await Timer(200, unit="ps")
        if int(dut.state.value) == ST_TRACK:
            break
    normalise.gain_acc = int(dut.u_normalise.gain_acc.value)
    packed = int(dut.u_clock_dither.size.value)
    for stage in range(3):
        dither.size[stage] = (packed >> (26 * stage)) & ((1 << 26) - 1)


# cold starts, the period learned from half periods at the slow words

@cocotb.test()
async def cold_start_at_16_slow(dut):
    await watched(dut, test_search.search_period_and_duty(dut, "slow", 16), 600)


@cocotb.test()
async def cold_start_at_20_fast(dut):
    await watched(dut, test_search.search_period_and_duty(dut, "fast", 20), 600)


# preset starts, failure and a new word

@cocotb.test()
async def preset_duty_seed_with_period_seed_40_percent_off_fast(dut):
    await watched(dut, test_preset.preset_duty_seed_with_period_seed_40_percent_off_fast.func(dut), 700)


@cocotb.test()
async def preset_then_word_changed_fast(dut):
    await watched(dut, test_preset.preset_then_word_changed_fast.func(dut), 900)


@cocotb.test()
async def falling_medium_step_fails_calibration_slow(dut):
    await watched(dut, test_preset.falling_medium_step_fails_calibration_slow.func(dut), 450)


@cocotb.test()
async def word_beyond_every_band_fast(dut):
    await watched(dut, test_search.word_beyond_every_band_fast.func(dut), 500)


# the saff clock dither and the gain lms past their gear

@cocotb.test()
async def saff_dither_seeds_high_at_20_slow(dut):
    await watched(dut, test_normaliser.dithered_gain(dut, "slow", 20, 1), 24000, follow_writes=True)


@cocotb.test()
async def saff_dither_seeds_low_at_16_fast(dut):
    await watched(dut, test_normaliser.dithered_gain(dut, "fast", 16, -1), 24000, follow_writes=True)


@cocotb.test()
async def gain_step_held_after_16384_tracking_cycles_slow(dut):
    await watched(dut, test_normaliser.gain_step_held_after_16384_tracking_cycles_slow.func(dut), 20000)


@cocotb.test()
async def every_path_was_compared(dut):
    dut._log.info("paths: %s", ", ".join(f"{name} {count}" for name, count in sorted(paths.items())))
    missing = REQUIRED - set(paths)
    assert not missing, f"paths never compared: {sorted(missing)}"
