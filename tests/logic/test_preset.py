import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness import (ST_BAND_SEARCH, ST_FAILURE, ST_MEDIUM_SEARCH, ST_TRACK, codes, cold_start, drive_defaults,
                     release_reset, run_watched, start)
from plant import Plant

SEARCHING = (ST_BAND_SEARCH, ST_MEDIUM_SEARCH)
LOCK_WINDOW = 64


def log(dut, history, every=1):
    for e in history[::every]:
        dut._log.info("%5d state %d codes %s rate %.4f count %2d error %+.4f slip %d locked %d failed %d "
                      "losses %d searches %d ratio %.2f period %.2f", e["cycle"], e["state"], e["codes"],
                      e["rate"], e["count"], e["error"], e["slip"], e["locked"], e["cal_failed"], e["losses"],
                      e["searches"], e["ratio"], e["period"])


def first(history, condition, start_at=0):
    return next((e["cycle"] for e in history[start_at:] if condition(e)), None)


def ring(corner, fcw, rate_offset=0.0, band=None, **changes):
    """The plant of one corner, centred on the codes nearest the word (in one band if given),
    with a rate offset."""
    plant = Plant(corner, fcw, centre=Plant(corner).nearest_codes(fcw, band), **changes)
    plant.rate_offset = rate_offset
    return plant


async def preset_from(dut, dco, fcw, period=None, ratio=None, duty=None, again=False):
    """Preset start at the ring's centre codes with its own seeds unless others are given. A second
    start in the same case resets the logic without starting another clock."""
    seeds = dict(fcw=fcw, preset=dco.centre, gain=dco.fine_gain(dco.centre),
                 period=dco.period_steps(float(fcw)) if period is None else period,
                 ratio=dco.node_ratios(dco.centre).mean() if ratio is None else ratio,
                 duty=dco.duty if duty is None else duty)
    if not again:
        await start(dut, dco, True, **seeds)
        return
    drive_defaults(dut, **seeds)
    word, count = dco.sample()
    dut.tdc_q.value = word
    dut.count.value = count
    await release_reset(dut)
    dut.enable.value = 1
    dut.preset_start.value = 1


async def watch(dut, dco, cycles, on_edge=None):
    """run_watched with the held count that the logic acted on at each edge."""
    def record(cycle, entry, model):
        entry["count"] = int(dut.count.value)
        if on_edge is not None:
            on_edge(cycle, entry, model)

    return await run_watched(dut, dco, cycles, on_edge=record)


def count_advances(history):
    """Advance of the held count between successive words, modulo 32."""
    return [(later["count"] - earlier["count"]) % 32 for earlier, later in zip(history, history[1:])]


def held_at(history, fcw):
    """The last LOCK_WINDOW words advance the count by the word, with no slip, and lock holds."""
    tail = history[-LOCK_WINDOW:]
    advances = set(count_advances(tail))
    assert advances == {fcw}, f"the held count advanced by {sorted(advances)}, not by {fcw}"
    assert not any(e["slip"] for e in tail), "slip flagged while locked"
    assert all(e["locked"] and e["state"] == ST_TRACK for e in tail), "not locked and tracking at the end"


# preset then a new word at fast

def fast_ring_at_20():
    return ring("fast", 20)


@cocotb.test()
async def preset_then_word_changed_fast(dut):
    dco = fast_ring_at_20()
    await preset_from(dut, dco, 20)
    before = await watch(dut, dco, 200)
    log(dut, before, every=10)
    assert not any(e["state"] in SEARCHING for e in before), "a preset at the word searched"
    assert before[-1]["searches"] == 0 and before[-1]["losses"] == 0
    assert before[-1]["codes"][:2] == dco.centre[:2]
    held_at(before, 20)

    dut.fcw.value = 16
    dco.fcw = 16
    after = await watch(dut, dco, 750)
    log(dut, after, every=5)
    assert after[1]["state"] == ST_BAND_SEARCH, f"state {after[1]['state']} after the new word"
    assert after[-1]["searches"] == before[-1]["searches"] + 1
    assert after[-1]["losses"] == 0
    assert not any(e["cal_failed"] for e in after)
    assert after[-1]["codes"][0] < dco.centre[0], f"codes {after[-1]['codes']} at 16"
    held_at(after, 16)


