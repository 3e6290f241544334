import math

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import ST_BAND_SEARCH, ST_FAILURE, ST_MEDIUM_SEARCH, ST_TRACK, codes, cold_start, run_watched
from plant import Plant

SEARCHING = (ST_BAND_SEARCH, ST_MEDIUM_SEARCH)


def log(dut, history, every=1):
    for e in history[::every]:
        dut._log.info("%3d state %d codes %s rate %.4f deviation %+.4f error %+.4f locked %d "
                      "failed %d losses %d searches %d gain %.5f ratio %.2f period %.2f",
                      e["cycle"], e["state"], e["codes"], e["rate"], e["deviation"], e["error"],
                      e["locked"], e["cal_failed"], e["losses"], e["searches"], e["gain"], e["ratio"],
                      e["period"])


def first(history, condition, start=0):
    return next((e["cycle"] for e in history[start:] if condition(e)), None)


async def search_and_lock(dut, corner, fcw, seed_error=1.0, seed_word=None, cycles=670, retimer_steps=None,
                          **changes):
    dco = Plant(corner, fcw, **changes)
    if retimer_steps is not None:
        # the retimer sees a falling edge when the first SAFF does at fall[0] before its decision
        dco.retimer_offset = retimer_steps * dco.step - dco.fall[0]
    gain = dco.fine_gain(dco.nearest_codes(fcw))
    period = None if seed_word is None else dco.period_steps(float(seed_word))
    await cold_start(dut, dco, fcw, gain=seed_error * gain, period=period)
    history = await run_watched(dut, dco, cycles)
    log(dut, history, every=5)

    step_ui = 1 / dco.period_steps(float(fcw))
    tracking = first(history, lambda e: e["state"] == ST_TRACK)
    locked = first(history, lambda e: e["locked"])
    assert tracking is not None, "the loop never reached tracking"
    assert locked is not None, "the loop never locked"
    assert all(e["state"] in SEARCHING for e in history[4:tracking - 20]), "search left early"
    assert not any(e["cal_failed"] for e in history)
    assert history[-1]["searches"] == 1 and history[-1]["losses"] == 0
    assert all(e["locked"] for e in history[locked:]), "lock dropped"

    # the fine codes 16 apart seed the gain within 10 %, the medium steps the ratio
    chosen = history[tracking]["codes"]
    measured = history[tracking]["gain"]
    true_gain = dco.fine_gain(chosen)
    assert abs(measured / true_gain - 1) < 0.1, f"gain seed {measured:.5f} against {true_gain:.5f}"
    # the mean of the node ratios lags them by up to 20 cycles
    ratio = history[tracking + 20]["ratio"]
    true_ratio = dco.node_ratios(chosen).mean()
    assert abs(ratio / true_ratio - 1) < 0.1, f"ratio seed {ratio:.2f} against {true_ratio:.2f}"
    assert abs(history[-1]["rate"] - fcw) < 2 * dco.fine_gain(history[-1]["codes"])
    late = max(abs(e["deviation"]) for e in history[-40:])
    assert late < 2 * step_ui, f"{late / step_ui:.2f} steps from the setpoint when locked"
    dut._log.info("tracking at %d, locked at %d, codes %s", tracking, locked, history[-1]["codes"])
    return dco, history


async def search_period_and_duty(dut, corner, fcw):
    # The period seed is that of 5 GHz. Where the 32 taps hold less than a whole period, the
    # period comes from the half period and the duty ratio learned in the search.
    dco, history = await search_and_lock(dut, corner, fcw, seed_word=20)
    tracking = first(history, lambda e: e["state"] == ST_TRACK)
    period = history[tracking]["period"]
    true_period = dco.period_steps(float(fcw))
    assert abs(period / true_period - 1) < 0.03, f"period {period:.2f} steps against {true_period:.2f}"
    assert dut.u_normalise.duty_learned.value == 1
    duty = int(dut.u_normalise.duty.value) / 2**16
    assert abs(duty - dco.duty) < 0.02, f"duty ratio {duty:.3f} against {dco.duty:.3f}"


