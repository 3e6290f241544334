import sys
from pathlib import Path

import cocotb

from lockstep import Lockstep
from test_search import search_and_lock

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.lock_detect import LockDetect  # noqa: E402
from ostrel.model.logic.ostrel_ctrl import WIRES, OstrelCtrl  # noqa: E402
from ostrel.model.logic.sequencer import Sequencer  # noqa: E402

CYCLES = 700


def lock_detect(dut):
    return Lockstep(dut.u_lock_detect, LockDetect(),
                    ["track", "search_start", "retune", "error:s", "inv_period", "slip", "bank_limit"],
                    ["locked", "loss_count", "search_count"],
                    ["locked", "band_count", "wide_count", "loss_count", "search_count"],
                    dut.ckr, "lock_detect")


def sequencer(dut):
    return Lockstep(dut.u_sequencer, Sequencer(),
                    ["enable", "preset_start", "fcw", "settled", "search_medium", "search_done", "search_failed",
                     "bank_limit", "saturated"],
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
    falling edge has taken."""

    def __init__(self):
        self.twin = OstrelCtrl()

    def reset(self):
        self.twin.reset()

    def outputs(self, *inputs):
        return tuple(self.twin.outputs(*inputs))

    def clock(self, *inputs):
        self.twin.clock(*inputs)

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
                     "alpha", "rho"],
                    list(WIRES), ["phase_error", "slip"], dut.ckr, "ostrel_ctrl")


@cocotb.test()
async def controller_in_a_search_slow(dut):
    await search_watched(dut, "slow", 20, [controller(dut)])


@cocotb.test()
async def controller_in_a_search_fast(dut):
    await search_watched(dut, "fast", 16, [controller(dut)])