# preset 3 % off the word at slow

def slow_ring_off_the_word(share):
    return ring("slow", 20, rate_offset=20.0 * share)


@cocotb.test()
async def preset_three_percent_off_slow(dut):
    for number, share in enumerate((0.03, -0.03)):
        dco = slow_ring_off_the_word(share)
        await preset_from(dut, dco, 20, again=number > 0)
        history = await watch(dut, dco, 900)
        log(dut, history, every=10)
        dut._log.info("ring %+.0f %% off: searches %d, losses %d, codes %s", 100 * share,
                      history[-1]["searches"], history[-1]["losses"], history[-1]["codes"])

        # never locked on another whole word
        for index, entry in enumerate(history[1:], 1):
            if entry["locked"]:
                advance = (entry["count"] - history[index - 1]["count"]) % 32
                assert advance == 20, f"locked at cycle {entry['cycle']} with the count advancing by {advance}"
        # the fine code clamps in the pull-in, so the loop searches once and locks at the word
        assert history[-1]["searches"] == 1 and history[-1]["losses"] == 0
        assert not any(e["cal_failed"] for e in history)
        held_at(history, 20)


# ratio seeded at zero, ring made to spill up at slow

SPILL_EVERY = 1500
ZERO_RATIO_CYCLES = 14000
RATIO_LIMIT = 0.02


# at slow the words 16 and 20 lie 7 and 6 medium codes below the top of their nearest bands, so
# the case runs at 16 in the top band, where the medium code starts near 42
SPILL_WORD = 16
SPILL_BAND = 31


def slow_ring_with_nodes():
    return ring("slow", SPILL_WORD, band=SPILL_BAND)


def read_ratios(dut):
    packed = int(dut.u_spill_ratio.ratio.value)
    return [((packed >> (24 * node)) & ((1 << 24) - 1)) / 2**16 for node in range(3)]