@cocotb.test()
async def cold_start_at_16_slow(dut):
    await search_period_and_duty(dut, "slow", 16)


@cocotb.test()
async def cold_start_at_20_slow(dut):
    await search_period_and_duty(dut, "slow", 20)


@cocotb.test()
async def cold_start_at_16_fast(dut):
    await search_period_and_duty(dut, "fast", 16)


@cocotb.test()
async def cold_start_at_20_fast(dut):
    await search_period_and_duty(dut, "fast", 20)


@cocotb.test()
async def retimer_skew_in_search_slow(dut):
    # the retimer sees a falling edge up to 3 TDC steps either side of the first SAFF
    for fcw in (16, 20):
        for skew in (-3.0, 3.0):
            dut._log.info("control word %d, retimer %+.1f steps", fcw, skew)
            await search_and_lock(dut, "slow", fcw, retimer_steps=skew)


@cocotb.test()
async def gain_seed_high_by_40_percent_slow(dut):
    await search_and_lock(dut, "slow", 20, seed_error=1.4)


@cocotb.test()
async def gain_seed_low_by_40_percent_slow(dut):
    await search_and_lock(dut, "slow", 16, seed_error=0.6)


def read_seeds(dut):
    packed = int(dut.u_spill_ratio.ratio.value)
    return [((packed >> (24 * node)) & ((1 << 24) - 1)) / 2**16 for node in range(3)]


# TDC quantisation and the period estimate, which still settles in the search, left up to
# about 2 % on a one-unit step over 16 cycles and leave under 0.5 % over the 64 of a seed trial
NODE_STEP_LIMIT = 0.03


async def node_seeds(dut, corner):
    # The ring adds period with each capacitor, so the search must turn its rate steps into period
    # steps, which moves a step 1.5 codes from the chosen one by 4 % at slow. Each seed is the
    # node's step over the searched gain, whose own error is checked in search_and_lock, so the
    # step is checked against the rate of the fine trials 16 codes apart at the chosen codes.
    for fcw in (16, 20):
        dco, history = await search_and_lock(dut, corner, fcw)
        tracking = first(history, lambda e: e["state"] == ST_TRACK)
        coarse, medium, _ = history[tracking]["codes"]
        node_ratios = dco.node_ratios((coarse, medium, 16))
        gain = (dco.cycles_per_reference(coarse, medium, 24) - dco.cycles_per_reference(coarse, medium, 8)) / 16
        seeds = read_seeds(dut)
        steps = [seed * history[tracking]["gain"] / gain for seed in seeds]
        errors = [steps[node] / node_ratios[node] - 1 for node in range(3)]
        dut._log.info("%s fcw %d: seeds %s, steps %s against %s, %s; gain %+.2f %%", corner, fcw,
                      " ".join(f"{r:.3f}" for r in seeds), " ".join(f"{r:.3f}" for r in steps),
                      " ".join(f"{r:.3f}" for r in node_ratios), " ".join(f"{100 * e:+.2f} %" for e in errors),
                      100 * (history[tracking]["gain"] / gain - 1))
        for node, error in enumerate(errors):
            assert abs(error) < NODE_STEP_LIMIT, f"node {node} step {error:+.2%} off at fcw {fcw}"
        # one ratio for every node would miss the largest or the smallest node by more
        assert max(abs(sum(steps) / 3 / ratio - 1) for ratio in node_ratios) > NODE_STEP_LIMIT
        mean = history[tracking]["ratio"] / (sum(seeds) / 3) - 1
        assert abs(mean) < 2**-8, f"ratio output {history[tracking]['ratio']:.3f} is not the mean of {seeds}"


@cocotb.test()
async def node_seeds_slow(dut):
    await node_seeds(dut, "slow")


@cocotb.test()
async def node_seeds_fast(dut):
    await node_seeds(dut, "fast")


# The seed trials run 64 cycles, so the TDC's reading of their ends leaves every node within
# about 1.2 %, where 16 cycles left up to 4.7 % at fast and FCW 16.
SEED_LIMIT = 0.015


