import json
from pathlib import Path

import numpy as np
import pytest

from ostrel import loop as linear
from ostrel.model import loop
from ostrel.model.dco import BANDS, DcoFit
from ostrel.model.figures import (SETTLE_CHUNK, Model, ModelError, gain_ratio, loop_figures, phase_step,
                                  settled_chunks, worst)
from ostrel.model.fits import read_fit
from ostrel.model.tdc import TdcFit, held_count
from ostrel.retimer_fit import SAFF_EDGE_DECISION, RetimerDecision

PS = 1e-12
# no quantisation, dither or lms: the loop as the linear calculator sees it
LINEAR = loop.ESTIMATED_SPILL


def synthetic_model():
    temps = np.array([0.0, 25.0, 100.0])
    scale = 1 + 0.001 * (temps - 25)
    bands = np.array([(167 + 4.3 * np.arange(BANDS)) * PS * s for s in scale])
    reference = np.array([[bands[i, 8], bands[i, 20]] for i in range(3)])
    medium = np.array([[[0.55, 0.6, 0.5]] * 2 for _ in temps]) * PS * scale[:, None, None]
    fine = np.full((3, 2), 0.04 * PS) * scale[:, None]
    tdc = TdcFit(np.arange(32) * 8 * PS + 12 * PS, np.arange(32) * 8 * PS + 12 * PS)
    return Model(DcoFit(temps, bands, reference, medium, fine, [0.5, 0.5, 0.5]), tdc, retimer=SAFF_EDGE_DECISION)


MODEL = synthetic_model()


def controller(options):
    """The logic's own controller where every term runs, else the loop's equations."""
    return "logic" if options == loop.ALL_TERMS else "equations"


def locked_run(options, cycles, jump_cycle=-1, jump_ui=0.0, fcw=20, temp=25.0):
    codes = MODEL.nearest_codes(fcw, temp)
    seeds = MODEL.truth(codes, temp)
    return MODEL.run(np.full(cycles, temp), fcw, cold=False, preset=codes, seeds=seeds, options=options,
                     jump_cycle=jump_cycle, jump_ui=jump_ui, controller=controller(options)), seeds


def test_step_response_matches_the_linear_loop():
    jump, size = 400, 0.01
    out, (period_steps, _, _) = locked_run(LINEAR, 600, jump, size)
    assert np.all(out["states"][300:] == loop.TRACK)
    period = period_steps * MODEL.tdc.mean_step
    before = out["error_s"][jump - 1]
    response = (out["error_s"][jump:jump + 120] - before) / (size * period)
    expected = linear.step_response(loop.ALPHA, loop.RHO, 2, 1.0, 120)
    assert np.max(np.abs(response - expected)) < 0.03
    # a reversed sign or a factor of 2 in the gain would miss by far more
    assert np.max(np.abs(response - linear.step_response(loop.ALPHA, loop.RHO, 2, 2.0, 120))) > 0.1


def test_edge_model_bandwidth_with_perfect_estimates():
    jump, size, length = 300, 0.01, 2048
    out, (period_steps, _, _) = locked_run(LINEAR, jump + length, jump, size)
    period = period_steps * MODEL.tdc.mean_step
    error = (out["error_s"][jump:] - out["error_s"][jump - 1]) / (size * period)
    # the error's impulse response is 1 - H
    impulse = np.diff(np.concatenate([[0.0], error]))
    frequencies = np.linspace(0.2e6, 20e6, 1000)
    z = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(length)) / loop.REFERENCE_HZ)
    closed = np.abs(1 - z @ impulse)
    below = np.nonzero(closed < 10 ** (-3 / 20))[0]
    bandwidth = frequencies[below[0]]
    assert bandwidth == pytest.approx(4.98e6, rel=0.03)
    assert loop_figures(1.0)["bandwidth_mhz"] == pytest.approx(4.98, rel=0.01)


def test_cold_start_finds_a_band_and_locks():
    out = MODEL.run(np.full(3000, 25.0), 20, cold=True, seeds=MODEL.true_seeds(20, 25.0))
    results = out["results"]
    assert results[loop.FAILED] == 0
    lock = int(results[loop.LOCK_CYCLE])
    assert 0 < lock < 3000
    coarse, medium, fine = out["codes"][lock].astype(int)
    assert MODEL.dco.frequency(31 - coarse, 63 - medium, 32 - fine, 25.0) == pytest.approx(5e9, rel=0.002)
    true_gain = MODEL.truth((coarse, medium, fine), 25.0)[1]
    assert results[loop.GAIN_EST] == pytest.approx(true_gain, rel=0.5)


