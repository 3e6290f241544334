import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import ST_BAND_SEARCH, ST_TRACK, codes, cold_start, preset_start
from ostrel.model import loop
from ostrel.model.figures import clock_sizes
from plant import Plant, corner_temperature, load_model

# SAFF clock dither stages in mean TDC steps, each level up to a fifth of a level off its line
STAGE_SIZES = (0.8, 1.2, 0.8)
LEVEL_SEED = 7
LEVEL_SPREAD = 0.2
SEED_OFFSET = 0.4
GAIN_LIMIT = 0.07
SIZE_LIMIT = 0.05
DITHER_CYCLES = 24000
TAIL = 6000
SAMPLE_EVERY = 8

RATIO_LIMIT = 0.02
SPILL_EVERY = 1500
RATIO_CYCLES = 14000


def read_sizes(dut):
    packed = int(dut.u_clock_dither.size.value)
    return [((packed >> (26 * stage)) & ((1 << 26) - 1)) / 2**24 for stage in range(3)]


def write_sizes(dut, sizes):
    packed = 0
    for stage, size in enumerate(sizes):
        packed |= round(size * 2**24) << (26 * stage)
    dut.u_clock_dither.size.value = packed


def gain_of(dut):
    return int(dut.gain_est.value) / 2**18


def drive(dut, dco):
    """Word and count for the present edge, then the ring advanced on the codes just set."""
    bank = codes(dut)
    word, count = dco.sample(int(dut.saff_dither.value))
    dut.tdc_q.value = word
    dut.count.value = count
    if int(dut.dco_en.value):
        dco.advance(dco.cycles_per_reference(*bank))
    return bank


async def step(dut, dco):
    """One reference cycle of the closed loop, the word taken with the levels now applied."""
    await RisingEdge(dut.ckr)
    await Timer(100, unit="ps")
    return drive(dut, dco)


def uneven_levels(model, temp):
    """Clock dither delays in s over STAGE_SIZES at temp, every level but the first off its line."""
    spread = np.random.default_rng(LEVEL_SEED).uniform(-LEVEL_SPREAD, LEVEL_SPREAD,
                                                       (loop.CLOCK_STAGES, loop.CLOCK_LEVELS))
    spread[:, 0] = 0.0
    return model.clock_levels(STAGE_SIZES, spread, temp)


async def dithered_gain(dut, corner, fcw, sign):
    model = load_model(corner)
    temp = corner_temperature(corner)
    levels = uneven_levels(model, temp)
    true_sizes = list(clock_sizes(model, levels, temp))
    dco = Plant(corner, fcw, clock_levels=levels)
    await cold_start(dut, dco, fcw)
    dut.saff_dither_en.value = 1

    # estimates put 40 % off once tracking, the sizes in both orders
    cycle = 0
    while int(dut.state.value) != ST_TRACK:
        assert cycle < 600, "the loop never reached tracking"
        await step(dut, dco)
        cycle += 1
    factor = 1 + sign * SEED_OFFSET
    seeded = [size * (factor if stage != 1 else 2 - factor) for stage, size in enumerate(true_sizes)]
    dut.u_normalise.gain_acc.value = round(dco.fine_gain(codes(dut)) * factor * 2**26)
    write_sizes(dut, seeded)
    levels_seen = set()

    gains = []
    truths = []
    sizes = []
    for cycle in range(DITHER_CYCLES):
        bank = await step(dut, dco)
        levels_seen.add(int(dut.saff_dither.value))
        if cycle >= DITHER_CYCLES - TAIL and cycle % SAMPLE_EVERY == 0:
            gains.append(gain_of(dut))
            truths.append(dco.fine_gain(bank))
            sizes.append(read_sizes(dut))
        if cycle % 2000 == 0:
            dut._log.info("cycle %5d codes %s gain %.5f (true %.5f) sizes %s state %d locked %d", cycle, bank,
                          gain_of(dut), dco.fine_gain(bank), " ".join(f"{s:.3f}" for s in read_sizes(dut)),
                          int(dut.state.value), int(dut.locked.value))

    gain = sum(gains) / sum(truths) - 1
    size_errors = [sum(entry[stage] for entry in sizes) / len(sizes) / true_sizes[stage] - 1 for stage in range(3)]
    dut._log.info("%s at %d from %+.0f %%: gain %+.2f %%, sizes %s (true %s)", corner, fcw, 100 * sign * SEED_OFFSET,
                  100 * gain, " ".join(f"{100 * e:+.2f} %" for e in size_errors),
                  " ".join(f"{s:.3f}" for s in true_sizes))
    assert len(levels_seen) > 400, f"only {len(levels_seen)} level words were applied"
    assert int(dut.search_count.value) == 1 and int(dut.loss_count.value) == 0
    assert int(dut.locked.value) == 1, "not locked at the end"
    assert abs(gain) < GAIN_LIMIT, f"gain estimate {gain:+.2%} off"
    for stage, error in enumerate(size_errors):
        assert abs(error) < SIZE_LIMIT, f"stage {stage} size {error:+.2%} off"