@cocotb.test()
async def ratio_seeds_of_a_cold_start_at_16_fast(dut):
    dco, history = await search_and_lock(dut, "fast", 16)
    tracking = first(history, lambda e: e["state"] == ST_TRACK)
    chosen = history[tracking]["codes"]
    assert history[-1]["codes"][:2] == chosen[:2], "the loop spilled before the seeds were read"
    seeds = read_seeds(dut)
    node_ratios = dco.node_ratios(chosen)
    errors = [seeds[node] / node_ratios[node] - 1 for node in range(3)]
    dut._log.info("codes %s: seeds %s against %s, %s", chosen, " ".join(f"{r:.3f}" for r in seeds),
                  " ".join(f"{r:.3f}" for r in node_ratios), " ".join(f"{100 * e:+.2f} %" for e in errors))
    for node, error in enumerate(errors):
        assert abs(error) < SEED_LIMIT, f"node {node} seed {error:+.2%} off at codes {chosen}"


async def beyond_every_band(dut, corner):
    # The nearest words above and below the ring's span are asked for in turn. At the fast
    # corner the span reaches past the largest 5-bit word, so only the low word exists there.
    dco = Plant(corner, 20)
    low, high = dco.limits()
    words = [word for word in (math.floor(high) + 1, math.ceil(low) - 1) if 0 < word < 32]
    dut._log.info("span %.2f to %.2f, words %s", low, high, words)
    await cold_start(dut, dco, words[0])

    for number, word in enumerate(words):
        def to_word(cycle, entry, model, word=word):
            dut.fcw.value = word

        history = await run_watched(dut, dco, 660, on_edge=to_word)
        log(dut, history, every=5)
        assert not any(e["locked"] for e in history), f"lock asserted for the unreachable word {word}"
        end = history[-1]
        assert end["state"] == ST_FAILURE and end["cal_failed"], f"no calibration failure at {word}"
        band_end = (63, 32) if word > high else (0, 0)
        assert end["codes"][1:] == band_end, f"codes {end['codes']} are not the end of the band at {word}"
        assert end["searches"] == number + 1


@cocotb.test()
async def word_beyond_every_band_slow(dut):
    await beyond_every_band(dut, "slow")


@cocotb.test()
async def word_beyond_every_band_fast(dut):
    await beyond_every_band(dut, "fast")


@cocotb.test()
async def word_changed_while_locked_slow(dut):
    dco, history = await search_and_lock(dut, "slow", 20, cycles=680)
    dut.fcw.value = 17
    dco.fcw = 17
    after = await run_watched(dut, dco, 670)
    log(dut, after, every=5)
    assert after[1]["state"] == ST_BAND_SEARCH
    assert after[-1]["searches"] == 2 and after[-1]["losses"] == 0
    relocked = first(after, lambda e: e["locked"])
    assert relocked is not None, "no lock at the new word"
    assert abs(after[-1]["rate"] - 17) < 2 * dco.fine_gain(after[-1]["codes"])


async def phase_step_while_locked(dut, corner):
    dco, history = await search_and_lock(dut, corner, 20, cycles=680)

    def shift(cycle, entry, model):
        # the edge moves 0.2 UI (40 ps) late, inside a quarter UI
        if cycle == 5:
            model.phase -= 0.2

    after = await run_watched(dut, dco, 200, on_edge=shift)
    log(dut, after)
    peak = max(abs(e["error"]) for e in after)
    assert peak > 0.15, f"the step did not show: peak error {peak:.3f} UI"
    assert all(e["locked"] for e in after), "lock dropped on a phase step"
    assert after[-1]["losses"] == 0 and after[-1]["searches"] == 1
    assert all(e["state"] == ST_TRACK for e in after)
    assert max(abs(e["deviation"]) for e in after[-30:]) < 2 / dco.period_steps(20.0)


@cocotb.test()
async def phase_step_while_locked_slow(dut):
    await phase_step_while_locked(dut, "slow")


@cocotb.test()
async def phase_step_while_locked_fast(dut):
    await phase_step_while_locked(dut, "fast")


