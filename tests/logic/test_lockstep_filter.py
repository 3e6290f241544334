import sys
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

import test_acquire
import test_normaliser
import test_preset
import test_search
from harness import ST_BAND_SEARCH, ST_TRACK, codes, preset_start
from lockstep import Lockstep

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.loop_filter import PROPORTIONAL_HIGH, PROPORTIONAL_LOW, LoopFilter  # noqa: E402
from ostrel.model.logic.spill_ratio import SpillRatio, floored  # noqa: E402

# upper bound only: each case checks its twins as soon as its scenario ends
LONGEST = 100_000

FILTER_INPUTS = ["hold_mid", "load_preset", "search", "search_coarse", "search_medium", "search_fine",
                 "search_integral:s", "align", "acquire", "engage", "track", "wide_gear", "alpha", "rho",
                 "preset_codes", "preset_fraction", "error:s", "inv_gain", "ratio_up", "ratio_down"]
FILTER_OUTPUTS = ["coarse_code", "medium_code", "fine_code", "dither:s", "code_offset:s", "saturated", "bank_limit",
                  "spilled_up", "spilled_down", "integral_before:s", "integral_after:s"]
FILTER_REGISTERS = ["coarse_code", "medium_code", "fine_code", "dither:s", "saturated", "bank_limit",
                    "gain_select", "gain_p", "gain_i", "integral:s", "residual", "prbs", "prbs_last"]

RATIO_INPUTS = ["load_seeds", "ratio_seed", "learn", "load_ratio", "ratio_load", "ratio_node", "ratio_value",
                "running", "medium_code", "spill_up", "spill_down", "integral_before:s", "integral_after:s"]
RATIO_OUTPUTS = ["ratio_up", "ratio_down", "ratio_est"]
RATIO_REGISTERS = ["ratio:3", "learned", "spill_age", "measuring", "spill_node", "spill_rising", "mean_count",
                   "floor_node", "spill_before:s", "spill_middle:s"]

# paths of both modules taken over the whole file, checked by the last case
seen = Counter()

REQUIRED = {
    "filter": {"preset", "preset fraction", "hold mid", "search", "align", "acquire", "engage",
               "fine clamped in acquisition", "track", "wide gear", "spill up", "spill down", "bank limit",
               "fine clamped in tracking", "dither up", "dither down", "dither dropped at a bank end",
               "proportional clamped"},
    "ratio": {"seeds", "search ratios", "learning", "spill up", "spill down", "spill back", "ratio raised",
              "first measurement", "first measurement refused", "ratio moved", "learned ratio kept", "floor"},
}


def filter_paths(twin, values):
    (hold_mid, load_preset, search, _, _, _, _, align, acquire, engage, track, wide_gear, _, _, _, fraction,
     error, _, ratio_up, ratio_down) = values
    if load_preset:
        yield "preset"
        if fraction:
            yield "preset fraction"
        return
    if hold_mid:
        yield "hold mid"
        return
    if search:
        yield "search"
        return
    if align:
        yield "align"
        return
    (_, applied, _, spill_up, spill_down, integral_clamped, _, _, _, fine_clamped, _, prbs_next,
     dither_next) = twin.terms(acquire, track, wide_gear, error, ratio_up, ratio_down)
    if (acquire or track) and applied in (PROPORTIONAL_HIGH, PROPORTIONAL_LOW):
        yield "proportional clamped"
    if acquire:
        yield "acquire"
        if engage:
            yield "engage"
        if fine_clamped:
            yield "fine clamped in acquisition"
        return
    if not track:
        return
    yield "track"
    if wide_gear:
        yield "wide gear"
    if spill_up:
        yield "spill up"
    if spill_down:
        yield "spill down"
    if integral_clamped:
        yield "bank limit"
    if fine_clamped:
        yield "fine clamped in tracking"
    if dither_next > 0:
        yield "dither up"
    if dither_next < 0:
        yield "dither down"
    if dither_next == 0 and prbs_next != twin.prbs_last:
        yield "dither dropped at a bank end"


def ratio_paths(twin, values):
    load_seeds, _, learn, _, ratio_load, _, _, running, _, spill_up, spill_down, _, _ = values
    node, spilled_back, raised, window_end, first_fits, learned_fits, next_ratio = twin.terms(*values)
    turn = twin.floor_node
    if not learn and floored(next_ratio[turn], next_ratio[(turn + 1) % 3],
                             next_ratio[(turn + 2) % 3]) != next_ratio[turn]:
        yield "floor"
    if load_seeds:
        yield "seeds"
    elif running:
        if spill_up:
            yield "spill up"
        if spill_down:
            yield "spill down"
        if spill_up or spill_down:
            if spilled_back:
                yield "spill back"
                if raised > twin.ratio[node]:
                    yield "ratio raised"
        elif window_end:
            if (twin.learned >> twin.spill_node) & 1:
                yield "ratio moved" if learned_fits else "learned ratio kept"
            else:
                yield "first measurement" if first_fits else "first measurement refused"
    elif learn:
        yield "search ratios" if ratio_load else "learning"


