import numpy as np
import pytest

from ostrel.model.dco import BANDS, DcoFit, FitError, fit_units, local_fit, node_counts
from ostrel.model.runs import reference_bands, unit_fit

PS = 1e-12
UNITS = np.array([2.0, 2.4, 1.6]) * PS
FINE = 0.14 * PS


def period_of(medium, fine, base=200 * PS):
    counts = node_counts(medium) - node_counts(32)
    return base + counts @ UNITS + (fine - 16) * FINE


def fit_at(temps, scale=None):
    temps = np.asarray(temps, dtype=float)
    scale = np.ones(temps.size) if scale is None else np.asarray(scale)
    bands = np.array([(170 + 4 * np.arange(BANDS)) * PS * s for s in scale])
    reference = np.array([[bands[i, 8], bands[i, 20]] for i in range(temps.size)])
    medium = np.array([[UNITS, UNITS * 1.5] for _ in temps]) * scale[:, None, None]
    fine = np.array([[FINE, FINE * 1.5] for _ in temps]) * scale[:, None]
    return DcoFit(temps, bands, reference, medium, fine, np.full(temps.size, 0.5))


def test_node_counts_follow_round_robin():
    assert list(node_counts(0)) == [0, 0, 0]
    assert list(node_counts(1)) == [1, 0, 0]
    assert list(node_counts(5)) == [2, 2, 1]
    assert list(node_counts(63)) == [21, 21, 21]
    with pytest.raises(FitError):
        node_counts(64)


def test_unit_fit_recovers_each_node():
    codes = [(26, 16), (27, 16), (28, 16), (38, 16), (39, 16), (40, 16), (32, 0), (32, 32), (32, 16)]
    periods = [period_of(m, f) for m, f in codes]
    mid, medium, fine = fit_units(codes, periods)
    assert mid == pytest.approx(200 * PS, rel=1e-9)
    assert medium == pytest.approx(UNITS, rel=1e-6)
    assert fine == pytest.approx(FINE, rel=1e-6)


def test_unit_fit_with_shared_proportions():
    codes = [(20, 16), (44, 16), (32, 0), (32, 32), (32, 16)]
    periods = {f"c{i}": period_of(m, f) for i, (m, f) in enumerate(codes)}
    mid, medium, fine = unit_fit(periods, list(periods), codes, UNITS / UNITS.mean())
    assert medium == pytest.approx(UNITS, rel=1e-6)
    assert fine == pytest.approx(FINE, rel=1e-6)


def test_unit_fit_refuses_codes_that_hide_a_node():
    codes = [(30, 16), (33, 16), (36, 16), (32, 0), (32, 32)]
    with pytest.raises(FitError):
        fit_units(codes, [period_of(m, f) for m, f in codes])
    with pytest.raises(FitError):
        fit_units([(26, 16), (27, 16)], [1e-10])
    with pytest.raises(FitError):
        fit_units([(26, 16), (27, 16)], [1e-10, np.nan])


def test_period_at_mid_scale_and_per_unit():
    fit = fit_at([25.0])
    assert fit.period(3, 32, 16, 25) == pytest.approx(182 * PS)
    # band 8 is the first reference band, so its units are the fitted ones
    assert fit.period(8, 33, 16, 25) - fit.period(8, 32, 16, 25) == pytest.approx(UNITS[2])
    assert fit.period(8, 31, 16, 25) - fit.period(8, 32, 16, 25) == pytest.approx(-UNITS[1])
    assert fit.period(8, 32, 17, 25) - fit.period(8, 32, 16, 25) == pytest.approx(FINE)
    # band 20 is the second, whose units are 1.5 times larger
    assert fit.period(20, 32, 17, 25) - fit.period(20, 32, 16, 25) == pytest.approx(1.5 * FINE)


