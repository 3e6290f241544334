import cocotb

from harness import ST_ACQUIRE, ST_ALIGN, ST_TRACK, Dco, edge_placer, preset_start, run_loop

STEP_PS = 8.0
GAIN = 0.006


async def preset_locked(dut, dco, fraction, initial_error, cycles=110):
    await preset_start(dut, dco, gain=GAIN, fraction=fraction)
    history = await run_loop(dut, dco, cycles, on_edge=edge_placer(initial_error))
    start = next(i for i, entry in enumerate(history) if entry[0] == ST_ALIGN)
    for i, (state, bank, deviation, error, _) in enumerate(history[start:]):
        dut._log.info("cycle %2d state %d codes %s deviation %+.4f UI", i, state, bank, deviation)
    return history[start:]


@cocotb.test()
async def fractional_preset_holds_the_phase(dut):
    # the dco sits at 20 exactly with 16.5 fine codes: the fraction must reach it
    dco = Dco(fcw=20, step_ps=STEP_PS, fine_gain=GAIN, centre=(16, 32, 16), offset_codes=-0.5)
    tracked = await preset_locked(dut, dco, 128, 0.0)
    step_ui = 1 / dco.period_steps(20.0)
    worst = max(abs(entry[2]) for entry in tracked)
    assert worst < 1.5 * step_ui, f"phase wandered {worst / step_ui:.2f} steps from a fractional preset"
    acquiring = [entry[1][2] for entry in tracked if entry[0] == ST_ACQUIRE]
    mean = sum(acquiring) / len(acquiring)
    assert abs(mean - 16.5) < 0.15, f"mean fine code {mean:.3f} in acquisition, not 16.5"


@cocotb.test()
async def engage_without_a_frequency_step(dut):
    # the preset is 2.3 codes slow of the dco's true centre and the edge starts 0.3 UI late
    dco = Dco(fcw=20, step_ps=STEP_PS, fine_gain=GAIN, centre=(16, 32, 16), offset_codes=2.3)
    tracked = await preset_locked(dut, dco, 0, 0.3, cycles=170)
    states = [entry[0] for entry in tracked]
    engaged = states.index(ST_TRACK)
    assert set(states[1:engaged]) == {ST_ACQUIRE}
    assert 8 <= engaged <= 66, f"engaged after {engaged} cycles"

    fine = [entry[1][2] for entry in tracked]
    before = sum(fine[engaged - 4:engaged]) / 4
    after = sum(fine[engaged + 1:engaged + 5]) / 4
    assert abs(after - before) < 1.0, f"fine code moved from {before:.2f} to {after:.2f} at engage"

    # the type I pull-in leaves f/(2 alpha) of phase, which the integral then removes
    step_ui = 1 / dco.period_steps(20.0)
    late = [abs(entry[2]) for entry in tracked[-20:]]
    assert max(late) < 2 * step_ui, f"{max(late) / step_ui:.2f} steps at the end"


@cocotb.test()
async def preset_within_a_third_of_a_code_settles(dut):
    # the lock bench's start: a preset a third of a code off and the edge 0.28 UI late
    dco = Dco(fcw=20, step_ps=STEP_PS, fine_gain=GAIN, centre=(16, 32, 16), offset_codes=0.33)
    tracked = await preset_locked(dut, dco, 0, 0.28, cycles=50)
    step_ui = 1 / dco.period_steps(20.0)
    errors = [abs(entry[2]) for entry in tracked]
    settled = next(i for i, e in enumerate(errors) if e < 2 * step_ui)
    assert settled <= 10, f"within two steps only after {settled} cycles"
    assert max(errors[settled:]) < 2 * step_ui, f"{max(errors[settled:]) / step_ui:.2f} steps after settling"