@cocotb.test()
async def forced_slip_is_counted_and_recovered_slow(dut):
    dco, history = await search_and_lock(dut, "slow", 20, cycles=680)

    def misread(cycle, entry, model):
        if cycle == 10:
            model.misread = 1

    after = await run_watched(dut, dco, 200, on_edge=misread)
    log(dut, after)
    slips = [e["cycle"] for e in after if e["slip"]]
    assert slips == [11], f"slips at {slips}"
    assert after[-1]["losses"] == 1, f"{after[-1]['losses']} losses"
    assert not after[12]["locked"]
    relocked = first(after, lambda e: e["locked"], start=12)
    assert relocked is not None, "no lock after the slip"
    assert 11 + 64 <= relocked <= 11 + 70, f"relocked at {relocked}"
    assert after[-1]["searches"] == 1
    assert all(e["state"] == ST_TRACK for e in after)


@cocotb.test()
async def true_slip_is_realigned_slow(dut):
    dco, history = await search_and_lock(dut, "slow", 20, cycles=680)
    step_ui = 1 / dco.period_steps(20.0)

    # the ring gains a whole cycle, then loses one, which the count shows and the TDC does not
    for losses, cycles in ((1, 1.0), (2, -1.0)):
        def slip(cycle, entry, model, cycles=cycles):
            if cycle == 10:
                model.phase += cycles

        after = await run_watched(dut, dco, 200, on_edge=slip)
        log(dut, after)
        slips = [e["cycle"] for e in after if e["slip"]]
        assert slips == [11, 12, 13, 14], f"slips at {slips} after {cycles:+.0f} cycle"
        assert after[-1]["losses"] == losses, f"{after[-1]['losses']} losses"
        assert not after[12]["locked"]
        relocked = first(after, lambda e: e["locked"], start=12)
        assert relocked is not None, f"no lock after {cycles:+.0f} cycle"
        assert 14 + 64 <= relocked <= 14 + 70, f"relocked at {relocked}"
        assert after[-1]["searches"] == 1
        assert all(e["state"] == ST_TRACK for e in after)
        peak = max(abs(e["error"]) for e in after)
        assert peak < 2 * step_ui, f"the realignment stepped the phase error to {peak / step_ui:.2f} steps"


async def step_errors(dut, dco, fcw, cycles):
    """Cold start: the error of each coarse, medium and fine step against the ring's mean rate."""
    await cold_start(dut, dco, fcw)
    rates = []
    halves = []
    steps = []
    for cycle in range(cycles):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        bank = codes(dut)
        word, count = dco.sample()
        dut.tdc_q.value = word
        dut.count.value = count
        halves.append((dco.phase % 1.0) >= dco.duty)
        search = dut.u_band_search
        await FallingEdge(dut.ckr)
        await Timer(100, unit="ps")
        if int(search.active.value) and int(search.last.value) and int(search.search_phase.value) in (1, 2, 3, 4, 5):
            length = 64 if int(search.search_phase.value) >= 3 else 8
            measured = search.step_error.value.to_signed() / 2**16 / length
            expected = fcw - sum(rates[-length:]) / length
            dut._log.info("cycle %d step error %+.4f expected %+.4f halves %d %d", cycle, measured,
                          expected, halves[-1 - length], halves[-1])
            steps.append((measured, expected, halves[-1 - length] != halves[-1]))
        if int(dut.dco_en.value):
            dco.advance(dco.cycles_per_reference(*bank))
        rates.append(dco.rate)
    return steps


def check_steps(steps):
    # The first trial runs at mid-scale codes, whose period is not the seed's, so the fractions at
    # its ends are scaled by the wrong period. The binary search takes only its sign, and it is held
    # to 1 % of its error; every later trial runs with a learned period and is held to 0.03 cycles.
    measured, expected, _ = steps[0]
    assert abs(measured - expected) < 0.01 * abs(expected), f"first step error {measured:.4f} against {expected:.4f}"
    for measured, expected, _ in steps[1:]:
        assert abs(measured - expected) < 0.03, f"step error {measured:.4f} against {expected:.4f}"


