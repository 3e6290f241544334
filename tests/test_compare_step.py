import numpy as np
import pytest

from ostrel.measure import MeasurementError
from loader import load

STEP = 8e-12


def compare_script():
    return load("scripts/compare_step.py", "compare_step")


def sweep(words, edges, aperture=0.0):
    return dict(words=[np.array(w) for w in words], ckv_edges=edges, aperture=aperture)


def test_counts_words_and_edge_times():
    compare = compare_script().compare
    times = np.arange(5) * STEP
    first = sweep([[0, 1, 0], [1, 1, 0]], [("rise", times)], aperture=0.5 * STEP)
    second = sweep([[0, 1, 0], [1, 0, 0]], [("rise", times + np.array([0, 0, 0.2, 0, 0]) * STEP)])
    differing, worst, aperture = compare(first, second, STEP)
    assert differing == 1
    assert worst == pytest.approx(0.2)
    assert aperture == pytest.approx(0.5)
    # swapped order gives the same spread and the opposite aperture move
    differing, worst, aperture = compare(second, first, STEP)
    assert (differing, aperture) == (1, pytest.approx(-0.5))
    assert worst == pytest.approx(0.2)


def test_unfinished_edges_are_compared_where_both_have_times():
    compare = compare_script().compare
    times = np.arange(4) * STEP
    late = times.copy()
    late[3] = np.nan
    late[1] += 0.5 * STEP
    _, worst, _ = compare(sweep([[0]], [("fall", times)]), sweep([[0]], [("fall", late)]), STEP)
    assert worst == pytest.approx(0.5)


@pytest.mark.parametrize("second", [
    sweep([[0], [1]], [("rise", np.zeros(3))]),
    sweep([[0]], [("fall", np.zeros(3))]),
    sweep([[0]], [("rise", np.full(3, np.nan))]),
])
def test_mismatched_sweeps_fail(second):
    with pytest.raises(MeasurementError):
        compare_script().compare(sweep([[0]], [("rise", np.zeros(3))]), second, STEP)
