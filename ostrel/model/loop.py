import math

import numpy as np
from numba import njit

from ostrel.model.dco import at_temperature, logic_period, unit_period
from ostrel.model.tdc import retimed_count, sampled_levels, tdc_at_temperature

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
ALPHA = 6029 / 2**16
RHO = 1426 / 2**20

# sequencer states, numbered as the logic numbers them where it has them
RESET = 0
PRESET_WAIT = 1
ALIGN = 2
TRACK = 3
BAND_SEARCH = 4
MEDIUM_SEARCH = 5
ACQUIRE = 6
FAILURE = 9
GAIN_SEED = 10

PRESET_WAIT_CYCLES = 4
SEARCH_CYCLES = 8
# The fine trials and the ratio codes are read over 64 cycles. The end points of each reading
# are quantised to a TDC step, which over 16 cycles left a node's ratio up to 4.7 % off at fast.
SEED_CYCLES = 64
SEED_FINE = (8, 24)
MEDIUM_PROBE = 8
# The ratio of each node comes from RATIO_CODES adjacent medium codes that hold the chosen one,
# from one below it where the bank allows, so that each one-code step switches a unit on another
# node. The chosen code's rate is taken from the two fine trials, and the others are measured.
RATIO_CODES = 4
ACQUIRE_LIMIT = 64
ACQUIRE_SETTLED = 8
ACQUIRE_STEPS = 2
LOCK_CYCLES = 64
LOCK_STEPS = 4
LOSS_UI = 0.25
LOSS_CYCLES = 4
SETPOINT_STEPS = 4
# taps either side of the first within which a falling edge makes the count doubtful
EDGE_GUARD_STEPS = 4
PERIOD_SHIFT = 5
DUTY_RATE = 2.0**-11
DUTY_SAMPLES = 63
DUTY_LOW = 0.25
DUTY_HIGH = 0.75
# The gain LMS steps down to GAIN_RATE_HELD after GAIN_GEAR_CYCLES tracking cycles from a search
# or preset start. At 2^-11 throughout, TDC quantisation left the estimate wandering by up to
# 10 % between chunks of 4000 cycles with doubled wire loads.
GAIN_RATE = 2.0**-11
GAIN_RATE_HELD = 2.0**-13
GAIN_GEAR_CYCLES = 16384
GAIN_FLOOR = 2.0**-12
PERIOD_FLOOR = 4.0
SPILL_MARGIN = 2.0
ERROR_LIMIT = 8.0
COARSE_MID = 16
MEDIUM_MID = 32
FINE_MID = 16
MEDIUM_MAX = 63
FINE_MAX = 32
CLOCK_LEVELS = 8
CLOCK_STAGES = 3
CLOCK_SIZE_RATE = 2.0**-12
CLOCK_SIZE_LOW = 0.5
CLOCK_SIZE_HIGH = 2.0
RATIO_WINDOW = 512
RATIO_RATE = 0.5
# share of a learned node's correction that the other nodes take
RATIO_SHARE = 0.25
RATIO_GATE = 1 / 16
# least medium-to-fine ratio of a node, fine codes
RATIO_MIN = 2.0
NODES = 3

# option bits of a run
DITHER = 1
QUANTISED_FINE = 2
QUANTISED_TDC = 4
ESTIMATED_SPILL = 8
GAIN_LMS = 16
CLOCK_DITHER = 32
RATIO_CORRECTION = 64
ALL_TERMS = DITHER | QUANTISED_FINE | QUANTISED_TDC | ESTIMATED_SPILL | GAIN_LMS | CLOCK_DITHER | RATIO_CORRECTION

# scalar results
LOSSES = 0
SEARCHES = 1
FAILED = 2
LOCK_CYCLE = 3
GAIN_EST = 4
PERIOD_EST = 5
RATIO_EST = 6
DUTY_EST = 7
INTEGRAL = 8
DUTY_LEARNED = 9
CLOCK_SIZE_EST = 10
RATIO_NODE = 13
RATIO_MEASURED = 16
RESULTS = 17

# columns of the estimates trace
PERIOD_COLUMN = 0
GAIN_COLUMN = 1
CLOCK_SIZE_COLUMN = 2