@cocotb.test()
async def saff_dither_seeds_high_at_16_slow(dut):
    await dithered_gain(dut, "slow", 16, 1)


@cocotb.test()
async def saff_dither_seeds_low_at_16_slow(dut):
    await dithered_gain(dut, "slow", 16, -1)


@cocotb.test()
async def saff_dither_seeds_high_at_20_slow(dut):
    await dithered_gain(dut, "slow", 20, 1)


@cocotb.test()
async def saff_dither_seeds_low_at_20_slow(dut):
    await dithered_gain(dut, "slow", 20, -1)


@cocotb.test()
async def saff_dither_seeds_high_at_16_fast(dut):
    await dithered_gain(dut, "fast", 16, 1)


@cocotb.test()
async def saff_dither_seeds_low_at_16_fast(dut):
    await dithered_gain(dut, "fast", 16, -1)


@cocotb.test()
async def saff_dither_seeds_high_at_20_fast(dut):
    await dithered_gain(dut, "fast", 20, 1)


@cocotb.test()
async def saff_dither_seeds_low_at_20_fast(dut):
    await dithered_gain(dut, "fast", 20, -1)


def read_ratios(dut):
    packed = int(dut.u_spill_ratio.ratio.value)
    return [((packed >> (24 * node)) & ((1 << 24) - 1)) / 2**16 for node in range(3)]


async def ratio_after_spills(dut, corner, offset, direction, fcw=20, band=None):
    """Preset start with the ratio seeded off, then a drift that spills about every SPILL_EVERY cycles."""
    dco = Plant(corner, fcw, centre=Plant(corner).nearest_codes(fcw, band))
    node_ratios = dco.node_ratios(dco.centre)
    fine_gain = dco.fine_gain(dco.centre)
    seed = (1 + offset) * sum(node_ratios) / 3
    await preset_start(dut, dco, fcw=fcw, gain=fine_gain, ratio=seed)

    # a ring that slows makes the loop spill up, one that speeds up spills down
    drift = -direction * node_ratios.mean() * fine_gain / SPILL_EVERY
    mediums = []
    losses = []
    learned_at = None
    for cycle in range(RATIO_CYCLES):
        bank = await step(dut, dco)
        if int(dut.state.value) == ST_TRACK:
            dco.rate_offset += drift
        lost = int(dut.loss_count.value)
        if not losses or lost != losses[-1][1]:
            losses.append((cycle, lost))
        if learned_at is None and int(dut.u_spill_ratio.learned.value) == 7:
            learned_at = cycle
        # the preset codes replace the reset codes, which are no spill
        if int(dut.state.value) == ST_TRACK and (not mediums or bank[1] != mediums[-1][1]):
            mediums.append((cycle, bank[1]))
            dut._log.info("cycle %5d medium %d ratios %s losses %d", cycle, bank[1],
                          " ".join(f"{r:.3f}" for r in read_ratios(dut)), lost)

    ratios = read_ratios(dut)
    node_ratios = dco.node_ratios(bank)
    errors = [ratios[node] / node_ratios[node] - 1 for node in range(3)]
    mean = int(dut.ratio_est.value) / 2**8 / (sum(node_ratios) / 3) - 1
    dut._log.info("%s seeded %+.0f %%: ratios %s, mean %+.2f %%", corner, 100 * offset,
                  " ".join(f"{100 * e:+.2f} %" for e in errors), 100 * mean)
    spills = len(mediums) - 1
    backs = sum(later[1] - earlier[1] != direction for earlier, later in zip(mediums, mediums[1:]))
    assert spills - 2 * backs >= 6, f"medium codes {mediums}"
    # A ratio 40 % low spills back, and a spill by a ratio 10 % off can lose lock at slow, but
    # no loss may follow the first measurement of every node.
    assert (backs > 0) == (abs(offset) > 0.25), f"{backs} spills back from a seed {offset:+.0%} off"
    assert learned_at is not None, "a node's ratio was never measured"
    assert losses[-1][0] < learned_at, f"losses at {losses} after every node was measured at {learned_at}"
    assert int(dut.locked.value) == 1
    for node, error in enumerate(errors):
        assert abs(error) < RATIO_LIMIT, f"node {node} ratio {error:+.2%} off"
    assert abs(mean) < RATIO_LIMIT, f"mean ratio {mean:+.2%} off"


