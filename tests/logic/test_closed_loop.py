import cocotb

from harness import (ST_ACQUIRE, ST_ALIGN, ST_TRACK, Dco, drive_defaults, release_reset, run_loop,
                     start_clock)

SETTLE_CYCLES = 40
BOUND = 0.05


async def pull_in(dut, initial_error):
    preset = (16, 32, 16)
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=preset)
    drive_defaults(dut, fcw=20, preset=preset, gain=0.006, period=dco.period_steps(20.0))
    word, count = dco.sample()
    dut.tdc_q.value = word
    dut.count.value = count
    await start_clock(dut)
    await release_reset(dut)
    dut.enable.value = 1
    dut.preset_start.value = 1

    def place_edge(state, model):
        # the ring starts at an arbitrary phase: set its edge off the setpoint at alignment
        if state == ST_ALIGN:
            model.phase += model.deviation() - initial_error

    history = await run_loop(dut, dco, 90, on_edge=place_edge)
    start = next(i for i, entry in enumerate(history) if entry[0] == ST_ALIGN)
    tracked = history[start:]
    for i, (state, bank, deviation, error, slip) in enumerate(tracked):
        dut._log.info("cycle %2d state %d codes %s deviation %+.4f UI error %+.4f UI",
                      i, state, bank, deviation, error)

    assert not any(entry[4] for entry in history), "slip flagged while the count agreed"
    assert abs(tracked[0][2] - initial_error) < 0.01
    states = [entry[0] for entry in tracked[1:]]
    engaged = states.index(ST_TRACK)
    assert set(states[:engaged]) == {ST_ACQUIRE} and set(states[engaged:]) == {ST_TRACK}
    assert abs(tracked[2][3] - initial_error) < 0.05, "first tracked error must show the offset"
    late = [abs(entry[2]) for entry in tracked[SETTLE_CYCLES:]]
    assert max(late) < BOUND, f"error of {max(late):.3f} UI after cycle {SETTLE_CYCLES}"


@cocotb.test()
async def pull_in_from_late_edge(dut):
    await pull_in(dut, 0.3)


@cocotb.test()
async def pull_in_from_early_edge(dut):
    await pull_in(dut, -0.3)


@cocotb.test()
async def slip_on_count_disagreement(dut):
    preset = (16, 32, 16)
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=preset)
    drive_defaults(dut, fcw=20, preset=preset, gain=0.006, period=dco.period_steps(20.0))
    word, count = dco.sample()
    dut.tdc_q.value = word
    dut.count.value = count
    await start_clock(dut)
    await release_reset(dut)
    dut.enable.value = 1
    dut.preset_start.value = 1

    # one held count a cycle ahead, well after the loop has settled
    wrong_cycle = 60
    history = await run_loop(dut, dco, 70, count_offset=lambda cycle: int(cycle == wrong_cycle))
    flagged = [i for i, entry in enumerate(history) if entry[4]]
    assert flagged == [wrong_cycle + 1], f"slip seen at cycles {flagged}"