CORNER_FIGURES = Path(__file__).resolve().parent / "cases" / "corner_figures.json"
# medium unit of each node against the mean, node c the smallest as in the slow ring
NODE_SHARES = np.array([1.03, 1.02, 0.95])
# TDC quantisation and the period estimate, which still settles in the search, leave up to
# about 1 % on a one-unit step over 64 cycles
NODE_STEP_LIMIT = 0.03


def corner_model(corner):
    """A ring with one corner's measured steps near 5 GHz, linear in period, and an even TDC line."""
    figures = json.loads(CORNER_FIGURES.read_text())["corners"][corner]
    centre = 1 / 5e9
    band_step = figures["coarse_step_mhz"] * 1e6 * centre**2
    bands = centre * (1 + band_step / centre) ** (np.arange(BANDS) - 11)
    medium = figures["medium_step_mhz"] * 1e6 * centre**2 * NODE_SHARES
    fine = figures["fine_step_mhz"] * 1e6 * centre**2
    step = figures["tdc_step_ps"] * PS
    taps = (np.arange(32) + 0.5) * step
    dco = DcoFit([0.0, 100.0], [bands, bands], [[bands[8], bands[20]]] * 2, [[medium, medium]] * 2,
                 np.full((2, 2), fine), [0.5, 0.5])
    return Model(dco, TdcFit(taps, taps), retimer=SAFF_EDGE_DECISION)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_cold_start_seeds_the_ratio_of_each_node(corner):
    # Each seed is a node's medium step over the searched gain, so it also carries the gain's own
    # error, which reaches 4 % at fast while the period estimate settles. The step is checked
    # here against the rate of the fine trials 16 codes apart at the chosen codes.
    model = corner_model(corner)
    for fcw in (16, 20):
        out = model.run(np.full(1500, 25.0), fcw, cold=True, seeds=model.true_seeds(fcw, 25.0))
        assert out["results"][loop.FAILED] == 0
        tracking = int(np.argmax(out["states"] == loop.TRACK))
        assert tracking > 0
        coarse, medium, _ = out["codes"][tracking].astype(int)
        rates = [model.dco.frequency(31 - coarse, 63 - medium, 32 - fine, 25.0) / loop.REFERENCE_HZ
                 for fine in loop.SEED_FINE]
        gain = (rates[1] - rates[0]) / (loop.SEED_FINE[1] - loop.SEED_FINE[0])
        truth = model.node_ratios((coarse, medium, 16), 25.0)
        seeds = out["ratios"][tracking]
        steps = seeds * out["estimates"][tracking, 1] / gain
        assert np.all(np.abs(steps / truth - 1) < NODE_STEP_LIMIT), f"steps {steps} against {truth} at fcw {fcw}"
        # one ratio for every node would miss node c by 5 %
        assert abs(steps.mean() / truth[2] - 1) > NODE_STEP_LIMIT


def test_equations_search_seeds_the_same_ratios_at_the_measured_decision():
    # at slow the retimer decides two steps ahead of the saffs, so a falling edge in the gap is
    # counted one cycle off, which the search must not read as a rate
    cases = Path(__file__).parent / "cases"
    dco, tdc = read_fit(json.loads((cases / "model_fits.json").read_text())["fits"]["slow"])
    decision = json.loads((cases / "retimer_decisions.json").read_text())["corners"]["slow"]
    measured = RetimerDecision(decision["temps_c"], [d * PS for d in decision["decision_ps"]])
    seeds = []
    for retimer in (SAFF_EDGE_DECISION, measured):
        model = Model(dco, tdc, retimer=retimer)
        out = model.run(np.full(1500, 0.0), 20, cold=True, seeds=model.true_seeds(20, 0.0),
                        controller="equations")
        tracking = int(np.argmax(out["states"] == loop.TRACK))
        assert out["results"][loop.FAILED] == 0 and tracking > 0
        seeds.append(out["ratios"][tracking])
    assert seeds[1] == pytest.approx(seeds[0], rel=0.01)


def test_unreachable_control_word_fails_calibration():
    out = MODEL.run(np.full(3000, 25.0), 8, cold=True, seeds=(25.0, 0.014, 14.0))
    assert out["results"][loop.FAILED] == 1
    assert out["results"][loop.LOCK_CYCLE] < 0
    assert not out["locked"].any()
    assert out["states"][-1] == loop.FAILURE


def test_phase_step_from_a_preset_start():
    codes = MODEL.nearest_codes(20, 25.0)
    seeds = MODEL.truth(codes, 25.0)
    errors = phase_step(MODEL, 20, 25.0, codes, codes[2], seeds, 60 * PS, 60)
    assert errors[0] == pytest.approx(60 * PS, abs=1.5 * PS)
    assert abs(errors[-1]) < 10 * PS
    late = phase_step(MODEL, 20, 25.0, codes, codes[2], seeds, -60 * PS, 60)
    assert late[0] == pytest.approx(-60 * PS, abs=1.5 * PS)


