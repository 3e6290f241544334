import numpy as np
import pytest

from ostrel.measure import MeasurementError
from ostrel.tdc_fit import (
    SAFFS,
    TAPS,
    decode_sweep,
    edge_position,
    judge_word,
    line_figures,
    normalise,
    tap_edge_times,
    transitions,
    worst_edge,
    worst_resolve,
    worst_skew,
)

VDD = 0.7
PS = 1e-12
EDGE = 10 * PS


def grid(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5 * PS, 1.5 * PS, int(stop / PS) * 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ramp(time, start, rising, duration=EDGE):
    """A full-swing edge that crosses vdd/2 at start + duration/2."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def line(time, first, step_rise, step_fall):
    """Taps for a rising ckv_b edge at first and a falling one 400 ps later."""
    taps = []
    for k in range(TAPS):
        rising = k % 2 == 0
        up = ramp(time, first + k * step_rise, rising)
        down = ramp(time, first + 400 * PS + k * step_fall, not rising)
        taps.append(np.minimum(up, down) if rising else np.maximum(up, down))
    return taps


def edges_for(taps, time, first, step_rise, step_fall):
    return {
        "rise": tap_edge_times(time, taps, first, "rise", VDD / 2),
        "fall": tap_edge_times(time, taps, first + 400 * PS, "fall", VDD / 2),
    }


def word(position, sense):
    """SAFF outputs for one edge whose transition sits at the given tap position."""
    after = 1 if sense == "rise" else 0
    levels = np.array([after if k < position else 1 - after for k in range(SAFFS)])
    return levels ^ (np.arange(SAFFS) % 2)


def test_step_and_range_known_answer():
    time = grid(900 * PS)
    taps = line(time, 50 * PS, 8 * PS, 9 * PS)
    (step, step_sense), (span, span_sense) = line_figures(edges_for(taps, time, 50 * PS, 8 * PS, 9 * PS))
    assert step == pytest.approx(9 * PS, abs=0.02 * PS)
    assert step_sense == "fall"
    assert span == pytest.approx(32 * 8 * PS, abs=0.5 * PS)
    assert span_sense == "rise"


def test_step_and_range_other_order():
    time = grid(900 * PS)
    taps = line(time, 50 * PS, 9 * PS, 8 * PS)
    (step, step_sense), (span, span_sense) = line_figures(edges_for(taps, time, 50 * PS, 9 * PS, 8 * PS))
    assert step == pytest.approx(9 * PS, abs=0.02 * PS)
    assert step_sense == "rise"
    assert span == pytest.approx(32 * 8 * PS, abs=0.5 * PS)
    assert span_sense == "fall"


def test_tap_times_need_every_tap():
    time = grid(900 * PS)
    taps = line(time, 50 * PS, 8 * PS, 9 * PS)
    taps[20] = np.full_like(time, VDD)
    with pytest.raises(MeasurementError):
        tap_edge_times(time, taps, 50 * PS, "rise", VDD / 2)
    with pytest.raises(MeasurementError):
        tap_edge_times(time, taps[:-1], 50 * PS, "rise", VDD / 2)


def test_line_figures_reject_bad_input():
    times = np.arange(TAPS) * 8 * PS
    with pytest.raises(MeasurementError):
        line_figures({"rise": times})
    with pytest.raises(MeasurementError):
        line_figures({"rise": times, "fall": np.where(np.arange(TAPS) == 5, np.nan, times)})
    with pytest.raises(MeasurementError):
        line_figures({"rise": times, "fall": times[::-1]})


def test_edge_position_interpolates():
    times = 100 * PS + np.arange(TAPS) * 8 * PS
    assert edge_position(times, 100 * PS + 10.25 * 8 * PS) == pytest.approx(10.25)
    assert edge_position(times, 96 * PS) == pytest.approx(-0.5)


def test_normalise_gives_sampled_level():
    levels = np.array([1] * 5 + [0] * 27)
    bits = levels ^ (np.arange(SAFFS) % 2)
    assert list(normalise(bits)) == list(levels)
    assert transitions(levels) == [(5, "rise")]
    assert transitions(1 - levels) == [(5, "fall")]


def test_clean_word_decodes():
    assert judge_word(word(10, "rise"), [(10.3, "rise")]) == (False, False)
    assert judge_word(word(10, "rise"), [(11.0, "rise")]) == (False, False)


def test_swapped_sense_is_an_error():
    assert judge_word(word(10, "rise"), [(10.0, "fall")]) == (True, False)


def test_far_transition_is_an_error():
    assert judge_word(word(12, "fall"), [(10.0, "fall")]) == (True, False)


def test_bubble_is_found():
    bits = word(10, "rise")
    bits[13] ^= 1
    error, bubble = judge_word(bits, [(10.0, "rise")])
    assert bubble
    assert error


def test_missing_transition_is_an_error():
    bits = word(0, "rise")
    assert judge_word(bits, [(10.0, "rise")]) == (True, False)


def test_edge_at_the_word_end_may_hide():
    assert judge_word(word(0, "rise"), [(0.8, "rise")]) == (False, False)


def test_sweep_removes_common_offset():
    positions = np.arange(2.0, 28.0, 0.7)
    words = [word(int(np.floor(x + 0.5)) + 1, "fall") for x in positions]
    edges = [[(x, "fall")] for x in positions]
    errors, bubbles, offset = decode_sweep(words, edges)
    assert (errors, bubbles) == (0, 0)
    assert offset == pytest.approx(1.0, abs=0.3)


def test_sweep_counts_a_bad_word():
    positions = np.arange(2.0, 28.0, 0.7)
    words = [word(int(np.floor(x + 0.5)), "rise") for x in positions]
    words[7] = word(int(np.floor(positions[7] + 0.5)) + 3, "rise")
    errors, bubbles, _ = decode_sweep(words, [[(x, "rise")] for x in positions])
    assert (errors, bubbles) == (1, 0)


def test_garbled_words_raise():
    with pytest.raises(MeasurementError):
        normalise(np.zeros(SAFFS - 1, dtype=int))
    with pytest.raises(MeasurementError):
        normalise(np.full(SAFFS, 2))
    with pytest.raises(MeasurementError):
        decode_sweep([word(4, "rise")], [])
    with pytest.raises(MeasurementError):
        decode_sweep([word(0, "rise")], [[(20.0, "rise")]])


def clock_and_outputs(delays):
    time = grid(1000 * PS)
    starts = [100 * PS, 400 * PS, 700 * PS]
    clock = sum(ramp(time, s, True) - ramp(time, s + 150 * PS, True) for s in starts)
    outputs = []
    for delay_first, delay_second in delays:
        wave = ramp(time, starts[0] + delay_first, True) - ramp(time, starts[1] + delay_second, True)
        outputs.append(wave)
    return time, clock, outputs


def test_resolve_picks_the_slowest_output_either_order():
    for delays in ([(40 * PS, 70 * PS), (50 * PS, 45 * PS)], [(70 * PS, 40 * PS), (45 * PS, 50 * PS)]):
        time, clock, outputs = clock_and_outputs(delays)
        assert worst_resolve(time, clock, outputs, VDD / 2) == pytest.approx(70 * PS, abs=0.1 * PS)


def test_resolve_needs_a_change():
    time, clock, _ = clock_and_outputs([])
    with pytest.raises(MeasurementError):
        worst_resolve(time, clock, [np.zeros_like(time)], VDD / 2)


def test_skew_keeps_sign_of_the_largest():
    time = grid(1000 * PS)
    first = ramp(time, 100 * PS, True) - ramp(time, 300 * PS, True) + ramp(time, 500 * PS, True)
    for shifts, expected in (((3 * PS, -5 * PS), -5 * PS), ((-5 * PS, 3 * PS), -5 * PS), ((2 * PS, 6 * PS), 6 * PS)):
        second = (ramp(time, 100 * PS + shifts[0], True) - ramp(time, 300 * PS, True)
                  + ramp(time, 500 * PS + shifts[1], True))
        assert worst_skew(time, first, second, VDD / 2) == pytest.approx(expected, abs=0.05 * PS)


def test_edge_time_takes_the_slower_sense():
    time = grid(600 * PS)
    for rise, fall in ((10 * PS, 14 * PS), (14 * PS, 10 * PS)):
        wave = ramp(time, 100 * PS, True, rise) - ramp(time, 300 * PS, True, fall)
        expected = 0.6 * max(rise, fall)
        assert worst_edge(time, wave, 0.2 * VDD, 0.8 * VDD) == pytest.approx(expected, abs=0.05 * PS)


def test_edge_time_needs_an_edge():
    time = grid(100 * PS)
    with pytest.raises(MeasurementError):
        worst_edge(time, np.zeros_like(time), 0.2 * VDD, 0.8 * VDD)
