import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import OUTPUTS, all_known, drive_defaults, start_clock, tdc_word, held_count


@cocotb.test()
async def outputs_known_through_reset(dut):
    await through_reset(dut, preset_start=1)


@cocotb.test()
async def outputs_known_through_reset_into_search(dut):
    await through_reset(dut, preset_start=0)


async def through_reset(dut, preset_start):
    # every output found unknown is gathered, so that the failure names them all
    unknown = set()
    wrong = set()

    def check_known(when):
        found = all_known(dut, OUTPUTS)
        if found:
            dut._log.error("unknown outputs %s: %s", when, ", ".join(found))
            unknown.update(entry.split("=")[0] for entry in found)

    drive_defaults(dut)
    dut.tdc_q.value = tdc_word(0.14, 25.0)
    dut.count.value = held_count(0.14)
    dut.enable.value = 1
    dut.preset_start.value = preset_start
    await Timer(500, unit="ps")
    check_known("in reset before any clock edge")
    await start_clock(dut)

    for cycle in range(4):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(f"in reset, cycle {cycle}")
        for name, level in (("dco_en", "0"), ("bypass", "1"), ("ref_en", "0")):
            if str(getattr(dut, name).value) != level:
                wrong.add(f"{name} is not {level} in reset")

    await FallingEdge(dut.ckr)
    dut.rst_n.value = 1
    for cycle in range(20):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(f"after the rising edge {cycle} after release")
        await FallingEdge(dut.ckr)
        await Timer(100, unit="ps")
        check_known(f"after the falling edge {cycle} after release")

    if unknown:
        raise AssertionError("unknown outputs: " + ", ".join(sorted(unknown)))
    assert not wrong, ", ".join(sorted(wrong))