async def count_of_a_low_dco(dut, corner):
    # The held count has one more edge when the DCO is low at the reference edge. With a duty
    # of 0.4, measurements start and end in different halves, and each step's error must still
    # match the rate.
    fcw = 20
    dco = Plant(corner, fcw, duty=0.4)
    steps = await step_errors(dut, dco, fcw, 430)
    check_steps(steps)
    crossed = sum(crossing for _, _, crossing in steps)
    assert len(steps) >= 12 and crossed >= 3, f"{len(steps)} steps checked, {crossed} across halves"


@cocotb.test()
async def count_of_a_low_dco_in_search_slow(dut):
    await count_of_a_low_dco(dut, "slow")


@cocotb.test()
async def count_of_a_low_dco_in_search_fast(dut):
    await count_of_a_low_dco(dut, "fast")


@cocotb.test()
async def trials_above_8_ghz_in_search_fast(dut):
    # The fast ring's upper bands run past 32 cycles a reference (8 GHz), where the 5-bit count
    # wraps. The search for the largest word tries coarse 30 and 29 and medium codes above the
    # chosen band's mid-scale there, and each must read fast.
    fcw = 31
    dco = Plant("fast", fcw)
    steps = await step_errors(dut, dco, fcw, 670)
    above = [(measured, expected) for measured, expected, _ in steps if expected < fcw - 32 + 0.01]
    assert len(above) >= 2, f"{len(above)} steps above 32 cycles a reference"
    check_steps(steps)
    assert int(dut.state.value) == ST_TRACK and int(dut.locked.value) == 1, "no lock after the search"
    assert int(dut.cal_failed.value) == 0 and int(dut.search_count.value) == 1
    assert abs(dco.rate - fcw) < 2 * dco.fine_gain(codes(dut)), f"rate {dco.rate:.4f} at the end"


@cocotb.test()
async def ratio_seed_at_the_top_of_the_range_slow(dut):
    # The search for word 16 ends in band 31, whose mid-scale runs 1.8 cycles a reference slow, so
    # the medium search climbs, and its next trial, 16 medium codes up, lies past a ring that tops
    # out at 17 cycles a reference (4.25 GHz). The chosen code and the ratio trials lie below it.
    await search_and_lock(dut, "slow", 16, ceiling=17.0)


@cocotb.test()
async def saturated_bank_starts_a_search_slow(dut):
    # Every word from 14.2 cycles a reference up lies in band 31 at slow, so the ring speeds up
    # until the banks give out at the bottom, and the new search must find a slower band.
    fcw = 16
    dco, history = await search_and_lock(dut, "slow", fcw, cycles=680)
    # The 72,000 cycles of drift run with the SAFF clock dither, as the loop does on transistors.
    # Without it the gain LMS reads a parked edge and falls to its floor (Gain estimate in a
    # noiseless lock).
    dut.saff_dither_en.value = 1
    ramp = {"searching": False}

    def drift(cycle, entry, model):
        # the ring speeds up by 37.5 kHz a reference cycle until the banks give out
        if entry["state"] in SEARCHING:
            ramp["searching"] = True
        if not ramp["searching"]:
            model.rate_offset += 0.00015

    after = await run_watched(dut, dco, 72000, on_edge=drift)
    start = first(after, lambda e: e["state"] == ST_BAND_SEARCH)
    assert start is not None, "no search while the ring drifted"
    log(dut, after[:start:500])
    log(dut, after[start - 30:start + 5])
    held = after[start - 1]
    assert held["codes"][1] == 0 and held["codes"][2] <= 1, f"codes {held['codes']} before the search"
    assert after[start]["losses"] == 1 and after[start]["searches"] == 2

    # the clipped fine code lets the error pass a quarter UI just before the integral gives out
    dropped = first(after, lambda e: not e["locked"])
    assert start - 30 <= dropped <= start, f"lock dropped at {dropped}, search at {start}"
    relocked = first(after, lambda e: e["locked"], start=start)
    assert relocked is not None, "no lock after the new search"
    dut._log.info("codes %s before the search at %d, %s at lock %d", held["codes"], start,
                  after[relocked]["codes"], relocked)
    assert after[relocked]["codes"][0] < held["codes"][0], "the new band is not slower"
    assert abs(after[-1]["rate"] - fcw) < 2 * dco.fine_gain(after[-1]["codes"])
