import re

import numpy as np
import pytest

from ostrel import dither_fit as fit
from ostrel.dither_runs import PERIOD, START, bit_source, temperature_figures
from ostrel.measure import MeasurementError
from ostrel.tdc_fit import TAPS

VDD = 0.7
PS = 1e-12


def edges_wave(time, rises, width=300 * PS, edge=10 * PS):
    """Pulses of full swing whose rising edges cross vdd/2 at the given times."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        wave += up - down
    return VDD * wave


# control bits

def test_code_bits_put_each_stage_on_its_own_bits_lsb_first():
    assert fit.code_bits((5, 0, 7)) == [1, 0, 1, 0, 0, 0, 1, 1, 1]
    assert fit.code_bits((1, 0, 0)) == [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert fit.code_bits((0, 4, 0)) == [0, 0, 0, 0, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("levels", [(8, 0, 0), (-1, 0, 0), (2.5, 0, 0), (True, 0, 0), (1, 2), ("3", 0, 0), 5, None])
def test_code_bits_refuse_a_bad_level(levels):
    with pytest.raises(MeasurementError):
        fit.code_bits(levels)


def test_stage_cycles_run_one_stage_with_the_others_at_mid():
    cycles = fit.sequence()
    for stage in range(fit.STAGES):
        for level, index in enumerate(fit.stage_cycles(stage)):
            expected = [fit.MID] * fit.STAGES
            expected[stage] = level
            assert cycles[index] == tuple(expected)


def test_level_sequence_reads_every_level_of_every_stage_once():
    cycles = fit.level_sequence()
    assert len(cycles) == 1 + 3 * fit.LEVELS - 2
    assert cycles[0] == (fit.MID,) * 3
    assert len(set(cycles[1:])) == len(cycles) - 1
    assert set(cycles) <= set(fit.sequence())


@pytest.mark.parametrize("sequence", [fit.level_sequence, fit.sequence])
def test_level_delays_known_answer(sequence):
    units = np.array([0.9, 1.0, 1.3]) * PS
    cycles = sequence()
    delays = np.array([60 * PS + np.dot(levels, units) for levels in cycles])
    # the settling cycle reads late and is never taken
    delays[0] += 5 * PS
    table = fit.level_delays(delays, cycles)
    assert table.shape == (3, fit.LEVELS)
    assert table == pytest.approx(units[:, None] * np.arange(fit.LEVELS), abs=1e-18)


def test_level_delays_refuse_a_short_or_garbled_sequence():
    cycles = fit.level_sequence()
    delays = np.full(len(cycles), 60 * PS)
    with pytest.raises(MeasurementError, match="level 7 of stage 2"):
        fit.level_delays(delays[:-1], cycles[:-1])
    with pytest.raises(MeasurementError, match="one finite delay"):
        fit.level_delays(delays[:-1], cycles)
    delays[3] = np.nan
    with pytest.raises(MeasurementError, match="one finite delay"):
        fit.level_delays(delays, cycles)


def test_mid_cycles_leave_out_the_settling_cycle():
    cycles = fit.sequence()
    found = fit.mid_cycles()
    assert 0 not in found and len(found) == 4
    assert all(cycles[i] == (fit.MID,) * fit.STAGES for i in found)


@pytest.mark.parametrize("stage", [-1, 3, 1.0, None])
def test_stage_cycles_refuse_a_bad_stage(stage):
    with pytest.raises(MeasurementError):
        fit.stage_cycles(stage)


def test_bit_sources_hold_the_complement_through_each_sampling_edge():
    # the kit inverter behind the source inverts, so the source carries the complement
    values = [0, 1, 1, 0, 1]
    line = bit_source("d3", values, VDD)[0]
    numbers = [float(x.rstrip("p")) * (PS if x.endswith("p") else 1)
               for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    for cycle, value in enumerate(values):
        edge = START + cycle * PERIOD
        assert np.interp(edge, times, levels) == pytest.approx((1 - value) * VDD)


# delays

def test_edge_delays_known_answer():
    time = np.arange(0, 3000 * PS, 0.25 * PS)
    rises = np.array([200, 1200, 2200]) * PS
    delays = np.array([20, 35, 61]) * PS
    found = fit.edge_delays(time, edges_wave(time, rises), edges_wave(time, rises + delays), VDD / 2, 3)
    assert found == pytest.approx(delays, abs=0.01 * PS)


def test_edge_delays_refuse_an_inverted_output():
    time = np.arange(0, 3000 * PS, 0.25 * PS)
    rises = np.array([200, 1200, 2200]) * PS
    inverted = VDD - edges_wave(time, rises + 20 * PS)
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, edges_wave(time, rises), inverted, VDD / 2, 3)


def test_edge_delays_refuse_swapped_waveforms():
    time = np.arange(0, 3000 * PS, 0.25 * PS)
    rises = np.array([200, 1200, 2200]) * PS
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, edges_wave(time, rises + 20 * PS), edges_wave(time, rises), VDD / 2, 3)


def test_edge_delays_refuse_a_missing_or_late_edge():
    time = np.arange(0, 3000 * PS, 0.25 * PS)
    rises = np.array([200, 1200, 2200]) * PS
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, edges_wave(time, rises), edges_wave(time, rises[:2] + 20 * PS), VDD / 2, 3)
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, edges_wave(time, rises), edges_wave(time, rises + 1100 * PS, width=100 * PS),
                        VDD / 2, 3)


def test_edge_delays_refuse_garbled_waveforms():
    time = np.arange(0, 3000 * PS, 0.25 * PS)
    wave = edges_wave(time, [200 * PS])
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, wave, wave[:-1], VDD / 2, 1)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        fit.edge_delays(time, broken, wave, VDD / 2, 1)


# tdc step

def taps(step):
    return 100 * PS + step * np.arange(TAPS)


def test_mean_step_averages_both_senses():
    assert fit.mean_step({"rise": taps(7 * PS), "fall": taps(9 * PS)}) == pytest.approx(8 * PS)


@pytest.mark.parametrize("edges", [
    {"rise": taps(7 * PS)},
    {"rise": taps(7 * PS), "fall": taps(7 * PS)[:-1]},
    {"rise": taps(7 * PS), "fall": np.where(np.arange(TAPS) == 5, np.nan, taps(7 * PS))},
    {"rise": taps(7 * PS), "fall": taps(7 * PS)[::-1]},
])
def test_mean_step_refuses_bad_tap_times(edges):
    with pytest.raises(MeasurementError):
        fit.mean_step(edges)


# stage figures

def test_stage_size_known_answer_in_steps():
    delays = (50 + np.arange(8)) * PS
    assert fit.stage_figures(delays, 8 * PS)["size"] == pytest.approx(1.0)
    assert fit.stage_figures(delays, 4 * PS)["size"] == pytest.approx(2.0)
    assert fit.stage_figures(50 * PS + 2 * np.arange(8) * PS, 8 * PS)["size"] == pytest.approx(2.0)


def test_stage_spread_and_monotonic():
    steps = np.array([1.0, 1.0, 1.5, 1.0, 0.5, 1.0, 1.0]) * PS
    result = fit.stage_figures(np.concatenate([[0], np.cumsum(steps)]), 8 * PS)
    assert result["spread_pct"] == pytest.approx(50.0)
    assert result["monotonic"]
    assert result["steps"] == pytest.approx(steps / (8 * PS))

    steps[4] = -0.5 * PS
    result = fit.stage_figures(np.concatenate([[0], np.cumsum(steps)]), 8 * PS)
    assert not result["monotonic"]


def test_stage_levels_in_reverse_fail():
    with pytest.raises(MeasurementError):
        fit.stage_figures((57 - np.arange(8)) * PS, 8 * PS)


@pytest.mark.parametrize("delays,step", [
    (np.arange(7) * PS, 8 * PS),
    (np.where(np.arange(8) == 3, np.nan, np.arange(8)) * PS, 8 * PS),
    (np.arange(8) * PS, 0.0),
    (np.arange(8) * PS, np.nan),
])
def test_stage_figures_refuse_garbled_input(delays, step):
    with pytest.raises(MeasurementError):
        fit.stage_figures(delays, step)


def test_worst_picks_in_either_order():
    small = fit.stage_figures((np.arange(8) * 0.8) * PS, 8 * PS)
    large = fit.stage_figures(np.array([0, 1.2, 2.4, 3.6, 4.4, 6.0, 7.2, 8.4]) * PS, 8 * PS)
    for order in ([small, large], [large, small]):
        result = fit.worst(order)
        assert result["size_min"] == pytest.approx(small["size"])
        assert result["size_max"] == pytest.approx(large["size"])
        assert result["spread_pct"] == pytest.approx(large["spread_pct"])
        assert result["level_step_min"] == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        fit.worst([])


def test_temperature_figures_from_a_whole_sequence():
    units = np.array([0.9, 1.0, 1.1]) * PS
    delays = np.array([60 * PS + np.dot(levels, units) for levels in fit.sequence()])
    result = temperature_figures(dict(delays=delays), 8 * PS)
    assert [s["size"] for s in result["stages"]] == pytest.approx([0.9, 1.0, 1.1])
    assert result["delay_min"] == pytest.approx(60 * PS)
    assert result["delay_max"] == pytest.approx(60 * PS + 7 * units.sum())
    assert result["repeat"] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(MeasurementError):
        temperature_figures(dict(delays=delays[:-1]), 8 * PS)


# power

def test_mean_power_known_answer_and_sign():
    time = np.linspace(0, 4e-9, 401)
    current = np.full(time.size, 10e-6)
    assert fit.mean_power(time, current, VDD, 1e-9, 3e-9) == pytest.approx(7e-6)
    pulse = np.where((time > 1.5e-9) & (time < 2.5e-9), 20e-6, 0.0)
    assert fit.mean_power(time, pulse, VDD, 1e-9, 3e-9) == pytest.approx(7e-6, rel=0.02)
    assert fit.mean_power(time, -current, VDD, 1e-9, 3e-9) == pytest.approx(-7e-6)


def test_mean_power_refuses_bad_input():
    time = np.linspace(0, 4e-9, 401)
    current = np.full(time.size, 10e-6)
    with pytest.raises(MeasurementError):
        fit.mean_power(time, current, VDD, 3e-9, 5e-9)
    with pytest.raises(MeasurementError):
        fit.mean_power(time, current[:-1], VDD, 1e-9, 3e-9)
    current[50] = np.nan
    with pytest.raises(MeasurementError):
        fit.mean_power(time, current, VDD, 1e-9, 3e-9)


# the dither in the loop

NS = 1e-9
INPUTS = np.array([1, 5, 9, 13, 17]) * NS


def test_clock_delays_pair_each_clock_edge_with_its_own_input_edge():
    clocks = INPUTS + np.array([50, 51, 60, 75, 52]) * PS
    assert fit.clock_delays(INPUTS, clocks, NS) == pytest.approx(np.array([50, 51, 60, 75, 52]) * PS)
    # a gated first edge leaves the others paired
    assert fit.clock_delays(INPUTS, clocks[2:], NS) == pytest.approx(np.array([60, 75, 52]) * PS)


def test_clock_delays_refuse_unpaired_or_garbled_edges():
    with pytest.raises(MeasurementError, match="no input edge before"):
        fit.clock_delays(INPUTS, INPUTS - 10 * PS, NS)
    with pytest.raises(MeasurementError, match="more than"):
        fit.clock_delays(INPUTS, INPUTS + 2 * NS, NS)
    with pytest.raises(MeasurementError, match="two clock edges"):
        fit.clock_delays(INPUTS, np.array([1.05, 1.1, 5.05]) * NS, NS)
    with pytest.raises(MeasurementError, match="rise strictly"):
        fit.clock_delays(INPUTS, INPUTS[::-1] + 50 * PS, NS)
    with pytest.raises(MeasurementError):
        fit.clock_delays([], INPUTS, NS)


def test_undithered_edges_take_the_delay_before_the_dither():
    delays = np.array([50.0, 50.2, 50.1, 70.0, 58.0]) * PS
    held, found = fit.undithered_edges(INPUTS, INPUTS + delays, 3, NS, PS)
    assert found == pytest.approx(delays)
    assert held == pytest.approx(INPUTS + 50.1 * PS)
    # a later start of the dither takes more quiet edges
    early = np.array([60.0, 60.0, 60.0, 60.0, 75.0]) * PS
    held, _ = fit.undithered_edges(INPUTS, INPUTS + early, 4, NS, PS)
    assert held == pytest.approx(INPUTS + 60 * PS)


def test_undithered_edges_refuse_a_moving_or_missing_quiet_delay():
    delays = np.array([50.0, 55.0, 50.0, 70.0, 58.0]) * PS
    with pytest.raises(MeasurementError, match="moved by"):
        fit.undithered_edges(INPUTS, INPUTS + delays, 3, NS, PS)
    for quiet in (1, 0, 6, 2.0, True):
        with pytest.raises(MeasurementError):
            fit.undithered_edges(INPUTS, INPUTS + 50 * PS, quiet, NS, PS)


def pin_waves(time, edges, codes):
    """Control pin waveforms that hold each code from half a period before its edge."""
    pins = np.zeros((9, time.size))
    for edge, code in zip(edges, codes):
        for k, bit in enumerate(fit.code_bits(code)):
            pins[k, time >= edge - 2 * NS] = VDD * bit
    return list(pins)


def test_levels_at_each_edge_read_stage_by_stage_lsb_first():
    time = np.linspace(0, 20 * NS, 2001)
    codes = [(0, 0, 0), (5, 0, 7), (1, 0, 0), (4, 0, 0), (0, 6, 3)]
    levels = fit.levels_at(time, pin_waves(time, INPUTS, codes), INPUTS, VDD / 2)
    assert levels.tolist() == [list(c) for c in codes]
    with pytest.raises(MeasurementError):
        fit.levels_at(time, pin_waves(time, INPUTS, codes)[:8], INPUTS, VDD / 2)


def loop_run(sizes, cycles=40, step=8 * PS, seed=3):
    levels = np.random.default_rng(seed).integers(0, 8, size=(cycles, 3))
    delays = 50 * PS + levels @ (np.asarray(sizes) * step / 8)
    return delays, levels


def test_loop_stage_sizes_known_answer_in_either_order():
    delays, levels = loop_run((0.9, 1.0, 1.2))
    assert fit.loop_stage_sizes(delays, levels, 8 * PS) == pytest.approx([0.9, 1.0, 1.2])
    delays, levels = loop_run((1.2, 1.0, 0.9))
    assert fit.loop_stage_sizes(delays, levels, 8 * PS) == pytest.approx([1.2, 1.0, 0.9])
    # twice the step reads half the size
    assert fit.loop_stage_sizes(delays, levels, 16 * PS) == pytest.approx([0.6, 0.5, 0.45])
    # levels that shorten the delay read negative
    assert fit.loop_stage_sizes(100 * PS - delays, levels, 8 * PS) == pytest.approx([-1.2, -1.0, -0.9])


def test_loop_stage_sizes_refuse_levels_that_do_not_separate_the_stages():
    delays, levels = loop_run((1.0, 1.0, 1.0))
    together = np.repeat(levels[:, :1], 3, axis=1)
    with pytest.raises(MeasurementError, match="on its own"):
        fit.loop_stage_sizes(delays, together, 8 * PS)
    with pytest.raises(MeasurementError, match="on its own"):
        fit.loop_stage_sizes(delays[:3], levels[:3], 8 * PS)


@pytest.mark.parametrize("change", ["short", "nan", "step", "shape"])
def test_loop_stage_sizes_refuse_garbled_input(change):
    delays, levels = loop_run((1.0, 1.0, 1.0))
    step = 8 * PS
    if change == "short":
        delays = delays[:-1]
    elif change == "nan":
        delays[4] = np.nan
    elif change == "step":
        step = -step
    else:
        levels = levels[:, :2]
    with pytest.raises(MeasurementError):
        fit.loop_stage_sizes(delays, levels, step)