@cocotb.test()
async def ratio_seed_zero_spilling_up_slow(dut):
    dco = slow_ring_with_nodes()
    unit = dco.node_ratios(dco.centre).mean()
    await preset_from(dut, dco, SPILL_WORD, ratio=0.0)

    # the ring slows by a medium unit every SPILL_EVERY cycles once tracking
    drift = -unit * dco.fine_gain(dco.centre) / SPILL_EVERY
    mediums = []
    floored = set()
    seen = {"searching": 0, "failed": 0}
    losses = []
    learned_at = None
    tracked_from = None
    history = []
    for cycle in range(ZERO_RATIO_CYCLES):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        state = int(dut.state.value)
        bank = codes(dut)
        seen["searching"] |= state in SEARCHING
        seen["failed"] |= int(dut.cal_failed.value)
        lost = int(dut.loss_count.value)
        if not losses or lost != losses[-1][1]:
            losses.append((cycle, lost))
        if learned_at is None and int(dut.u_spill_ratio.learned.value) == 7:
            learned_at = cycle
        ratios = read_ratios(dut)
        if tracked_from is None and state == ST_TRACK:
            tracked_from = ratios
        for node in range(3):
            others = (ratios[(node + 1) % 3] + ratios[(node + 2) % 3]) / 2
            if ratios[node] > 2.5 and abs(ratios[node] - others / 2) < 2**-14:
                floored.add(node)
        if not mediums or bank[1] != mediums[-1][1]:
            mediums.append((cycle, bank[1]))
            dut._log.info("cycle %5d medium %d ratios %s locked %d losses %d", cycle, bank[1],
                          " ".join(f"{r:.3f}" for r in ratios), int(dut.locked.value), int(dut.loss_count.value))
        word, count = dco.sample()
        dut.tdc_q.value = word
        dut.count.value = count
        history.append((cycle, int(dut.locked.value), count))
        if state == ST_TRACK:
            dco.rate_offset += drift
        if int(dut.dco_en.value):
            dco.advance(dco.cycles_per_reference(*bank))

    ratios = read_ratios(dut)
    truths = dco.node_ratios(codes(dut))
    errors = [ratios[node] / truths[node] - 1 for node in range(3)]
    dut._log.info("ratios %s against %s, %s; floored nodes %s; losses %d", " ".join(f"{r:.3f}" for r in ratios),
                  " ".join(f"{r:.3f}" for r in truths), " ".join(f"{100 * e:+.2f} %" for e in errors),
                  sorted(floored), int(dut.loss_count.value))
    assert tracked_from == [2.0] * 3, f"ratios {tracked_from} from a seed of zero, not the least ratio"
    assert not seen["searching"] and int(dut.search_count.value) == 0, "the loop searched"
    assert not seen["failed"]
    assert len(mediums) - 1 >= 6, f"medium codes {mediums}"
    assert floored, "no node was lifted by the floor"
    # a ratio far too low loses lock on its spills, but no loss may follow every node's first measurement
    assert learned_at is not None, "a node's ratio was never measured"
    assert losses[-1][0] < learned_at, f"losses at {losses} after every node was measured at {learned_at}"
    tail = history[-LOCK_WINDOW:]
    assert all(locked for _, locked, _ in tail), "not locked at the end"
    assert {(b[2] - a[2]) % 32 for a, b in zip(tail, tail[1:])} == {SPILL_WORD}
    for node, error in enumerate(errors):
        assert abs(error) < RATIO_LIMIT, f"node {node} ratio {error:+.2%} off"


# a medium unit that lowers the rate fails the band search

def slow_ring_with_a_falling_unit():
    return Plant("slow", 20, node_scale=(1.0, -0.25, 1.0))


@cocotb.test()
async def falling_medium_step_fails_calibration_slow(dut):
    dco = slow_ring_with_a_falling_unit()
    await cold_start(dut, dco, 20)
    history = await watch(dut, dco, 610)
    log(dut, history, every=5)
    done = first(history, lambda e: e["state"] not in SEARCHING, start_at=4)
    assert done is not None, "the search never ended"
    assert history[done]["state"] == ST_FAILURE, f"state {history[done]['state']} after the search"
    assert all(e["state"] == ST_FAILURE and e["cal_failed"] for e in history[done:])
    assert not any(e["locked"] for e in history), "lock asserted after a failed calibration"
    assert history[-1]["searches"] == 1


# duty seed with the period seed 40 % off at fast

PERIOD_LIMIT = 0.03
DUTY = 0.45


def fast_ring_of_duty():
    # the SAFF clock dither spreads the parked edges over a step, or a half period reads whole steps
    return ring("fast", 20, duty=DUTY)


@cocotb.test()
async def preset_duty_seed_with_period_seed_40_percent_off_fast(dut):
    for number, offset in enumerate((0.4, -0.4)):
        dco = fast_ring_of_duty()
        true_period = dco.period_steps(20.0)
        await preset_from(dut, dco, 20, period=(1 + offset) * true_period, duty=DUTY, again=number > 0)
        dut.saff_dither_en.value = 1
        history = await watch(dut, dco, 400)
        log(dut, history, every=10)
        period = history[-1]["period"]
        dut._log.info("seed %+.0f %%: period %.2f steps against %.2f", 100 * offset, period, true_period)
        assert abs(period / true_period - 1) < PERIOD_LIMIT, f"period {period:.2f} steps against {true_period:.2f}"
        assert history[-1]["searches"] == 0
        held_at(history, 20)
