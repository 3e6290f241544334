import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import OUTPUTS, all_known, drive_defaults, start_clock, tdc_word, held_count


def check_known(dut, when):
    unknown = all_known(dut, OUTPUTS)
    assert not unknown, f"unknown outputs {when}: {', '.join(unknown)}"


@cocotb.test()
async def outputs_known_through_reset(dut):
    await through_reset(dut, preset_start=1)


@cocotb.test()
async def outputs_known_through_reset_into_search(dut):
    await through_reset(dut, preset_start=0)


async def through_reset(dut, preset_start):
    drive_defaults(dut)
    dut.tdc_q.value = tdc_word(0.14, 25.0)
    dut.count.value = held_count(0.14)
    dut.enable.value = 1
    dut.preset_start.value = preset_start
    await Timer(500, unit="ps")
    check_known(dut, "in reset before any clock edge")
    await start_clock(dut)

    for cycle in range(4):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(dut, f"in reset, cycle {cycle}")
        assert int(dut.dco_en.value) == 0, "dco_en must be low in reset"
        assert int(dut.bypass.value) == 1, "bypass must be high in reset"
        assert int(dut.ref_en.value) == 0, "ref_en must be low in reset"

    await FallingEdge(dut.ckr)
    dut.rst_n.value = 1
    for cycle in range(20):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(dut, f"after the rising edge {cycle} after release")
        await FallingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(dut, f"after the falling edge {cycle} after release")