def test_model_refuses_garbled_runs():
    with pytest.raises(ModelError):
        MODEL.run(np.array([25.0, np.nan]), 20)
    with pytest.raises(ModelError):
        MODEL.run(np.full(10, 25.0), 0)
    with pytest.raises(ModelError):
        MODEL.run(np.full(10, 25.0), 20, seeds=(25.0, -0.01, 14.0))
    with pytest.raises(ModelError):
        loop_figures(float("nan"))


def test_worst_in_both_orders():
    assert worst([3.0, 7.0]) == 7.0
    assert worst([7.0, 3.0]) == 7.0
    assert worst([-9.0, 4.0], magnitude=True) == -9.0
    assert worst([4.0, -9.0], magnitude=True) == -9.0
    with pytest.raises(ModelError):
        worst([])
    with pytest.raises(ModelError):
        worst([1.0, np.nan])


def test_gain_ratio():
    assert gain_ratio(0.014, 0.007, 25.0, 25.0) == pytest.approx(2.0)
    assert gain_ratio(0.014, 0.014, 25.0, 50.0) == pytest.approx(0.5)


def test_phase_step_with_the_reference_stepped_at_the_first_acquisition_edge():
    codes = MODEL.nearest_codes(20, 25.0)
    seeds = MODEL.truth(codes, 25.0)
    stepped = phase_step(MODEL, 20, 25.0, codes, codes[2], seeds, 60 * PS, 40, reference_step_s=66 * PS)
    plain = phase_step(MODEL, 20, 25.0, codes, codes[2], seeds, 60 * PS, 40)
    assert stepped[0] == pytest.approx(60 * PS, abs=1.5 * PS)
    # the alignment edge saw -6 ps, so the loop starts from the same place either way
    assert np.allclose(stepped, plain, atol=1 * PS)
    early = phase_step(MODEL, 20, 25.0, codes, codes[2], seeds, -60 * PS, 40, reference_step_s=-66 * PS)
    assert early[0] == pytest.approx(-60 * PS, abs=1.5 * PS)
    assert early[3] > early[0]


def replay_words(late_steps, cycles=12, step=8 * PS, period_steps=25.0, fcw=20):
    """Words and counts of a ring at the setpoint on the align word and late_steps later after."""
    period = period_steps * step
    tdc = TdcFit((np.arange(32) + 0.5) * step, (np.arange(32) + 0.5) * step)
    levels, counts = [], []
    for k in range(cycles):
        # four preset-wait words, the align word, then the moved edge
        since = 4 * step if k <= loop.PRESET_WAIT_CYCLES else (4 - late_steps) * step
        phase = k * fcw + since / period
        levels.append(tdc.levels(since / period, period, 0.5))
        counts.append(held_count(phase, 0.5))
    return np.array(levels), np.array(counts), tdc


def replayed_fine(late_steps, options=loop.ALL_TERMS):
    levels, counts, tdc = replay_words(late_steps)
    model = Model(MODEL.dco, tdc, retimer=SAFF_EDGE_DECISION)
    out = model.run(np.full(counts.size, 25.0), 20, cold=False, preset=(16, 32, 14), integral=14.34,
                    seeds=(25.0, 0.012, 14.0), options=options, replay=(levels, counts),
                    controller=controller(options))
    assert out["states"][loop.PRESET_WAIT_CYCLES] == loop.ALIGN
    # codes set on the first acquisition word reach the ring two cycles later
    return out, out["codes"][loop.PRESET_WAIT_CYCLES + 3, 2]


def test_replayed_words_drive_the_controller():
    # three steps late is 0.12 UI, 2 alpha 0.12 / 0.012 = 1.84 codes on 14.34
    assert replayed_fine(3)[1] == 16
    assert replayed_fine(-3)[1] == 12
    assert replayed_fine(0)[1] == 14


def test_no_dither_in_acquisition():
    dithered, _ = replayed_fine(1)
    plain, _ = replayed_fine(1, options=loop.ALL_TERMS & ~loop.DITHER)
    acquiring = dithered["states"] == loop.ACQUIRE
    assert acquiring.sum() >= 5
    assert np.array_equal(dithered["codes"][acquiring], plain["codes"][acquiring])


