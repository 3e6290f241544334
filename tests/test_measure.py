import numpy as np
import pytest

from ostrel import measure
from ostrel.measure import (
    MeasurementError,
    count_advance_errors,
    cycle_counts,
    dco_phase_at,
    held_counts,
    held_error,
    phase_errors,
    reference_edges,
)

VDD = 0.7
RISE = 20e-12
FALL = 30e-12
PS = 1e-12


def sample_times(stop, seed=7):
    count = int(stop / 1e-12) + 10
    steps = np.random.default_rng(seed).uniform(1e-12, 2.5e-12, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def clock(rise_starts, high, stop, seed=7):
    """Trapezoid clock on 1 to 2.5 ps steps, crossing vdd/2 at RISE/2 after each start."""
    points = [(0.0, 0.0)]
    for start in rise_starts:
        fall = start + high
        points += [(start, 0.0), (start + RISE, VDD), (fall, VDD), (fall + FALL, 0.0)]
    points.append((stop, 0.0))
    corner_time, corner_volts = np.array(points).T
    time = sample_times(stop, seed)
    return time, np.interp(time, corner_time, corner_volts)


def mid_rise(rise_starts):
    return np.asarray(rise_starts) + RISE / 2


# reference edges from a waveform

def test_reference_edges_of_clean_clock():
    starts = 0.7e-9 + 4e-9 * np.arange(8)
    time, volts = clock(starts, 2e-9, 33e-9)
    assert np.allclose(reference_edges(time, volts, VDD), mid_rise(starts), rtol=0, atol=1e-16)


def test_reference_edges_of_dco_clock():
    starts = 37 * PS + 200 * PS * np.arange(40)
    time, volts = clock(starts, 100 * PS, 8.1e-9, seed=3)
    edges = reference_edges(time, volts, VDD)
    assert edges.size == 40
    assert np.allclose(np.diff(edges), 200 * PS, rtol=0, atol=1e-16)
    assert edges[0] == pytest.approx(47 * PS, abs=1e-16)


# dco phase at reference edges

def test_dco_phase_at_known_phase():
    dco = 47 * PS + 200 * PS * np.arange(100)
    ref = np.array([4.102e-9, 8.047e-9 + 199 * PS, 12.047e-9 + 1 * PS])
    index, since = dco_phase_at(ref, dco)
    assert list(index) == [20, 40, 60]
    assert np.allclose(since, [55.0, 199.0, 1.0], rtol=0, atol=1e-6)


def test_dco_phase_at_needs_dco_edge_before():
    dco = 47 * PS + 200 * PS * np.arange(10)
    with pytest.raises(MeasurementError):
        dco_phase_at([40 * PS, 1e-9], dco)
    with pytest.raises(MeasurementError):
        dco_phase_at([47 * PS], dco)


# the hold register's count, read on the falling edge of ckr

def hold_record(counts, order=range(5), skew=0.0, stop_bit=None):
    """ckr and the five count bits of a hold register whose count changes 30 ps after each ckr
    rise; the reference rises 300 ps before ckr, every 4 ns. bits come out in the given order."""
    ref = 1e-9 + 4e-9 * np.arange(len(counts))
    ckr_rise = ref + 300 * PS - RISE / 2
    stop = ref[-1] + 4e-9
    time, ckr = clock(ckr_rise, 2e-9, stop, seed=11)
    bits = []
    for bit in order:
        levels = np.array([(c >> bit) & 1 for c in counts], dtype=float) * VDD
        if bit == stop_bit:
            levels[len(counts) // 2:] = VDD / 2
        change = ckr_rise + RISE + 30 * PS + skew
        bits.append(levels[np.clip(np.searchsorted(change, time, side="right") - 1, 0, None)])
    return ref + 1e-12, time, ckr, bits


def advancing(first, count, fcw=20, miss_at=None):
    counts = (first + fcw * np.arange(count)) % 32
    if miss_at is not None:
        counts[miss_at:] = (counts[miss_at:] + 1) % 32
    return [int(c) for c in counts]


def test_held_counts_read_back_the_register():
    counts = advancing(7, 12)
    ref, time, ckr, bits = hold_record(counts)
    reads, values = held_counts(time, ckr, bits, VDD)
    assert list(values) == counts
    assert np.allclose(reads - ref, 300 * PS - RISE / 2 + 2e-9 + FALL / 2 - 1e-12, rtol=0, atol=1e-15)
    assert list(cycle_counts(ref, reads, values)) == counts
    assert count_advance_errors(cycle_counts(ref, reads, values), 20, 1) == 0


def test_a_miscount_is_caught_in_its_cycle_only():
    counts = advancing(7, 12, miss_at=8)
    ref, time, ckr, bits = hold_record(counts)
    per_cycle = cycle_counts(ref, *held_counts(time, ckr, bits, VDD))
    assert count_advance_errors(per_cycle, 20, 1) == 1
    assert count_advance_errors(per_cycle, 20, 9) == 0
    assert count_advance_errors(per_cycle, 21, 1) == 10
    assert count_advance_errors(per_cycle[::-1], 12, 1) == 1


def test_swapped_bit_order_is_caught():
    counts = advancing(7, 12)
    ref, time, ckr, bits = hold_record(counts, order=range(4, -1, -1))
    per_cycle = cycle_counts(ref, *held_counts(time, ckr, bits, VDD))
    assert count_advance_errors(per_cycle, 20, 1) >= 8


def test_wrap_through_zero_is_no_error():
    counts = [30, 18, 6, 26, 14, 2]
    assert count_advance_errors(counts, 20, 1) == 0
    assert count_advance_errors([c % 32 for c in counts], 52, 1) == 0


def test_a_cycle_without_a_reading_is_an_error():
    counts = advancing(3, 8)
    ref, time, ckr, bits = hold_record(counts)
    reads, values = held_counts(time, ckr, bits, VDD)
    keep = np.arange(reads.size) != 4
    per_cycle = cycle_counts(ref, reads[keep], values[keep])
    assert per_cycle[4] == -1
    assert count_advance_errors(per_cycle, 20, 1) == 2


def test_a_bit_between_levels_fails():
    ref, time, ckr, bits = hold_record(advancing(3, 8), stop_bit=2)
    with pytest.raises(MeasurementError):
        held_counts(time, ckr, bits, VDD)


def test_a_missing_bit_or_clock_fails():
    ref, time, ckr, bits = hold_record(advancing(3, 8))
    with pytest.raises(MeasurementError):
        held_counts(time, ckr, bits[:4] + [bits[4][:-1]], VDD)
    with pytest.raises(MeasurementError):
        held_counts(time, ckr, [], VDD)
    with pytest.raises(MeasurementError):
        held_counts(time, np.zeros_like(ckr), bits, VDD)


@pytest.mark.parametrize("counts, fcw, start", [
    ([20], 20, 1),
    ([4, 24, np.nan], 20, 1),
    ([4, 24.5, 12], 20, 1),
    ([4, 24, 32], 20, 1),
    ([4, -2, 12], 20, 1),
    ([[4, 24], [12, 0]], 20, 1),
    ([4, 24, 12], 20, 3),
    ([4, 24, 12], 20, 0),
    ([4, 24, 12], 0, 1),
    ([4, 24, 12], 20.0, 1),
])
def test_count_advance_errors_rejects(counts, fcw, start):
    with pytest.raises(MeasurementError):
        count_advance_errors(counts, fcw, start)


# phase errors

def test_phase_errors_of_reference_phase_step():
    setpoint = 40 * PS
    offsets = np.where(np.arange(8) < 4, setpoint + 15 * PS, setpoint - 30 * PS)
    starts = 1e-9 + 4e-9 * np.arange(8) + offsets - RISE / 2
    stop = 34e-9
    ref_time, ref_volts = clock(starts, 2e-9, stop, seed=4)
    dco_time, dco_volts = clock(-RISE / 2 + 200 * PS * np.arange(1, 170), 100 * PS, stop, seed=5)

    ref = reference_edges(ref_time, ref_volts, VDD)
    dco = reference_edges(dco_time, dco_volts, VDD)
    errors = phase_errors(ref, dco, setpoint)
    assert np.allclose(errors, [15 * PS] * 4 + [-30 * PS] * 4, rtol=0, atol=1e-15)


def test_phase_errors_wrap_by_local_period():
    dco = np.concatenate([200 * PS * np.arange(21), 4e-9 + 220 * PS * np.arange(1, 20)])
    setpoint = 40 * PS
    ref = np.array([1e-9, 4e-9, 4.44e-9, dco[-1]]) + 145 * PS
    errors = phase_errors(ref, dco, setpoint)
    assert np.allclose(errors, [-95 * PS, 105 * PS, 105 * PS, 105 * PS], rtol=0, atol=1e-15)


def test_phase_errors_wrap_by_given_period():
    dco = 200 * PS * np.arange(30)
    ref = np.array([1e-9 + 180 * PS, 2e-9 + 20 * PS])
    assert np.allclose(phase_errors(ref, dco, 40 * PS), [-60 * PS, -20 * PS], rtol=0, atol=1e-15)
    assert np.allclose(phase_errors(ref, dco, 40 * PS, period_s=300 * PS), [140 * PS, -20 * PS],
                       rtol=0, atol=1e-15)


# count errors and held error

@pytest.mark.parametrize("errors, last, expected", [
    ([-9, 1, 2, 3], 4, 0.9),
    ([1, 2, 3, -9], 4, 0.9),
    ([9, 1, -2, 3], 4, 0.9),
    ([3, -2, 1, 9], 4, 0.9),
    ([-2, 9], 2, 0.9),
    ([50, -9, 1, 2], 3, 0.9),
    ([-9, 50, 1, 2], 2, 0.2),
])
def test_held_error_in_steps(errors, last, expected):
    assert held_error(np.array(errors) * PS, last, 10 * PS) == pytest.approx(expected, rel=1e-12)


# missing or garbled input

def wave():
    return clock(0.5e-9 + 4e-9 * np.arange(3), 2e-9, 12e-9)


def garbled(which, how):
    time, volts = wave()
    array = time if which == "time" else volts
    if how == "nan":
        array[len(array) // 2] = np.nan
    elif how == "reversed":
        array[100], array[101] = array[101], array[100]
    return time, volts


@pytest.mark.parametrize("arguments", [
    ([], [], VDD),
    (wave()[0], wave()[1][:-1], VDD),
    (*garbled("time", "reversed"), VDD),
    (*garbled("time", "nan"), VDD),
    (*garbled("volts", "nan"), VDD),
    (*wave(), 0.0),
    (*wave(), np.nan),
    (wave()[0], np.zeros_like(wave()[0]), VDD),
    (wave()[0], np.full_like(wave()[0], VDD), 2 * VDD),
])
def test_reference_edges_rejects(arguments):
    with pytest.raises(MeasurementError):
        reference_edges(*arguments)


DCO = 200 * PS * np.arange(30)
REF = 1e-9 + 4e-9 * np.arange(2)


@pytest.mark.parametrize("ref, dco", [
    ([], DCO),
    (REF, []),
    ([1e-9, np.nan], DCO),
    (REF, np.concatenate([DCO[:5], [np.nan], DCO[6:]])),
    (REF[::-1], DCO),
    (REF, DCO[::-1]),
    (REF, np.concatenate([DCO, DCO])),
    (np.array([REF, REF]), DCO),
    (["a", "b"], DCO),
])
def test_edge_functions_reject(ref, dco):
    with pytest.raises(MeasurementError):
        dco_phase_at(ref, dco)
    with pytest.raises(MeasurementError):
        phase_errors(ref, dco, 40 * PS)


@pytest.mark.parametrize("dco, setpoint, period", [
    ([0.5e-9], 40 * PS, None),
    (DCO, np.nan, None),
    (DCO, None, None),
    (DCO, 40 * PS, 0.0),
    (DCO, 40 * PS, -200 * PS),
    (DCO, 40 * PS, np.inf),
])
def test_phase_errors_reject(dco, setpoint, period):
    with pytest.raises(MeasurementError):
        phase_errors([1e-9], dco, setpoint, period)




@pytest.mark.parametrize("errors, last, step", [
    ([], 1, 10 * PS),
    ([1 * PS, 2 * PS], 3, 10 * PS),
    ([1 * PS, np.nan], 1, 10 * PS),
    ([1 * PS, 2 * PS], 0, 10 * PS),
    ([1 * PS, 2 * PS], 1, 0.0),
    ([1 * PS, 2 * PS], 1, np.nan),
])
def test_held_error_rejects(errors, last, step):
    with pytest.raises(MeasurementError):
        held_error(errors, last, step)


class TestDecodedSetpoint:
    STEP = 8e-12
    OFFSET = 13e-12

    def samples(self, delays):
        # a tdc whose bin p spans OFFSET + p*STEP to OFFSET + (p+1)*STEP
        return np.floor((np.asarray(delays) - self.OFFSET) / self.STEP)

    def test_known_middle(self):
        delays = np.linspace(20e-12, 90e-12, 97)
        setpoint, used = measure.decoded_setpoint(delays, self.samples(delays), self.STEP)
        assert setpoint == pytest.approx(self.OFFSET + 4.5 * self.STEP, abs=0.5e-12)
        assert used > 15

    def test_other_setpoint(self):
        delays = np.linspace(30e-12, 110e-12, 97)
        setpoint, _ = measure.decoded_setpoint(delays, self.samples(delays), self.STEP, setpoint_taps=6)
        assert setpoint == pytest.approx(self.OFFSET + 6.5 * self.STEP, abs=0.5e-12)

    def test_far_samples_are_left_out(self):
        delays = np.concatenate([np.linspace(20e-12, 90e-12, 60), np.full(40, 190e-12)])
        setpoint, used = measure.decoded_setpoint(delays, self.samples(delays), self.STEP)
        assert used == 60 - np.sum(np.abs(self.samples(delays[:60]) - 4) > 3)
        assert setpoint == pytest.approx(self.OFFSET + 4.5 * self.STEP, abs=0.5e-12)

    def test_wrong_step_moves_it(self):
        # samples on one side of the setpoint, as in an acquisition from one side
        delays = np.linspace(45.5e-12, 76.5e-12, 97)
        setpoint, _ = measure.decoded_setpoint(delays, self.samples(delays), 2 * self.STEP)
        assert abs(setpoint - (self.OFFSET + 4.5 * self.STEP)) > 2e-12

    @pytest.mark.parametrize("delays, positions, step", [
        ([], [], 8e-12),
        ([1e-12, 2e-12], [1.0], 8e-12),
        (list(np.linspace(40e-12, 48e-12, 20)), [4.0] * 20, 8e-12),
        ([1e-12, np.nan, 3e-12], [1.0, 2.0, 3.0], 8e-12),
        (list(np.linspace(20e-12, 90e-12, 40)), list(range(40)), 0.0),
        (list(np.linspace(20e-12, 40e-12, 5)), [3.0, 4.0, 4.0, 5.0, 5.0], 8e-12),
    ])
    def test_bad_input_raises(self, delays, positions, step):
        with pytest.raises(measure.MeasurementError):
            measure.decoded_setpoint(delays, positions, step)


def test_agreement_of_known_trajectories():
    measured = np.array([-60.0, -45.0, -30.0, -15.0, 0.0, 5.0])
    assert measure.agreement_pct(measured, measured) == 0
    assert measure.agreement_pct(measured, 1.1 * measured) == pytest.approx(10)
    assert measure.agreement_pct(measured, 2 * measured) == pytest.approx(100)
    assert measure.agreement_pct(measured, -measured) == pytest.approx(200)


def test_agreement_is_over_the_measured_rms():
    measured = np.array([2.0, -2.0, 2.0, -2.0])
    modelled = np.array([1.0, -1.0, 1.0, -1.0])
    assert measure.agreement_pct(measured, modelled) == pytest.approx(50)
    assert measure.agreement_pct(modelled, measured) == pytest.approx(100)


@pytest.mark.parametrize("measured, modelled", [
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0]),
    ([], []),
    ([0.0, 0.0], [1.0, 1.0]),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, np.inf]),
    ([1.0, "x"], [1.0, 2.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_agreement_rejects(measured, modelled):
    with pytest.raises(measure.MeasurementError):
        measure.agreement_pct(measured, modelled)
