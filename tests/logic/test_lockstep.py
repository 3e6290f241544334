import sys
from pathlib import Path

import cocotb

from lockstep import Lockstep
from test_search import search_and_lock

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model.logic.lock_detect import LockDetect  # noqa: E402

CYCLES = 700


def lock_detect(dut):
    return Lockstep(dut.u_lock_detect, LockDetect(),
                    ["track", "search_start", "retune", "error:s", "inv_period", "slip", "bank_limit"],
                    ["locked", "loss_count", "search_count"],
                    ["locked", "band_count", "wide_count", "loss_count", "search_count"],
                    dut.ckr, "lock_detect")


async def search_watched(dut, corner, fcw, twins):
    for twin in twins:
        cocotb.start_soon(twin.run(CYCLES))
    await search_and_lock(dut, corner, fcw)
    for twin in twins:
        twin.check(least=CYCLES // 2)


@cocotb.test()
async def lock_detect_in_a_search_slow(dut):
    await search_watched(dut, "slow", 20, [lock_detect(dut)])