def test_replay_refuses_garbled_words():
    levels, counts, tdc = replay_words(0)
    model = Model(MODEL.dco, tdc, retimer=SAFF_EDGE_DECISION)
    run = lambda replay: model.run(np.full(counts.size, 25.0), 20, cold=False, replay=replay)  # noqa: E731
    with pytest.raises(ModelError):
        run((levels[:, :31], counts))
    with pytest.raises(ModelError):
        run((levels, counts[:-1]))
    with pytest.raises(ModelError):
        run((levels * 2, counts))
    with pytest.raises(ModelError):
        run((levels, counts + 32))
    with pytest.raises(ModelError):
        run((levels * 0.5, counts))
    with pytest.raises(ModelError):
        run((levels, counts + 0.5))


def test_settled_chunks_known_answer():
    truths = np.full(20, 0.014)
    wander = np.array([1.4, 1.1, 1.03] + [0.98, 1.02] * 8 + [1.0]) * 0.014
    settled, span = settled_chunks(wander, truths, 0.07)
    # the second chunk lies 10 % off the tail's mean, so the estimate settled at the third
    assert settled["cycles"] == 3 * SETTLE_CHUNK
    assert settled["estimate"] / settled["truth"] == pytest.approx(1.0, abs=0.002)
    assert span == pytest.approx((0.98, 1.02))
    # the same chunks reversed end on the seed's offset and never settle
    unsettled, reversed_span = settled_chunks(wander[::-1], truths, 0.07)
    assert unsettled is None
    assert reversed_span[1] == pytest.approx(1.4)
    assert settled_chunks(wander, truths, 0.01)[0] is None


def test_settled_chunks_against_a_moving_truth():
    truths = np.linspace(0.010, 0.020, 12)
    settled, span = settled_chunks(truths * 2, truths, 0.03)
    assert settled["cycles"] == SETTLE_CHUNK
    assert settled["estimate"] / settled["truth"] == pytest.approx(2.0)
    assert span == pytest.approx((2.0, 2.0))


def test_settled_chunks_refuse_garbled_input():
    with pytest.raises(ModelError):
        settled_chunks([1.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.07)
    with pytest.raises(ModelError):
        settled_chunks(np.ones(8), np.ones(7), 0.07)
    with pytest.raises(ModelError):
        settled_chunks(np.r_[np.ones(7), np.nan], np.ones(8), 0.07)
    with pytest.raises(ModelError):
        settled_chunks(np.ones(8), np.zeros(8), 0.07)
    with pytest.raises(ModelError):
        settled_chunks(np.ones(8), np.ones(8), 0.0)


# retimer decision

def count_edge(decision, period=200 * PS):
    """Ring phase at the reference edge, in s, from which the held count reaches 9."""
    tdc = MODEL.tdc
    phases = 7 + np.arange(4000) / 2000
    counts = np.array([loop.sample(p, period, 0.5, tdc.rise, tdc.fall, 0.0, 0.0, decision, 0.0)[1]
                       for p in phases])
    return phases[np.argmax(counts >= 9)] * period


def test_known_decision_moves_the_count_edge_by_that_delay():
    # the count moves at a ring fall; a decision d after the level-0 edge sees it at phase + d
    for decision in (-12 * PS, 7 * PS):
        assert count_edge(decision) - count_edge(0.0) == pytest.approx(-decision, abs=0.2 * PS)


def test_model_interpolates_the_decision_with_temperature():
    model = Model(MODEL.dco, MODEL.tdc, retimer=RetimerDecision((0.0, 100.0), (-12 * PS, -11 * PS)))
    assert model.retimer_at([0.0, 25.0, 100.0]) == pytest.approx(np.array([-12, -11.75, -11]) * PS)
    with pytest.raises(ModelError, match="outside the retimer decisions"):
        model.retimer_at([101.0])


def test_decision_reaches_both_controllers():
    late = Model(MODEL.dco, MODEL.tdc, retimer=RetimerDecision((0.0, 100.0), (100 * PS, 100 * PS)))
    temps = np.full(3000, 25.0)
    seeds = MODEL.true_seeds(20, 25.0)
    for controller_name in ("logic", "equations"):
        plain = MODEL.run(temps, 20, cold=True, seeds=seeds, controller=controller_name)
        moved = late.run(temps, 20, cold=True, seeds=seeds, controller=controller_name)
        # half a period later the count holds one more edge, which the band search sees
        assert not np.array_equal(plain["codes"], moved["codes"])


def test_missing_decision_fails_with_a_clear_error():
    bare = Model(MODEL.dco, MODEL.tdc)
    with pytest.raises(ModelError, match="no retimer decision"):
        bare.run(np.full(100, 25.0), 20)
    with pytest.raises(ModelError, match="no retimer decision"):
        phase_step(bare, 20, 25.0, MODEL.nearest_codes(20, 25.0), None, MODEL.true_seeds(20, 25.0), 50 * PS, 60)