@cocotb.test()
async def ratio_seed_high_by_10_percent_spilling_up_slow(dut):
    # word 20 lies 6 medium codes below the top of the slow ring, so the spills up run at word 16
    await ratio_after_spills(dut, "slow", 0.1, 1, fcw=16, band=31)


@cocotb.test()
async def ratio_seed_low_by_10_percent_spilling_down_fast(dut):
    await ratio_after_spills(dut, "fast", -0.1, -1)


@cocotb.test()
async def ratio_seed_low_by_40_percent_spilling_up_slow(dut):
    await ratio_after_spills(dut, "slow", -0.4, 1, fcw=16, band=31)


@cocotb.test()
async def ratio_seed_low_by_40_percent_spilling_down_fast(dut):
    await ratio_after_spills(dut, "fast", -0.4, -1)


RAMP_RISE = 60.0
RAMP_CYCLES = 36000
RAMP_HOLD = 2000
# the plant's temperature moves every RAMP_EVERY cycles
RAMP_EVERY = 8


async def ratio_through_a_ramp(dut, corner, fcw):
    """Preset start at the corner's temperature with the true ratios, then a ramp of RAMP_RISE
    over RAMP_CYCLES (0.42 C/us, four times the specification's ramp) and a hold, the plant
    moving its ring, taps, dither and retimer with the temperature and carrying its noise."""
    home = corner_temperature(corner)
    dco = Plant(corner, fcw, centre=Plant(corner).nearest_codes(fcw))
    await preset_start(dut, dco, fcw=fcw, gain=dco.fine_gain(dco.centre),
                       ratio=sum(dco.node_ratios(dco.centre)) / 3)
    sign = 1 if home + RAMP_RISE <= 100 else -1
    mediums, temp, tracked = [], home, 0
    for cycle in range(RAMP_CYCLES + RAMP_HOLD):
        bank = await step(dut, dco)
        if int(dut.state.value) != ST_TRACK:
            continue
        tracked += 1
        if tracked % RAMP_EVERY == 0 and tracked <= RAMP_CYCLES:
            temp = home + sign * RAMP_RISE * tracked / RAMP_CYCLES
            dco.set_temperature(temp)
        if not mediums or bank[1] != mediums[-1]:
            mediums.append(bank[1])
            dut._log.info("cycle %5d at %.1f C medium %d ratios %s", cycle, temp, bank[1],
                          " ".join(f"{r:.3f}" for r in read_ratios(dut)))
    ratios = read_ratios(dut)
    truths = dco.node_ratios(bank)
    errors = [ratios[node] / truths[node] - 1 for node in range(3)]
    dut._log.info("%s at %d after %+.0f C: ratios %s", corner, fcw, sign * RAMP_RISE,
                  " ".join(f"{100 * e:+.2f} %" for e in errors))
    assert abs(temp - home) == RAMP_RISE, f"the ramp ended at {temp} C"
    # 60 C moves the slow ring by four medium units at FCW 20 and the fast one by twelve at 16 (noise seed 1)
    assert len(mediums) - 1 >= 4, f"medium codes {mediums}"
    assert int(dut.loss_count.value) == 0 and int(dut.search_count.value) == 0
    assert int(dut.locked.value) == 1
    for node, error in enumerate(errors):
        assert abs(error) < RATIO_LIMIT, f"node {node} ratio {error:+.2%} off"


@cocotb.test()
async def ratio_through_a_temperature_ramp_at_16_fast(dut):
    await ratio_through_a_ramp(dut, "fast", 16)


@cocotb.test()
async def ratio_through_a_temperature_ramp_at_20_slow(dut):
    await ratio_through_a_ramp(dut, "slow", 20)


