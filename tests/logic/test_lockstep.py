import sys
from pathlib import Path

import cocotb

import test_preset
from harness import Dco, edge_placer, preset_start, run_loop
from lockstep import Lockstep
from test_search import search_and_lock

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.lock_detect import LockDetect  # noqa: E402
from ostrel.model.logic.ostrel_core import WIRES, OstrelCore  # noqa: E402
from ostrel.model.logic.sequencer import Sequencer  # noqa: E402

CYCLES = 700
# longer than any scenario watched, which ends the monitor with the case
LONG_CYCLES = 100000


def lock_detect(dut):
    return Lockstep(dut.u_lock_detect, LockDetect(),
                    ["track", "search_start", "retune", "error:s", "inv_period", "slip", "bank_limit"],
                    ["locked", "loss_count", "search_count"],
                    ["locked", "band_count", "wide_count", "loss_count", "search_count"],
                    dut.ckr, "lock_detect")


def sequencer(dut):
    return Lockstep(dut.u_sequencer, Sequencer(),
                    ["enable", "preset_start", "preset_wait", "fcw", "settled", "search_medium", "search_done",
                     "search_failed", "bank_limit", "saturated"],
                    ["state", "load_seeds", "hold_mid", "load_preset", "load_duty", "search_start", "fcw_changed",
                     "align", "acquire", "engage", "track", "cal_failed", "use_corrected", "dco_en", "bypass",
                     "ref_en"],
                    ["state", "wait_count", "stop_count", "settle_count", "acquire_count", "cold", "searched",
                     "use_corrected", "fcw_searched", "cal_failed", "dco_en", "bypass", "ref_en"],
                    dut.ckr, "sequencer")


async def search_watched(dut, corner, fcw, twins):
    for twin in twins:
        cocotb.start_soon(twin.run(CYCLES))
    await search_and_lock(dut, corner, fcw)
    for twin in twins:
        twin.check(least=CYCLES // 2)


@cocotb.test()
async def lock_detect_in_a_search_slow(dut):
    await search_watched(dut, "slow", 20, [lock_detect(dut), sequencer(dut)])


class Controller:
    """The whole controller's twin, its wires read by name, taking the word and count that the
    falling edge has taken, with the preset wait last."""

    def __init__(self):
        self.twin = OstrelCore()

    def reset(self):
        self.twin.reset()

    def outputs(self, *inputs):
        self.twin.preset_wait = inputs[-1]
        return tuple(self.twin.outputs(*inputs[:-1]))

    def clock(self, *inputs):
        self.twin.preset_wait = inputs[-1]
        self.twin.clock(*inputs[:-1])

    @property
    def phase_error(self):
        return self.twin.phase_error

    @property
    def slip(self):
        return self.twin.slip


def controller(dut):
    return Lockstep(dut, Controller(),
                    ["tdc_word", "count_word", "enable", "preset_start", "gear_override", "saff_dither_en", "fcw",
                     "preset_codes", "preset_fraction", "gain_seed", "period_seed", "ratio_seed", "duty_seed",
                     "alpha", "rho", "preset_wait"],
                    list(WIRES), ["phase_error", "slip"], dut.ckr, "ostrel_core")


@cocotb.test()
async def controller_in_a_search_slow(dut):
    await search_watched(dut, "slow", 20, [controller(dut)])


@cocotb.test()
async def controller_in_a_search_fast(dut):
    await search_watched(dut, "fast", 16, [controller(dut)])


async def scenario_watched(dut, scenario, least):
    twin = controller(dut)
    cocotb.start_soon(twin.run(LONG_CYCLES))
    await scenario
    twin.check(least=least)


@cocotb.test()
async def controller_from_a_dithered_preset_fast(dut):
    await scenario_watched(dut, test_preset.preset_duty_seed_with_period_seed_40_percent_off_fast.func(dut), 700)


@cocotb.test()
async def controller_through_a_word_change_fast(dut):
    await scenario_watched(dut, test_preset.preset_then_word_changed_fast.func(dut), 900)


@cocotb.test()
async def controller_from_a_preset_three_percent_off_slow(dut):
    await scenario_watched(dut, test_preset.preset_three_percent_off_slow.func(dut), 1700)


@cocotb.test()
async def controller_through_spills_slow(dut):
    await scenario_watched(dut, test_preset.ratio_seed_zero_spilling_up_slow.func(dut), 13000)


async def preset_waited(dut, wait):
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=(16, 32, 16), offset_codes=1.5)
    twins = [controller(dut), sequencer(dut)]
    for twin in twins:
        cocotb.start_soon(twin.run(120))
    await preset_start(dut, dco, preset_wait=wait)
    await run_loop(dut, dco, 130, on_edge=edge_placer(0.3))
    for twin in twins:
        twin.check(least=100)


@cocotb.test()
async def controller_from_the_shortest_preset_wait(dut):
    await preset_waited(dut, 1)


@cocotb.test()
async def controller_from_a_preset_wait_of_three_cycles(dut):
    await preset_waited(dut, 2)