@njit(cache=False)
def decode(levels):
    """Bubble correction by a majority of three, then the first three transitions."""
    taps = levels.size
    clean = np.empty(taps, dtype=np.int64)
    for k in range(taps):
        earlier = levels[k - 1] if k > 0 else levels[0]
        later = levels[k + 1] if k < taps - 1 else levels[taps - 1]
        clean[k] = 1 if earlier + levels[k] + later >= 2 else 0
    position = np.zeros(3, dtype=np.int64)
    valid = np.zeros(3, dtype=np.int64)
    rising = np.zeros(3, dtype=np.int64)
    found = 0
    for k in range(1, taps):
        if clean[k] != clean[k - 1] and found < 3:
            position[found] = k
            valid[found] = 1
            rising[found] = clean[k - 1]
            found += 1
    return position, valid, rising


@njit(cache=False)
def wrap(value, span):
    """value folded into [-span/2, span/2)."""
    return value - span * math.floor(value / span + 0.5)


@njit(cache=False)
def sample(phase, period, duty, rise, fall, delay, level_zero, retimer_s, tdc_s):
    """SAFF levels with the SAFF clock delay s after the reference edge, and the held count.

    phase is the ring's phase at the reference edge. tdc_s is the TDC's own noise, referred to
    its input, which moves the SAFFs' decisions and not the retimer's. The retimer decides
    retimer_s after the level-0 SAFF clock edge whatever the dither level, and its ring sees each
    edge when SAFF 0 does."""
    sampled = phase + (delay + tdc_s) / period
    levels = sampled_levels(rise, fall, sampled - math.floor(sampled), period, duty)
    count = retimed_count(phase + (level_zero + retimer_s) / period, rise, fall, period, duty)
    return levels, count


@njit(cache=False)
def per_cycle(values, k):
    """Entry k of a per-cycle input, zero where the input is empty."""
    return values[k] if values.size > 0 else 0.0


@njit(cache=False)
def floor_ratios(ratios):
    """Each node's ratio raised to half the mean of the other nodes, and to RATIO_MIN, where it
    lies below."""
    floors = (ratios.sum() - ratios) / (2 * (NODES - 1))
    for node in range(NODES):
        ratios[node] = max(ratios[node], floors[node], RATIO_MIN)


