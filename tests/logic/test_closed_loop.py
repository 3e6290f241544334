import cocotb

from harness import ST_ACQUIRE, ST_ALIGN, ST_TRACK, Dco, edge_placer, preset_start, run_loop

SETTLE_CYCLES = 40
BOUND = 0.05


async def pull_in(dut, initial_error):
    preset = (16, 32, 16)
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=preset)
    await preset_start(dut, dco)
    history = await run_loop(dut, dco, 90, on_edge=edge_placer(initial_error))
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
    await preset_start(dut, dco)

    # one held count a cycle ahead, well after the loop has settled
    wrong_cycle = 60
    history = await run_loop(dut, dco, 70, count_offset=lambda cycle: int(cycle == wrong_cycle))
    flagged = [i for i, entry in enumerate(history) if entry[4]]
    assert flagged == [wrong_cycle + 1], f"slip seen at cycles {flagged}"