class Watched:
    """A twin whose paths through its logic are counted at every clock."""

    def __init__(self, twin, group, paths):
        self.twin = twin
        self.group = group
        self.paths = paths

    def __getattr__(self, name):
        return getattr(self.twin, name)

    def reset(self):
        self.twin.reset()

    def outputs(self, *values):
        return self.twin.outputs(*values)

    def clock(self, *values):
        for path in self.paths(self.twin, values):
            seen[(self.group, path)] += 1
        self.twin.clock(*values)


def loop_filter(dut):
    return Lockstep(dut.u_loop_filter, Watched(LoopFilter(), "filter", filter_paths), FILTER_INPUTS,
                    FILTER_OUTPUTS, FILTER_REGISTERS, dut.ckr, "loop_filter")


def spill_ratio(dut):
    return Lockstep(dut.u_spill_ratio, Watched(SpillRatio(), "ratio", ratio_paths), RATIO_INPUTS,
                    RATIO_OUTPUTS, RATIO_REGISTERS, dut.ckr, "spill_ratio")


async def watched(dut, scenario, least):
    """Both twins beside their instances through one scenario, compared on every cycle of it."""
    twins = [loop_filter(dut), spill_ratio(dut)]
    for twin in twins:
        cocotb.start_soon(twin.run(LONGEST))
    before = Counter(seen)
    await scenario
    taken = sorted(f"{group} {path}" for (group, path), count in seen.items() if count > before[(group, path)])
    dut._log.info("%d cycles compared, paths: %s", twins[0].compared, ", ".join(taken))
    for twin in twins:
        twin.check(least=least)


# cold starts, the preset start and its pull-in

@cocotb.test()
async def cold_start_at_16_slow(dut):
    await watched(dut, test_search.search_period_and_duty(dut, "slow", 16), 600)


@cocotb.test()
async def cold_start_at_20_fast(dut):
    await watched(dut, test_search.search_period_and_duty(dut, "fast", 20), 600)


@cocotb.test()
async def fractional_preset(dut):
    await watched(dut, test_acquire.fractional_preset_holds_the_phase.func(dut), 100)


@cocotb.test()
async def engage_from_a_late_edge(dut):
    await watched(dut, test_acquire.engage_without_a_frequency_step.func(dut), 150)


@cocotb.test()
async def preset_off_the_word_clamps_and_searches_slow(dut):
    await watched(dut, test_preset.preset_three_percent_off_slow.func(dut), 1700)


@cocotb.test()
async def preset_then_word_changed_fast(dut):
    await watched(dut, test_preset.preset_then_word_changed_fast.func(dut), 900)


@cocotb.test()
async def failed_calibration_slow(dut):
    await watched(dut, test_preset.falling_medium_step_fails_calibration_slow.func(dut), 450)


# spills and the ratio measurement

@cocotb.test()
async def ratio_seed_zero_spilling_up_slow(dut):
    await watched(dut, test_preset.ratio_seed_zero_spilling_up_slow.func(dut), 13000)


@cocotb.test()
async def ratio_seed_low_spilling_down_fast(dut):
    await watched(dut, test_normaliser.ratio_seed_low_by_40_percent_spilling_down_fast.func(dut), 13000)


# the bank's end and the wide gear

BANK_END_CYCLES = 1600
# fine codes a reference cycle that the ring speeds up by
BANK_END_DRIFT = 0.05


async def bank_end_then_search_fast(dut):
    # At fast the word 16 lies at medium code 0, so a ring that speeds up clamps the integral with
    # nowhere to spill, and the bank limit must start a search for a slower band.
    fcw = 16
    dco = test_preset.ring("fast", fcw)
    assert dco.centre[1] == 0, f"codes {dco.centre} are not at the bottom of the medium bank"
    await test_preset.preset_from(dut, dco, fcw)
    limits = []
    searched = None
    for cycle in range(BANK_END_CYCLES):
        bank = await test_normaliser.step(dut, dco)
        state = int(dut.state.value)
        if int(dut.u_loop_filter.bank_limit.value):
            limits.append(cycle)
        if searched is None and state == ST_BAND_SEARCH:
            searched = cycle
            dut._log.info("search at %d with codes %s, bank limits from %s", cycle, bank, limits[:1])
        if state == ST_TRACK and searched is None and int(dut.locked.value):
            dco.rate_offset += BANK_END_DRIFT * dco.fine_gain(dco.centre)
    assert limits, "the integral never reached the end of its range"
    assert searched is not None and searched > limits[0], f"search at {searched}, bank limits at {limits[:4]}"
    assert int(dut.loss_count.value) == 1 and int(dut.search_count.value) == 1
    assert int(dut.locked.value) == 1, "no lock after the search"
    assert codes(dut)[0] < dco.centre[0], f"codes {codes(dut)} after the search are not in a slower band"


@cocotb.test()
async def bank_end_starts_a_search_fast(dut):
    await watched(dut, bank_end_then_search_fast(dut), 1500)


