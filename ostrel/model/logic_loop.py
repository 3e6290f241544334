import math

import numpy as np
from numba import njit

from ostrel.model.dco import at_temperature, logic_period
from ostrel.model.logic.ostrel_core import OstrelCore
from ostrel.model.loop import (CLOCK_STAGES, FINE_MAX, LOCK_CYCLE, LOSSES, MEDIUM_MAX, NODES, REFERENCE_PERIOD,
                               RESULTS, SEARCHES, FAILED, GAIN_EST, PERIOD_EST, RATIO_EST, DUTY_EST, INTEGRAL,
                               DUTY_LEARNED, CLOCK_SIZE_EST, RATIO_NODE, RATIO_MEASURED, PERIOD_COLUMN,
                               GAIN_COLUMN, CLOCK_SIZE_COLUMN, applied_period, per_cycle, sample, wrap)
from ostrel.model.logic.spill_ratio import floored
from ostrel.model.logic.package import ST_ALIGN, ST_PRESET_WAIT, ST_RESET, ST_TRACK
from ostrel.model.tdc import tdc_at_temperature

TAPS = 32
# cycles the logic takes from reset to its first state: two for the reset synchroniser, one in reset
RESET_CYCLES = 3
PERIOD_LSB = 2.0**-8
GAIN_LSB = 2.0**-18
RATIO_LSB = 2.0**-16
DUTY_LSB = 2.0**-16
INTEGRAL_LSB = 2.0**-16
CLOCK_SIZE_LSB = 2.0**-24


@njit(cache=False)
def pack(levels):
    """SAFF levels as the logic's word, odd taps inverted."""
    word = 0
    for k in range(TAPS):
        word |= (levels[k] ^ (k & 1)) << k
    return word


@njit(cache=False)
def seed_nodes(ctrl, ratio_nodes):
    """A ratio seed for each node, each floored at once against the other two raw seeds. The logic
    floors one node a cycle against the ratios that it holds at the time."""
    raw = np.empty(NODES, dtype=np.int64)
    for node in range(NODES):
        raw[node] = int(round(ratio_nodes[node] / RATIO_LSB))
    for node in range(NODES):
        ctrl.spill_ratio.ratio[node] = floored(raw[node], raw[(node + 1) % NODES], raw[(node + 2) % NODES])


