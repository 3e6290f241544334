import json
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from harness import ST_ALIGN, codes, drive_defaults, release_reset, start_clock

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ostrel.model import loop  # noqa: E402
from ostrel.model.dco import local_fit  # noqa: E402
from ostrel.model.figures import Model  # noqa: E402
from ostrel.model.tdc import TdcFit  # noqa: E402
from ostrel.retimer_fit import SAFF_EDGE_DECISION  # noqa: E402

STIMULUS = ROOT / "tests" / "cases" / "twin_stimulus.json"
TAPS = 32
# cycles allowed from the preset start to the align state
LEAD_LIMIT = 16
# runs recorded before a preset carried the duty ratio took a half, in the wrapper's 2^-9
DUTY_HALF = 256


def preset(run):
    word = run["preset_codes"]
    return word >> 11, (word >> 5) & 63, word & 31


def seeds(run):
    return run["period_seed"] / 2**8, run["gain_seed"] / 2**18, run["ratio_seed"] / 2**8


def levels(word):
    """SAFF levels of a word, the odd taps inverted back."""
    return [((word >> k) & 1) ^ (k & 1) for k in range(TAPS)]


def stimulus(corner):
    runs = [run for run in json.loads(STIMULUS.read_text())["runs"] if run["corner"] == corner]
    assert len(runs) == 1, f"{len(runs)} runs for the {corner} corner in {STIMULUS.name}"
    run = runs[0]
    assert len(run["cycles"]) > 8, f"only {len(run['cycles'])} cycles for the {corner} corner"
    return run


def model_replay(run):
    """The model's controller on the recorded words: per word, the next state, the codes set and
    the period and gain estimates.

    Its ring and TDC only decide where the modelled edge would be, which a replay overrides, so an
    even line and a ring fitted at mid-scale coarse, whose placeholder bands stay positive at every
    coarse code, serve."""
    step = run["step_ps"] * 1e-12
    taps = (np.arange(TAPS) + 0.5) * step
    coarse, medium, fine = preset(run)
    fine_hz = run["fine_step_mhz"] * 1e6
    dco = local_fit(16, 63 - medium, 31 - fine, 5e9 + fine_hz, 5e9, run["medium_step_mhz"] * 1e6, 0.5, 25.0)
    model = Model(dco, TdcFit(taps, taps), retimer=SAFF_EDGE_DECISION)

    # the preset wait takes the alignment word too; the controller ignores it there
    lead = loop.PRESET_WAIT_CYCLES
    words = [run["cycles"][0]["word"]] * lead + [cycle["word"] for cycle in run["cycles"]]
    counts = [run["cycles"][0]["count"]] * lead + [cycle["count"] for cycle in run["cycles"]]
    # two more cycles so that the codes set on the last word are applied
    words += words[-1:] * 2
    counts += counts[-1:] * 2
    # the recorded runs and the logic here hold the saff clock dither off
    duty = run.get("duty_seed", DUTY_HALF) / 2**9
    out = model.run(np.full(len(words), 25.0), run["fcw"], cold=False, preset=(coarse, medium, fine), duty=duty,
                    integral=fine + run["preset_fraction"] / 256, seeds=seeds(run),
                    options=loop.ALL_TERMS & ~loop.CLOCK_DITHER,
                    replay=(np.array([levels(w) for w in words]), np.array(counts)))
    assert out["states"][lead] == loop.ALIGN, "the model did not align on the first recorded word"

    steps = []
    for index in range(len(run["cycles"])):
        k = lead + index
        # codes set on sample k reach the ring over the interval that ends at sample k + 2
        steps.append(dict(state=int(out["states"][k + 1]), codes=tuple(int(c) for c in out["codes"][k + 2]),
                          period=float(out["estimates"][k, 0]), gain=float(out["estimates"][k, 1])))
    return steps


async def rtl_replay(dut, run):
    """The logic on the recorded words: per word, the state and codes it sets and its estimates."""
    drive_defaults(dut, fcw=run["fcw"], preset=preset(run))
    dut.preset_fraction.value = run["preset_fraction"]
    dut.gain_seed.value = run["gain_seed"]
    dut.period_seed.value = run["period_seed"]
    dut.ratio_seed.value = run["ratio_seed"]
    # the wrapper carries the duty seed's upper nine bits
    dut.duty_seed.value = run.get("duty_seed", DUTY_HALF) << 7
    first = run["cycles"][0]
    dut.tdc_q.value = first["word"]
    dut.count.value = first["count"]
    await start_clock(dut)
    await release_reset(dut)
    dut.enable.value = 1
    dut.preset_start.value = 1

    for _ in range(LEAD_LIMIT):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        if int(dut.state.value) == ST_ALIGN:
            break
    else:
        raise AssertionError(f"no align state within {LEAD_LIMIT} cycles of the preset start")

    # a word set now is taken on the falling edge and acted on at the next rising edge
    steps = []
    for cycle in run["cycles"]:
        dut.tdc_q.value = cycle["word"]
        dut.count.value = cycle["count"]
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        steps.append(dict(state=int(dut.state.value), codes=codes(dut),
                          period=int(dut.period_est.value) / 2**8, gain=int(dut.gain_est.value) / 2**18))
    return steps


def differences(rtl, model, run):
    """Cycles where the two controllers differ, as lines for the log: both take the same integers,
    so every state, code and estimate must be equal."""
    found = []
    for index, (logic, twin) in enumerate(zip(rtl, model)):
        wrong = [f"{name} {logic[name]} against {twin[name]}" for name in ("state", "codes", "period", "gain")
                 if logic[name] != twin[name]]
        if wrong:
            found.append(f"{run['corner']} word {index}: " + ", ".join(wrong))
    return found


async def compare(dut, corner):
    run = stimulus(corner)
    model = model_replay(run)
    rtl = await rtl_replay(dut, run)
    for index, (logic, twin) in enumerate(zip(rtl, model)):
        dut._log.info("word %2d logic %d %s %.3f %.6f model %d %s %.3f %.6f", index, logic["state"],
                      logic["codes"], logic["period"], logic["gain"], twin["state"], twin["codes"],
                      twin["period"], twin["gain"])
    # the logic in cocotb must retrace the states that the transistor run showed, or the replay is off
    recorded = [cycle["state"] for cycle in run["cycles"][1:]]
    replayed = [step["state"] for step in rtl[:-1]]
    assert replayed == recorded, f"states {replayed} against the transistor run's {recorded}"
    found = differences(rtl, model, run)
    assert not found, f"{len(found)} of {len(rtl)} cycles differ:\n" + "\n".join(found)


@cocotb.test()
async def twin_on_the_typical_lock_run(dut):
    await compare(dut, "typical")


@cocotb.test()
async def twin_on_the_slow_lock_run(dut):
    await compare(dut, "slow")


@cocotb.test()
async def twin_on_the_fast_lock_run(dut):
    await compare(dut, "fast")