async def wide_gear_from_the_start(dut):
    # the override gear is taken once the logic leaves reset, as a pin held high would be
    while True:
        await RisingEdge(dut.ckr)
        if dut.rst_n.value.is_resolvable and int(dut.rst_n.value) == 1:
            dut.gear_override.value = 1
            return


async def wide_gear_through_a_phase_step(dut):
    cocotb.start_soon(wide_gear_from_the_start(dut))
    await test_search.phase_step_while_locked(dut, "fast")


@cocotb.test()
async def wide_gear_through_a_phase_step_fast(dut):
    await watched(dut, wide_gear_through_a_phase_step(dut), 700)


async def preset_off_the_word_in_the_wide_gear_fast(dut):
    # The ring runs 3 % fast of the word, beyond the fine bank, so the error grows through the
    # pull-in until the doubled proportional term saturates, and the loop must then search.
    fcw = 20
    dco = test_preset.ring("fast", fcw, rate_offset=0.03 * fcw)
    cocotb.start_soon(wide_gear_from_the_start(dut))
    await test_preset.preset_from(dut, dco, fcw)
    history = await test_preset.watch(dut, dco, 900)
    test_preset.log(dut, history, every=10)
    assert history[-1]["searches"] == 1 and history[-1]["losses"] == 0
    assert not any(e["cal_failed"] for e in history)
    test_preset.held_at(history, fcw)


@cocotb.test()
async def preset_off_the_word_in_the_wide_gear(dut):
    await watched(dut, preset_off_the_word_in_the_wide_gear_fast(dut), 850)


# windows upset by a turn of the drift

TURN_SPILL_EVERY = 1250
TURN_CYCLES = 8400
RATIO_WINDOW = 512
# spills, counted from one, whose second window runs with the drift turned
TURNED = (1, 5)


def ratio_bits(dut):
    packed = int(dut.u_spill_ratio.ratio.value)
    return [(packed >> (24 * node)) & ((1 << 24) - 1) for node in range(3)]


async def drift_turning_in_windows(dut):
    # A ring that speeds up spills down. The drift turns for the second window after the first
    # spill, so the node's first measurement lies far below its ratio and is refused, and again
    # after the fifth, whose node was measured on the second, so the learned ratio is kept.
    fcw = 20
    dco = test_preset.ring("fast", fcw)
    gain = dco.fine_gain(dco.centre)
    await preset_start(dut, dco, fcw=fcw, gain=gain, ratio=dco.node_ratios(dco.centre).mean())
    drift = dco.node_ratios(dco.centre).mean() * gain / TURN_SPILL_EVERY
    spills = []
    learned_before = []
    kept = None
    checked = False
    medium = None
    for cycle in range(TURN_CYCLES):
        bank = await test_normaliser.step(dut, dco)
        tracking = int(dut.state.value) == ST_TRACK
        if tracking and medium is not None and bank[1] != medium:
            spills.append(cycle)
            learned_before.append(int(dut.u_spill_ratio.learned.value))
            dut._log.info("cycle %5d medium %d ratios %s learned %d locked %d", cycle, bank[1],
                          " ".join(f"{r / 2**16:.3f}" for r in ratio_bits(dut)), learned_before[-1],
                          int(dut.locked.value))
        if tracking:
            medium = bank[1]
        if len(spills) == TURNED[1] and kept is None:
            kept = (int(dut.u_spill_ratio.spill_node.value), ratio_bits(dut))
        if len(spills) == TURNED[1] and cycle == spills[-1] + 2 * RATIO_WINDOW + 8:
            node = kept[0]
            after = ratio_bits(dut)
            assert after[node] == kept[1][node], f"node {node} ratio {kept[1][node]:#x} moved to {after[node]:#x}"
            checked = True
        turned = len(spills) in TURNED and RATIO_WINDOW <= cycle - spills[-1] < 2 * RATIO_WINDOW
        if tracking:
            dco.rate_offset += -drift if turned else drift

    assert all(b - a > 2 * RATIO_WINDOW for a, b in zip(spills, spills[1:])), f"spills at {spills}"
    assert checked, f"no window ended after spill {TURNED[1]}, spills at {spills}"
    assert learned_before[0] == 0 and learned_before[1] == 0, f"learned {learned_before} at the spills"
    assert learned_before[TURNED[1] - 1] == 7, f"learned {learned_before} at the spills"
    assert int(dut.locked.value) == 1 and int(dut.search_count.value) == 0


@cocotb.test()
async def drift_turning_in_windows_fast(dut):
    await watched(dut, drift_turning_in_windows(dut), 8000)


@cocotb.test()
async def every_path_compared(dut):
    for group, paths in REQUIRED.items():
        taken = {path for (name, path) in seen if name == group}
        dut._log.info("%s paths: %s", group, ", ".join(f"{path} {seen[(group, path)]}" for path in sorted(taken)))
        missing = paths - taken
        assert not missing, f"{group} paths never taken: {sorted(missing)}"