@njit(cache=False)
def simulate(dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty,
             tdc_temps, tdc_rise, tdc_fall, retimer_s, temperature, control_words, cold, preset, preset_integral,
             period_seed, gain_seed, ratio_seed, duty_seed, start_error_s, alpha, rho, options, start_phase,
             jump_cycle, jump_ui, clock_table, clock_stages, upset_cycle, upset_gain, upset_ratio,
             replay_levels, replay_counts, reference_s, tdc_s, dco_ui):
    n = temperature.size
    error_s = np.zeros(n)
    states = np.zeros(n, dtype=np.int64)
    codes = np.zeros((n, 3))
    estimates = np.zeros((n, 2 + CLOCK_STAGES))
    ratios = np.zeros((n, NODES))
    headroom = np.full(n, np.nan)
    locked_at = np.zeros(n, dtype=np.int64)
    results = np.zeros(RESULTS)
    results[LOCK_CYCLE] = -1

    dither_on = (options & DITHER) != 0
    quantised_fine = (options & QUANTISED_FINE) != 0
    quantised = (options & QUANTISED_TDC) != 0
    estimated_spill = (options & ESTIMATED_SPILL) != 0
    gain_lms = (options & GAIN_LMS) != 0
    clock_dither = (options & CLOCK_DITHER) != 0
    ratio_correction = (options & RATIO_CORRECTION) != 0

    # controller registers
    state = BAND_SEARCH if cold else PRESET_WAIT
    coarse = COARSE_MID if cold else preset[0]
    medium = MEDIUM_MID if cold else preset[1]
    integral = float(FINE_MID) if cold else preset_integral
    fine = float(FINE_MID) if cold else float(preset[2])
    residual = 0.0
    # A preset start loads the estimates and the duty ratio with its codes and counts as a
    # search completed at the present control word.
    period_est = period_seed
    duty_est = 0.5 if cold else duty_seed
    duty_samples = 0 if cold else DUTY_SAMPLES
    gain_est = gain_seed
    ratio_est = ratio_seed.copy()
    floor_ratios(ratio_est)
    searched = control_words[0]
    research = False
    fine_clamped = False
    gain_cycles = 0
    ratio_learned = np.zeros(NODES, dtype=np.int64)
    ref_phase = 0.0
    dco_phase = 0.0
    counted_before = 0.0
    near_before = False
    clear_rate = 0.0
    rate_valid = False
    wait = 0
    acquire_count = 0
    settled_count = 0
    lock_count = 0
    loss_count = 0
    locked = False
    prbs = 0x7FFF
    prbs_last = 1
    dither_before = 0.0
    dither_before_last = 0.0
    offset_before = 0.0
    offset_before_last = 0.0

    # saff clock dither: the level of each stage for this sample, each stage's size estimate in
    # tdc steps, and the prbs23 that drives them
    clock_index = np.zeros(CLOCK_STAGES, dtype=np.int64)
    clock_size = np.ones(CLOCK_STAGES)
    clock_prbs = 0x7FFFFF

    # ratio measurement around a spill
    spill_age = 2 * RATIO_WINDOW
    measuring = False
    spill_node = 0
    spill_sign = 0
    spill_before = 0.0
    spill_middle = 0.0
    if cold:
        results[SEARCHES] = 1

    # search registers
    search_step = 0
    meas_age = 0
    meas_sum = 0.0
    low = 0
    high = 31
    band_rate = np.full(32, -1.0)
    medium_rate = np.full(64, -1.0)
    candidates = np.zeros(2, dtype=np.int64)
    candidate_count = 0
    candidate_index = 0
    candidate_step = np.zeros(2)
    medium_step = 0.0
    seed_rates = np.zeros(2)
    ratio_rates = np.zeros(RATIO_CODES)
    ratio_base = 0
    ratio_index = 0
    chosen_medium = MEDIUM_MID

    # dco
    applied = np.array([float(coarse), float(medium), fine])
    pending = applied.copy()
    phase = start_phase
    band, reference, medium_units, fine_units, duty = at_temperature(
        dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty, temperature[0])
    tdc_temp = temperature[0]
    rise, fall, clock_levels, setpoint_s = tdc_at_temperature(tdc_temps, tdc_rise, tdc_fall, clock_table, tdc_temp)
    period = applied_period(band, reference, medium_units, fine_units, applied)

    for k in range(n):
        fcw = control_words[k]
        band, reference, medium_units, fine_units, duty = at_temperature(
            dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty, temperature[k])
        if temperature[k] != tdc_temp:
            tdc_temp = temperature[k]
            rise, fall, clock_levels, setpoint_s = tdc_at_temperature(tdc_temps, tdc_rise, tdc_fall, clock_table,
                                                                      tdc_temp)

        # preset start: the reference is stepped so that the alignment edge sees start_error_s
        if state == ALIGN and not cold and k == PRESET_WAIT_CYCLES:
            whole = math.floor(phase)
            fraction = ((setpoint_s + start_error_s) / period) % 1.0
            phase = whole + fraction

        # a step of the dco phase, which the loop sees as the opposite reference step
        if k == jump_cycle:
            phase += jump_ui

        # estimates upset by a test
        if k == upset_cycle:
            gain_est *= upset_gain
            for node in range(NODES):
                ratio_est[node] *= upset_ratio
            floor_ratios(ratio_est)

        # sample at the reference edge, the saff clock delayed by its dither level
        seen = phase + per_cycle(reference_s, k) / period
        fraction_true = seen - math.floor(seen)
        delay = 0.0
        level_zero = 0.0
        if clock_dither:
            for stage in range(clock_stages):
                delay += clock_levels[stage, clock_index[stage]]
                level_zero += clock_levels[stage, 0]
        levels, count = sample(seen, period, duty, rise, fall, delay, level_zero, retimer_s[k],
                               per_cycle(tdc_s, k))
        # recorded words and counts replace the modelled ones, so the controller sees a real run
        if k < replay_counts.size:
            levels = replay_levels[k]
            count = replay_counts[k]
        error_s[k] = wrap(fraction_true * period - setpoint_s, period)
        states[k] = state
        codes[k, 0] = applied[0]
        codes[k, 1] = applied[1]
        codes[k, 2] = applied[2]

        # decode and dco phase
        position, valid, rising = decode(levels)
        high_steps = duty_est * period_est
        if quantised:
            if valid[0] == 0:
                steps = 0.0
            elif rising[0] == 1:
                steps = float(position[0])
            elif valid[1] == 1:
                steps = float(position[1])
            else:
                steps = position[0] + high_steps
            if valid[0] == 1:
                for stage in range(clock_stages):
                    steps -= clock_size[stage] * clock_index[stage] / CLOCK_LEVELS
            fraction = steps / period_est
            setpoint = SETPOINT_STEPS / period_est
            dco_low = 1 if (valid[0] == 1 and rising[0] == 0) else 0
            counted = ((count - dco_low) % 32) + fraction
            # a falling edge within the guard of the first tap, which the retimer and the saffs
            # may see on either side
            if valid[0] == 0:
                near_edge = False
            elif rising[0] == 1:
                near_edge = position[0] + EDGE_GUARD_STEPS >= high_steps
            else:
                near_edge = position[0] <= EDGE_GUARD_STEPS
        else:
            # an ideal tdc, which still carries its own noise
            measured = seen + per_cycle(tdc_s, k) / period
            fraction = measured - math.floor(measured)
            setpoint = setpoint_s / period
            counted = (math.floor(measured) % 32) + fraction
            near_edge = False
        # in a search, a count near the falling edge follows the rate of the last clear pair, as
        # in the logic, because the retimer decides ahead of the saffs and may count either side
        searching = state == BAND_SEARCH or state == MEDIUM_SEARCH or state == GAIN_SEED
        if searching and near_edge and rate_valid:
            predicted = counted_before + clear_rate
            counted = (predicted + wrap(counted - predicted, 1.0)) % 32.0
        if not near_edge and not near_before:
            clear_rate = (counted - counted_before) % 32.0
            rate_valid = True
        near_before = near_edge
        increment = (counted - counted_before) % 32.0
        counted_before = counted
        prediction = dco_phase + fcw
        deviation = wrap(fraction - prediction, 1.0)
        tracked = prediction + deviation

        # period and duty ratio as the logic learns them: from both half periods while the phase
        # rolls in a search, then from whole periods, or from a half period once the duty is learned
        learning = state == BAND_SEARCH or state == MEDIUM_SEARCH or state == GAIN_SEED
        loop_running = state == ACQUIRE or state == TRACK
        low_steps = period_est - high_steps
        span_first = float(position[1] - position[0])
        span_second = float(position[2] - position[1])
        high_measured = span_second if rising[0] == 1 else span_first
        if valid[2] == 1:
            period_error = float(position[2] - position[0]) - period_est
        else:
            period_error = 2 * (span_first - (low_steps if rising[0] == 1 else high_steps))
        if learning and valid[1] == 1:
            if valid[2] == 1:
                duty_error = high_measured - high_steps
            elif rising[0] == 1:
                duty_error = low_steps - span_first
            else:
                duty_error = span_first - high_steps
            period_est += period_error / 2**PERIOD_SHIFT
            duty_est += duty_error * DUTY_RATE
            if duty_samples < DUTY_SAMPLES:
                duty_samples += 1
        elif loop_running:
            if valid[2] == 1 or (valid[1] == 1 and duty_samples >= DUTY_SAMPLES):
                period_est += period_error / 2**PERIOD_SHIFT
            if valid[2] == 1:
                duty_est += (high_measured - high_steps) * DUTY_RATE
                if duty_samples < DUTY_SAMPLES:
                    duty_samples += 1
        duty_est = min(max(duty_est, DUTY_LOW), DUTY_HIGH)
        period_est = max(period_est, PERIOD_FLOOR)

        # size of each clock dither stage in tdc steps, by correlation of the phase step with its level
        if clock_dither and state == TRACK and valid[0] == 1:
            for stage in range(clock_stages):
                centred = 2 * clock_index[stage] - (CLOCK_LEVELS - 1)
                clock_size[stage] += CLOCK_SIZE_RATE * centred * deviation * period_est
                clock_size[stage] = min(max(clock_size[stage], CLOCK_SIZE_LOW), CLOCK_SIZE_HIGH)

        # fine gain by lms against the dither of the interval just measured
        if gain_lms and loop_running and valid[0] == 1 and dither_on and dither_before_last != 0:
            lms_error = deviation - gain_est * offset_before_last
            gain_rate = GAIN_RATE if gain_cycles < GAIN_GEAR_CYCLES else GAIN_RATE_HELD
            gain_est += gain_rate * lms_error * dither_before_last
            gain_est = max(gain_est, GAIN_FLOOR)
        if state == TRACK and gain_cycles < GAIN_GEAR_CYCLES:
            gain_cycles += 1

        slip = False
        saturated = False
        spilled = 0
        dither_now = 0.0
        offset_now = 0.0
        error = 0.0
        new_state = state
        if state == PRESET_WAIT:
            wait += 1
            if wait == PRESET_WAIT_CYCLES:
                new_state = ALIGN

        elif state == BAND_SEARCH or state == MEDIUM_SEARCH or state == GAIN_SEED:
            meas_age += 1
            cycles = SEED_CYCLES if state == GAIN_SEED else SEARCH_CYCLES
            if meas_age >= 2:
                meas_sum += increment
            if meas_age == cycles + 1:
                rate = meas_sum / cycles
                meas_age = 0
                meas_sum = 0.0

                if state == BAND_SEARCH and search_step == 0:
                    # binary search of the coarse code at mid-scale medium and fine
                    band_rate[coarse] = rate
                    if rate <= fcw:
                        low = coarse
                    else:
                        high = coarse - 1
                    if low < high:
                        coarse = (low + high + 1) // 2
                    else:
                        search_step = 1
                        candidates[0] = low
                        candidates[1] = min(low + 1, 31)
                        candidate_count = 2 if low < 31 else 1
                        candidate_index = 0
                        coarse = candidates[0]
                        medium = MEDIUM_MID if band_rate[coarse] < 0 else MEDIUM_MID + MEDIUM_PROBE

                elif state == BAND_SEARCH:
                    # mid-scale rate and a medium probe in each band around the target
                    if medium == MEDIUM_MID:
                        band_rate[coarse] = rate
                        medium = MEDIUM_MID + MEDIUM_PROBE
                    else:
                        candidate_step[candidate_index] = (rate - band_rate[coarse]) / MEDIUM_PROBE
                        candidate_index += 1
                        if candidate_index < candidate_count:
                            coarse = candidates[candidate_index]
                            medium = MEDIUM_MID if band_rate[coarse] < 0 else MEDIUM_MID + MEDIUM_PROBE
                        else:
                            best = -1
                            best_distance = 1e9
                            for i in range(candidate_count):
                                if candidate_step[i] > 0:
                                    distance = abs((fcw - band_rate[candidates[i]]) / candidate_step[i])
                                    if distance < best_distance:
                                        best_distance = distance
                                        best = i
                            if best < 0:
                                new_state = FAILURE
                            else:
                                coarse = candidates[best]
                                medium_step = candidate_step[best]
                                medium_rate[:] = -1.0
                                medium_rate[MEDIUM_MID] = band_rate[coarse]
                                medium_rate[MEDIUM_MID + MEDIUM_PROBE] = band_rate[coarse] + MEDIUM_PROBE * medium_step
                                low = 0
                                high = MEDIUM_MAX
                                search_step = 0
                                medium = (low + high + 1) // 2
                                new_state = MEDIUM_SEARCH

                elif state == MEDIUM_SEARCH:
                    medium_rate[medium] = rate
                    if search_step == 0:
                        if rate <= fcw:
                            low = medium
                        else:
                            high = medium - 1
                        if low < high:
                            medium = (low + high + 1) // 2
                        else:
                            search_step = 1
                    if search_step == 1:
                        # the nearer of the two codes around the target, each measured
                        upper = min(low + 1, MEDIUM_MAX)
                        if medium_rate[low] < 0:
                            medium = low
                        elif medium_rate[upper] < 0:
                            medium = upper
                        else:
                            nearest = upper if abs(medium_rate[upper] - fcw) < abs(medium_rate[low] - fcw) else low
                            medium = nearest
                            if abs(medium_rate[nearest] - fcw) > medium_step:
                                new_state = FAILURE
                            else:
                                new_state = GAIN_SEED
                                search_step = 0
                                fine = float(SEED_FINE[0])

                else:
                    # fine gain from two codes 16 apart, a medium step on each node around the
                    # chosen code, and the integral aimed at the target
                    if search_step < 2:
                        seed_rates[search_step] = rate
                    else:
                        ratio_rates[ratio_index] = rate
                    search_step += 1
                    if search_step == 1:
                        fine = float(SEED_FINE[1])
                    elif search_step == 2:
                        chosen_medium = medium
                        fine = float(FINE_MID)
                        ratio_base = min(max(chosen_medium - 1, 0), MEDIUM_MAX + 1 - RATIO_CODES)
                        # the fine bank adds period, so the rate at the middle fine code is the
                        # harmonic mean of the two trials' rates, taken to first order
                        spread = seed_rates[1] - seed_rates[0]
                        ratio_rates[chosen_medium - ratio_base] = (
                            (seed_rates[0] + seed_rates[1]) / 2 - spread * spread / (4 * fcw))
                        ratio_index = 1 if chosen_medium == ratio_base else 0
                        medium = ratio_base + ratio_index
                    elif search_step < RATIO_CODES + 1:
                        ratio_index += 1
                        if ratio_base + ratio_index == chosen_medium:
                            ratio_index += 1
                        medium = ratio_base + ratio_index
                    else:
                        gain = (seed_rates[1] - seed_rates[0]) / (SEED_FINE[1] - SEED_FINE[0])
                        centre_rate = (seed_rates[0] + seed_rates[1]) / 2
                        chosen_rate = ratio_rates[chosen_medium - ratio_base]
                        medium = chosen_medium
                        rising = True
                        for j in range(RATIO_CODES - 1):
                            rising = rising and ratio_rates[j + 1] > ratio_rates[j]
                        if gain <= 0 or not rising:
                            new_state = FAILURE
                        else:
                            gain_est = gain
                            # The loop spills in period, so each step in rate is scaled by the
                            # square of the chosen code's rate over that at the step's middle, to
                            # first order, which is up to 4 % at a step 1.5 codes away.
                            for j in range(RATIO_CODES - 1):
                                node = (MEDIUM_MAX - 1 - ratio_base - j) % NODES
                                step = (ratio_rates[j + 1] - ratio_rates[j]) / gain
                                shift = (ratio_rates[j] + ratio_rates[j + 1] - 2 * chosen_rate) / fcw
                                ratio_est[node] = step * (1 - shift)
                            ratio_learned[:] = 0
                            integral = (SEED_FINE[0] + SEED_FINE[1]) / 2 + (fcw - centre_rate) / gain
                            integral = min(max(integral, 0.0), float(FINE_MAX))
                            fine = float(math.floor(integral))
                            new_state = ALIGN
            if new_state == FAILURE:
                results[FAILED] = 1

        elif state == ALIGN:
            ref_phase = float(math.floor(counted - setpoint + 0.5))
            dco_phase = counted
            error = ref_phase - counted + setpoint
            residual = 0.0
            fine = float(math.floor(integral)) if quantised_fine else integral
            acquire_count = 0
            settled_count = 0
            lock_count = 0
            loss_count = 0
            new_state = ACQUIRE

        elif state == ACQUIRE or state == TRACK:
            ref_phase = (ref_phase + fcw) % 32.0
            if state == ACQUIRE:
                dco_phase = tracked if near_edge else counted
            else:
                dco_phase = tracked if valid[0] == 1 else prediction
                slip = valid[0] == 1 and (int(math.floor(tracked)) % 32) != (int(math.floor(counted)) % 32)
            dco_phase = dco_phase % 32.0
            error = wrap(ref_phase - dco_phase + setpoint, 32.0)
            error = min(max(error, -ERROR_LIMIT), ERROR_LIMIT)
            to_codes = 1 / gain_est

            if state == ACQUIRE:
                proportional = 2 * alpha * error * to_codes
                acquire_count += 1
                if abs(error) <= ACQUIRE_STEPS / period_est:
                    settled_count += 1
                else:
                    settled_count = 0
                if acquire_count >= ACQUIRE_LIMIT and fine_clamped:
                    research = True
                if settled_count >= ACQUIRE_SETTLED or acquire_count >= ACQUIRE_LIMIT:
                    # the integral takes the normal proportional term, so the frequency holds
                    # while the proportional gain halves
                    integral += alpha * error * to_codes
                    proportional = alpha * error * to_codes
                    new_state = TRACK
            else:
                proportional = alpha * error * to_codes
                integral += rho * error * to_codes

                # spill into the medium bank, by the ratio of the node whose unit switches
                up_node = (MEDIUM_MAX - 1 - medium) % NODES
                down_node = (MEDIUM_MAX - medium) % NODES
                relative = integral - FINE_MID
                before = integral
                node = 0
                if relative > ratio_est[up_node] / 2 + SPILL_MARGIN and medium < MEDIUM_MAX:
                    integral -= ratio_est[up_node] if estimated_spill else true_ratio(
                        band, reference, medium_units, fine_units, coarse, medium, 1)
                    medium += 1
                    spilled = 1
                    node = up_node
                elif relative < -ratio_est[down_node] / 2 - SPILL_MARGIN and medium > 0:
                    integral += ratio_est[down_node] if estimated_spill else true_ratio(
                        band, reference, medium_units, fine_units, coarse, medium, -1)
                    medium -= 1
                    spilled = -1
                    node = down_node

                # A spill back within the window means that the unit is worth more than its
                # ratio, so the ratio takes the integral's travel since, by a quarter at most
                # because a loss of lock in between can stretch the travel. A measurement starts
                # only from a settled integral.
                # A node not yet measured is raised on every spill back, because a ratio far
                # too low makes the loop spill to and fro and no window settles.
                if ratio_correction and spilled != 0:
                    back = spilled != spill_sign and node == spill_node and (
                        measuring or (ratio_learned[node] == 0 and spill_age < 2 * RATIO_WINDOW))
                    if back:
                        travel = spill_sign * (spill_before - before)
                        present = ratio_est[node]
                        ratio_est[node] = max(present, min(travel, present + present / 4))
                    measuring = not back and spill_age >= RATIO_WINDOW
                    spill_node = node
                    spill_sign = spilled
                    spill_before = before
                    spill_age = 0
                if integral < 0 or integral > FINE_MAX:
                    saturated = True
                    integral = min(max(integral, 0.0), float(FINE_MAX))

            # fine code with its fraction carried by a first-order sigma-delta
            total = integral + proportional + residual
            if quantised_fine:
                base = float(math.floor(total))
                residual = total - base
            else:
                base = total
                residual = 0.0
            fine_clamped = base < 0 or base > FINE_MAX
            if fine_clamped:
                saturated = saturated or state == TRACK
                base = min(max(base, 0.0), float(FINE_MAX))

            # first difference of a prbs15, dropped at the ends of the bank; the logic holds it
            # and its sequence through acquisition
            dither = 0
            if dither_on and state == TRACK:
                bit = ((prbs >> 14) ^ (prbs >> 13)) & 1
                dither = bit - prbs_last
                prbs = ((prbs << 1) | bit) & 0x7FFF
                prbs_last = bit
                if (dither < 0 and base <= 0) or (dither > 0 and base >= FINE_MAX):
                    dither = 0
            fine = base + dither
            dither_now = float(dither)
            offset_now = fine - integral

            # Ratio of the spilled unit from the integral one and two windows after the spill,
            # less the integral's own slope over the second window.
            if spilled == 0 and spill_age < 2 * RATIO_WINDOW:
                spill_age += 1
                if spill_age == RATIO_WINDOW:
                    spill_middle = integral
                elif spill_age == 2 * RATIO_WINDOW and measuring:
                    measured = spill_sign * (spill_before - 2 * spill_middle + integral)
                    present = ratio_est[spill_node]
                    # A window upset by a loss of lock or by a turn of the drift can be far off,
                    # so a learned ratio takes only measurements within RATIO_GATE of it.
                    if ratio_learned[spill_node] == 0 and present / 2 < measured < 2 * present:
                        ratio_est[spill_node] = measured
                        ratio_learned[spill_node] = 1
                        results[RATIO_MEASURED] += 1
                    elif ratio_learned[spill_node] == 1 and abs(measured - present) < RATIO_GATE * present:
                        ratio_est += RATIO_SHARE * (measured - present)
                        ratio_est[spill_node] += (RATIO_RATE - RATIO_SHARE) * (measured - present)
                        results[RATIO_MEASURED] += 1
                    measuring = False

            # lock detection
            if state == TRACK and new_state == TRACK:
                if not locked:
                    if abs(error) <= LOCK_STEPS / period_est:
                        lock_count += 1
                    else:
                        lock_count = 0
                    if lock_count >= LOCK_CYCLES:
                        locked = True
                        if results[LOCK_CYCLE] < 0:
                            results[LOCK_CYCLE] = k
                else:
                    if abs(error) > LOSS_UI:
                        loss_count += 1
                    else:
                        loss_count = 0
                    if slip or loss_count >= LOSS_CYCLES or saturated:
                        locked = False
                        results[LOSSES] += 1
                        new_state = ALIGN
                if saturated:
                    research = True

        # band search from mid-scale, as after a cold start, for a new control word or a bank
        # limit while tracking
        if research or fcw != searched:
            searched = fcw
            research = False
            gain_cycles = 0
            locked = False
            new_state = BAND_SEARCH
            results[SEARCHES] += 1
            coarse = COARSE_MID
            medium = MEDIUM_MID
            fine = float(FINE_MID)
            integral = float(FINE_MID)
            low = 0
            high = 31
            search_step = 0
            meas_age = 0
            meas_sum = 0.0
            band_rate[:] = -1.0
            measuring = False

        # headroom of the medium and fine banks in the present band
        if state == TRACK:
            now = 1 / period
            present = int(applied[0])
            fastest = 1 / logic_period(band, reference, medium_units, fine_units, present, MEDIUM_MAX, FINE_MAX)
            slowest = 1 / logic_period(band, reference, medium_units, fine_units, present, 0, 0)
            headroom[k] = min(fastest - now, now - slowest)

        floor_ratios(ratio_est)
        locked_at[k] = 1 if locked else 0
        estimates[k, PERIOD_COLUMN] = period_est
        estimates[k, GAIN_COLUMN] = gain_est
        for stage in range(CLOCK_STAGES):
            estimates[k, CLOCK_SIZE_COLUMN + stage] = clock_size[stage]
        ratios[k, :] = ratio_est
        dither_before_last = dither_before
        offset_before_last = offset_before
        dither_before = dither_now
        offset_before = offset_now
        state = new_state

        # next clock dither levels, three fresh bits of the prbs23 a stage, set while the reference is low
        for stage in range(CLOCK_STAGES):
            clock_index[stage] = 0
            if clock_dither and state == TRACK:
                for _ in range(3):
                    bit = ((clock_prbs >> 22) ^ (clock_prbs >> 17)) & 1
                    clock_prbs = ((clock_prbs << 1) | bit) & 0x7FFFFF
                clock_index[stage] = clock_prbs & (CLOCK_LEVELS - 1)

        # codes reach the banks one cycle after the logic sets them
        applied[:] = pending
        pending[0] = coarse
        pending[1] = medium
        pending[2] = fine

        # dco over the next reference period
        period = applied_period(band, reference, medium_units, fine_units, applied)
        phase += REFERENCE_PERIOD / period + per_cycle(dco_ui, k)

    results[GAIN_EST] = gain_est
    results[PERIOD_EST] = period_est
    results[RATIO_EST] = ratio_est.mean()
    results[DUTY_EST] = duty_est
    results[INTEGRAL] = integral
    results[DUTY_LEARNED] = 1 if duty_samples >= DUTY_SAMPLES else 0
    for stage in range(CLOCK_STAGES):
        results[CLOCK_SIZE_EST + stage] = clock_size[stage]
    for node in range(NODES):
        results[RATIO_NODE + node] = ratio_est[node]
    return error_s, states, codes, estimates, ratios, headroom, locked_at, results


@njit(cache=False)
def applied_period(band, reference, medium_units, fine_units, applied):
    """Period for the logic's codes, the fine code possibly fractional."""
    coarse = int(applied[0])
    period = logic_period(band, reference, medium_units, fine_units, coarse, int(applied[1]), 0)
    return period - fine_unit_period(band, reference, fine_units, coarse) * applied[2]


@njit(cache=False)
def fine_unit_period(band, reference, fine_units, coarse):
    """Period removed by one fine code in the logic's sense."""
    base = band[31 - coarse]
    share = (base - reference[0]) / (reference[1] - reference[0])
    return fine_units[0] + share * (fine_units[1] - fine_units[0])


@njit(cache=False)
def true_ratio(band, reference, medium_units, fine_units, coarse, medium, direction):
    """Fine codes worth the medium unit that a spill in this direction switches."""
    connected = 63 - medium
    other = connected - direction
    step = abs(unit_period(band, reference, medium_units, fine_units, 31 - coarse, connected, 16)
               - unit_period(band, reference, medium_units, fine_units, 31 - coarse, other, 16))
    return step / fine_unit_period(band, reference, fine_units, coarse)
