import json

import numpy as np
import pytest

from ostrel.model.dco import FitError
from ostrel.model.figures import Model, ModelError
from ostrel.model.fits import fit_record, read_fit
from ostrel.model.tdc import TdcFit
from ostrel.retimer_fit import SAFF_EDGE_DECISION
from tests.test_model_loop import MODEL

PS = 1e-12


def line(step):
    delays = np.arange(32) * step
    return TdcFit(delays, delays + 2 * PS)


def model_over_temperature():
    clock = {0.0: np.array([np.arange(8) * PS] * 3), 100.0: np.array([np.arange(8) * 2 * PS] * 3)}
    tdc = TdcFit.over_temperature({0.0: line(8 * PS), 100.0: line(10 * PS)}, clock)
    return Model(MODEL.dco, tdc, retimer=SAFF_EDGE_DECISION)


def test_record_round_trip_keeps_every_temperature():
    model = model_over_temperature()
    record = json.loads(json.dumps(fit_record("slow", model.dco, model.tdc)))
    assert record["tdc_temps"] == [0.0, 100.0]
    assert np.shape(record["tdc_rise"]) == (2, 32) and np.shape(record["clock_levels"]) == (2, 3, 8)
    dco, tdc = read_fit(record)
    assert np.array_equal(dco.band_period, model.dco.band_period)
    assert tdc.at(50.0).mean_step == pytest.approx(9 * PS)
    assert tdc.at(50.0).fall[0] == pytest.approx(2 * PS)
    assert tdc.at(50.0).clock[1, 4] == pytest.approx(6 * PS)
    assert "tdc_retimer" not in record


def test_a_record_of_one_line_reads_as_before():
    record = fit_record("fast", MODEL.dco, line(7 * PS))
    assert "tdc_temps" not in record and "clock_levels" not in record
    _, tdc = read_fit(record)
    assert tdc.temps is None and tdc.clock is None
    assert tdc.mean_step == pytest.approx(7 * PS)
    # a record written while the tdc fit held the retimer's decision
    record["tdc_retimer"] = 0.0
    assert read_fit(record)[1].mean_step == pytest.approx(7 * PS)


@pytest.mark.parametrize("field", ["tdc_rise", "tdc_fall", "band_period", "duty"])
def test_a_missing_field_fails(field):
    record = fit_record("slow", MODEL.dco, model_over_temperature().tdc)
    del record[field]
    with pytest.raises(FitError, match=f"no {field}"):
        read_fit(record)


@pytest.mark.parametrize("change", [
    dict(tdc_temps=[0.0, 25.0, 100.0]),
    dict(tdc_temps=[100.0, 0.0]),
    dict(tdc_rise=[[0.0] * 32] * 2),
    dict(tdc_fall="garbled"),
    dict(tdc_rise=[list(np.arange(32) * 1e-11), list(np.arange(31) * 1e-11)]),
    dict(clock_levels=[[[0.0] * 8] * 3]),
    dict(clock_levels=[[[1e-12] * 8] * 3] * 2),
    dict(duty=[0.5]),
])
def test_a_garbled_field_fails(change):
    record = fit_record("slow", MODEL.dco, model_over_temperature().tdc)
    record.update(change)
    with pytest.raises(FitError):
        read_fit(record)
    with pytest.raises(FitError):
        read_fit([record])


def test_the_model_takes_the_step_and_clock_levels_at_each_temperature():
    model = model_over_temperature()
    codes = model.nearest_codes(20, 25.0)
    period = model.dco.period(31 - codes[0], 63 - codes[1], 32 - codes[2], 25.0)
    assert model.truth(codes, 25.0)[0] == pytest.approx(period / (8.5 * PS))
    assert model.clock_levels(temp=25.0)[2, 7] == pytest.approx(7 * 1.25 * PS)
    assert model.clock_table().shape == (2, 3, 8)
    with pytest.raises(ModelError, match="need one"):
        model.clock_levels()
    # even levels over given sizes take the step at that temperature
    assert model.clock_levels((1.0, 1.0, 2.0), temp=100.0)[2, 4] == pytest.approx(10 * PS)
    # without measured levels, the table is even levels in each temperature's own step
    plain = Model(MODEL.dco, TdcFit.over_temperature({0.0: line(8 * PS), 100.0: line(10 * PS)}),
                  retimer=SAFF_EDGE_DECISION)
    table = plain.clock_table()
    assert table[1, 0, 8 - 1] / table[0, 0, 8 - 1] == pytest.approx(10 / 8)


def test_a_run_outside_the_fitted_temperatures_fails():
    model = model_over_temperature()
    with pytest.raises(ModelError, match="leave the TDC fit's 0 to 100 C"):
        model.run(np.linspace(90.0, 110.0, 100), 20)
    with pytest.raises(ModelError, match="clock dither delays"):
        model.run(np.full(100, 25.0), 20, clock_levels=np.zeros((3, 3, 8)))


@pytest.mark.parametrize("controller", ["logic", "equations"])
def test_both_loops_hold_the_setpoint_and_learn_the_period_of_each_temperature(controller):
    # clock stages of one step at both temperatures, so that the size estimates start right
    clock = {0.0: np.array([np.arange(8) * PS] * 3), 100.0: np.array([np.arange(8) * 1.25 * PS] * 3)}
    model = Model(MODEL.dco, TdcFit.over_temperature({0.0: line(8 * PS), 100.0: line(10 * PS)}, clock),
                  retimer=SAFF_EDGE_DECISION)
    for temp, step in ((0.0, 8 * PS), (100.0, 10 * PS)):
        codes = model.nearest_codes(20, temp)
        seeds = model.truth(codes, temp)
        out = model.run(np.full(4000, temp), 20, cold=False, preset=codes, seeds=seeds, controller=controller)
        assert out["locked"][-1] == 1
        # the setpoints of the two temperatures lie 7 ps apart
        assert abs(out["error_s"][-2000:].mean()) < 1 * PS
        period = model.dco.period(31 - codes[0], 63 - codes[1], 32 - codes[2], temp)
        assert out["estimates"][-2000:, 0].mean() == pytest.approx(period / step, rel=5e-4)