# The gain LMS takes its error times 2^-11 until it has tracked for GEAR_CYCLES from a search or
# preset start, and times 2^-13 from then on.
GEAR_CYCLES = 16384
GEAR_SHIFTS = (11, 13)
GEAR_TAIL = 2000
GEAR_SEARCH_CYCLES = 2600


def lms_step(error, dither, shift):
    """Change of the gain accumulator (2^-26 UI a fine code) for an LMS error in 2^-16 UI."""
    return dither * ((error << 10) >> shift)


async def gain_updates(dut, dco, cycles, tracked, on_cycle=None):
    """Closed loop for cycles. Each gain update that tells the two shifts apart is returned with
    the tracking cycles before it, counted on from tracked and from zero at each band search."""
    updates = []
    normaliser = dut.u_normalise
    pending = None
    for cycle in range(cycles):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        if pending is not None:
            state, error, dither, before = pending
            change = int(normaliser.gain_acc.value) - before
            steps = [lms_step(error, dither, shift) for shift in GEAR_SHIFTS]
            if state == ST_BAND_SEARCH:
                tracked = 0
            elif state == ST_TRACK and change != 0 and steps[0] != steps[1]:
                assert change in steps, f"gain step {change} for error {error} and dither {dither}"
                updates.append((tracked, GEAR_SHIFTS[steps.index(change)]))
            if state == ST_TRACK:
                tracked += 1

        if on_cycle is not None:
            on_cycle(cycle)
        drive(dut, dco)

        # the error, the dither and the state that the next rising edge acts on
        await FallingEdge(dut.ckr)
        await Timer(100, unit="ps")
        pending = (int(dut.state.value), normaliser.lms_error.value.to_signed(),
                   normaliser.interval_dither.value.to_signed(), int(normaliser.gain_acc.value))
    return updates, tracked


def shifts_seen(updates, low, high):
    return {shift for tracked, shift in updates if low <= tracked < high}


@cocotb.test()
async def gain_step_held_after_16384_tracking_cycles_slow(dut):
    fcw = 20
    dco = Plant("slow", fcw, centre=Plant("slow").nearest_codes(fcw))
    await preset_start(dut, dco, fcw=fcw, gain=dco.fine_gain(dco.centre))

    updates, tracked = await gain_updates(dut, dco, GEAR_CYCLES + GEAR_TAIL, 0)
    early = [entry for entry in updates if entry[0] < GEAR_CYCLES]
    late = [entry for entry in updates if entry[0] >= GEAR_CYCLES]
    last_early = max(entry[0] for entry in early if entry[1] == GEAR_SHIFTS[0])
    dut._log.info("preset: %d updates at 2^-11 up to %d tracking cycles, %d after, shifts %s then %s",
                  len(early), last_early, len(late), shifts_seen(updates, 0, GEAR_CYCLES),
                  shifts_seen(updates, GEAR_CYCLES, tracked))
    assert tracked >= GEAR_CYCLES + GEAR_TAIL - 100, f"only {tracked} tracking cycles"
    assert len(early) > 1000 and len(late) > 200, f"{len(early)} and {len(late)} gain updates"
    assert last_early >= GEAR_CYCLES - 16, f"the last update at 2^-11 came {last_early} cycles in"
    assert shifts_seen(updates, 0, GEAR_CYCLES) == {GEAR_SHIFTS[0]}
    assert shifts_seen(updates, GEAR_CYCLES, tracked) == {GEAR_SHIFTS[1]}
    assert int(dut.search_count.value) == 0 and int(dut.locked.value) == 1

    # a new word searches, and the count starts again from the search
    def new_word(cycle):
        if cycle == 0:
            dut.fcw.value = 16
            dco.fcw = 16

    updates, tracked = await gain_updates(dut, dco, GEAR_SEARCH_CYCLES, tracked, on_cycle=new_word)
    dut._log.info("after the search: %d updates over %d tracking cycles, shifts %s", len(updates), tracked,
                  shifts_seen(updates, 0, tracked))
    assert int(dut.search_count.value) == 1 and int(dut.locked.value) == 1
    assert 1500 < tracked < GEAR_CYCLES, f"{tracked} tracking cycles after the search"
    assert len(updates) > 200 and shifts_seen(updates, 0, tracked) == {GEAR_SHIFTS[0]}