def test_period_linear_in_temperature_between_fits():
    fit = fit_at([0.0, 25.0, 100.0], scale=[0.9, 1.0, 1.2])
    assert fit.period(0, 32, 16, 12.5) == pytest.approx(0.95 * 170 * PS)
    assert fit.period(0, 32, 16, 62.5) == pytest.approx(1.1 * 170 * PS)
    assert fit.frequency(0, 32, 16, 100) == pytest.approx(1 / (1.2 * 170 * PS))


def test_fit_refuses_garbled_input():
    good = fit_at([0.0, 100.0])
    with pytest.raises(FitError):
        DcoFit([100.0, 0.0], good.band_period, good.reference_period, good.medium_unit, good.fine_unit, good.duty)
    with pytest.raises(FitError):
        DcoFit(good.temps, good.band_period[:, :31], good.reference_period, good.medium_unit, good.fine_unit,
               good.duty)
    with pytest.raises(FitError):
        DcoFit(good.temps, good.band_period, good.reference_period, -good.medium_unit, good.fine_unit, good.duty)
    with pytest.raises(FitError):
        DcoFit(good.temps, good.band_period, good.reference_period, good.medium_unit, good.fine_unit, [0.5, 0.9])


def test_reference_bands_pick_5_and_4_ghz():
    bands = 1 / np.linspace(6e9, 3.4e9, BANDS)
    first, second = reference_bands(bands)
    assert abs(1 / bands[first] - 5e9) < 60e6
    assert abs(1 / bands[second] - 4e9) < 60e6
    # every band slower than both targets: the fastest band and one 8 bands slower
    assert reference_bands(1 / np.linspace(3.8e9, 2e9, BANDS)) == [0, 8]
    assert reference_bands(1 / np.linspace(7e9, 6e9, BANDS)) == [31, 23]
    with pytest.raises(Exception):
        reference_bands(np.full(BANDS - 1, 1 / 4.5e9))


@pytest.mark.parametrize("coarse", [0, 3, 22, 31])
def test_local_fit_gives_back_its_codes(coarse):
    above, below, medium_hz = 5.002e9, 4.999e9, 48e6
    fit = local_fit(coarse, 33, 17, above, below, medium_hz, 0.49, 25.0)
    assert fit.frequency(coarse, 33, 17, 25.0) == pytest.approx(above, rel=1e-12)
    assert fit.frequency(coarse, 33, 18, 25.0) == pytest.approx(below, rel=1e-12)
    step = fit.frequency(coarse, 33, 16, 25.0) - fit.frequency(coarse, 34, 16, 25.0)
    assert step == pytest.approx(medium_hz, rel=1e-9)
    assert fit.frequency(coarse, 33, 17, 80.0) == pytest.approx(above, rel=1e-12)
    assert fit.duty_at(25.0) == pytest.approx(0.49)
    # more connected units, lower frequency
    assert fit.frequency(coarse, 40, 17, 25.0) < fit.frequency(coarse, 33, 17, 25.0) < fit.frequency(coarse, 30, 17, 25.0)


@pytest.mark.parametrize("coarse", [0, 22, 31])
def test_local_fit_holds_at_any_coarse_code(coarse):
    fit = local_fit(coarse, 33, 17, 5.002e9, 4.999e9, 48e6, 0.5, 25.0)
    assert fit.frequency(coarse, 33, 17, 25.0) == pytest.approx(5.002e9, rel=1e-12)
    assert np.all(fit.band_period > 0)
    # a higher coarse code connects more units, so its placeholder band is slower
    assert fit.band_period[0, 31] > fit.band_period[0, 0]


@pytest.mark.parametrize("above, below, medium_hz", [
    (4.999e9, 5.002e9, 48e6),
    (5.002e9, 5.002e9, 48e6),
    (5.002e9, 4.999e9, -1.0),
    (5.002e9, 4.999e9, np.nan),
    (5.002e9, 0.0, 48e6),
])
def test_local_fit_rejects(above, below, medium_hz):
    with pytest.raises(FitError):
        local_fit(3, 33, 17, above, below, medium_hz, 0.5, 25.0)