@njit(cache=False)
def simulate_logic(dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty,
                   tdc_temps, tdc_rise, tdc_fall, retimer_s, temperature, control_words, cold, preset_codes,
                   preset_fraction, period_seed, gain_seed, ratio_seed, ratio_nodes, duty_seed, start_error_s,
                   alpha, rho, saff_dither_en, start_phase, jump_cycle, jump_ui, clock_table, clock_stages,
                   upset_cycle, upset_gain, upset_ratio, replay_levels, replay_counts, reference_s, tdc_s, dco_ui):
    """The loop with the logic's own controller, to the bit, edge by edge.

    Seeds, preset and gains are the integers on the logic's ports. ratio_nodes, where not
    negative, is a seed for each node, which the logic's one ratio port cannot give; it replaces
    the loaded ratios while the logic loads its seeds. Outputs are those of
    loop.simulate."""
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

    ctrl = OstrelCore()
    enable = 1
    preset_start = 0 if cold else 1
    fcw = int(control_words[0])

    for _ in range(RESET_CYCLES):
        ctrl.clock(0, 0, enable, preset_start, 0, saff_dither_en, fcw, preset_codes, preset_fraction,
                   gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho)
    own_nodes = ratio_nodes[0] >= 0
    if own_nodes:
        seed_nodes(ctrl, ratio_nodes)

    applied = np.array([float(ctrl.loop_filter.coarse_code), float(ctrl.loop_filter.medium_code),
                        float(ctrl.loop_filter.fine_code)])
    pending = applied.copy()
    phase = start_phase
    band, reference, medium_units, fine_units, duty = at_temperature(
        dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty, temperature[0])
    tdc_temp = temperature[0]
    rise, fall, clock_levels, setpoint_s = tdc_at_temperature(tdc_temps, tdc_rise, tdc_fall, clock_table, tdc_temp)
    period = applied_period(band, reference, medium_units, fine_units, applied)
    aligned = False
    searches_before = 0
    losses_before = 0

    for k in range(n):
        fcw = int(control_words[k])
        band, reference, medium_units, fine_units, duty = at_temperature(
            dco_temps, band_period, reference_period, medium_unit, fine_unit, dco_duty, temperature[k])
        if temperature[k] != tdc_temp:
            tdc_temp = temperature[k]
            rise, fall, clock_levels, setpoint_s = tdc_at_temperature(tdc_temps, tdc_rise, tdc_fall, clock_table,
                                                                      tdc_temp)
        state = ctrl.sequencer.state

        # preset start: the reference is stepped so that the alignment edge sees start_error_s
        if state == ST_ALIGN and not cold and not aligned:
            aligned = True
            whole = math.floor(phase)
            fraction = ((setpoint_s + start_error_s) / period) % 1.0
            phase = whole + fraction

        # a step of the dco phase, which the loop sees as the opposite reference step
        if k == jump_cycle:
            phase += jump_ui

        # estimates upset by a test
        if k == upset_cycle:
            ctrl.normalise.gain_acc = int(ctrl.normalise.gain_acc * upset_gain)
            for node in range(NODES):
                ctrl.spill_ratio.ratio[node] = int(ctrl.spill_ratio.ratio[node] * upset_ratio)

        # sample at the reference edge, the saff clock delayed by its dither levels
        delay = 0.0
        level_zero = 0.0
        dither_levels = ctrl.clock_dither.levels
        for stage in range(clock_stages):
            delay += clock_levels[stage, (dither_levels >> (3 * stage)) & 7]
            level_zero += clock_levels[stage, 0]
        seen = phase + per_cycle(reference_s, k) / period
        levels, count = sample(seen, period, duty, rise, fall, delay, level_zero, retimer_s[k],
                               per_cycle(tdc_s, k))
        if k < replay_counts.size:
            levels = replay_levels[k]
            count = replay_counts[k]
        fraction_true = seen - math.floor(seen)
        error_s[k] = wrap(fraction_true * period - setpoint_s, period)
        states[k] = state
        codes[k, 0] = applied[0]
        codes[k, 1] = applied[1]
        codes[k, 2] = applied[2]

        ctrl.clock(pack(levels), count, enable, preset_start, 0, saff_dither_en, fcw, preset_codes,
                   preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho)

        # each node's own seed in place of the port's, as long as the logic loads seeds
        if own_nodes and (state == ST_RESET or state == ST_PRESET_WAIT):
            seed_nodes(ctrl, ratio_nodes)

        if ctrl.lock_detect.search_count != searches_before:
            results[SEARCHES] += ctrl.lock_detect.search_count - searches_before
            searches_before = ctrl.lock_detect.search_count
        if ctrl.lock_detect.loss_count != losses_before:
            results[LOSSES] += ctrl.lock_detect.loss_count - losses_before
            losses_before = ctrl.lock_detect.loss_count
        if ctrl.sequencer.cal_failed == 1:
            results[FAILED] = 1
        locked_at[k] = ctrl.lock_detect.locked
        if ctrl.lock_detect.locked == 1 and results[LOCK_CYCLE] < 0:
            results[LOCK_CYCLE] = k

        # headroom of the medium and fine banks in the present band
        if state == ST_TRACK:
            now = 1 / period
            present = int(applied[0])
            fastest = 1 / logic_period(band, reference, medium_units, fine_units, present, MEDIUM_MAX, FINE_MAX)
            slowest = 1 / logic_period(band, reference, medium_units, fine_units, present, 0, 0)
            headroom[k] = min(fastest - now, now - slowest)

        estimates[k, PERIOD_COLUMN] = (ctrl.normalise.period_acc >> 8) * PERIOD_LSB
        estimates[k, GAIN_COLUMN] = (ctrl.normalise.gain_acc >> 8) * GAIN_LSB
        for stage in range(CLOCK_STAGES):
            estimates[k, CLOCK_SIZE_COLUMN + stage] = ctrl.clock_dither.size[stage] * CLOCK_SIZE_LSB
        for node in range(NODES):
            ratios[k, node] = ctrl.spill_ratio.ratio[node] * RATIO_LSB
            if state == ST_TRACK and k > 0 and ratios[k, node] != ratios[k - 1, node]:
                results[RATIO_MEASURED] += 1

        # codes reach the banks one cycle after the logic sets them
        applied[:] = pending
        pending[0] = ctrl.loop_filter.coarse_code
        pending[1] = ctrl.loop_filter.medium_code
        pending[2] = ctrl.loop_filter.fine_code

        # dco over the next reference period
        period = applied_period(band, reference, medium_units, fine_units, applied)
        phase += REFERENCE_PERIOD / period + per_cycle(dco_ui, k)

    results[GAIN_EST] = (ctrl.normalise.gain_acc >> 8) * GAIN_LSB
    results[PERIOD_EST] = (ctrl.normalise.period_acc >> 8) * PERIOD_LSB
    results[RATIO_EST] = ratios[n - 1].mean()
    results[DUTY_EST] = (ctrl.normalise.duty_acc >> 8) * DUTY_LSB
    results[INTEGRAL] = ctrl.loop_filter.integral * INTEGRAL_LSB
    results[DUTY_LEARNED] = 1 if ctrl.normalise.duty_samples == 63 else 0
    for stage in range(CLOCK_STAGES):
        results[CLOCK_SIZE_EST + stage] = ctrl.clock_dither.size[stage] * CLOCK_SIZE_LSB
    for node in range(NODES):
        results[RATIO_NODE + node] = ratios[n - 1, node]
    return error_s, states, codes, estimates, ratios, headroom, locked_at, results
