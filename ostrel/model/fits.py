import numpy as np

from ostrel.model.dco import DcoFit, FitError
from ostrel.model.tdc import TdcError, TdcFit

DCO_FIELDS = ("temps", "band_period", "reference_period", "medium_unit", "fine_unit", "duty")


def fit_record(corner, dco, tdc):
    """The model bench's fits of one corner as plain lists, as model_fit.json holds them.

    tdc_rise and tdc_fall hold a row of decision delays for each of tdc_temps, and clock_levels
    the SAFF clock dither's level delays in s at each of them. A record without tdc_temps holds
    one row, which serves every temperature."""
    record = dict(corner=corner, **{name: getattr(dco, name) for name in DCO_FIELDS},
                  tdc_rise=tdc.rise, tdc_fall=tdc.fall)
    if tdc.temps is not None:
        record["tdc_temps"] = tdc.temps
    if tdc.clock is not None:
        record["clock_levels"] = tdc.clock
    return {key: value.tolist() if hasattr(value, "tolist") else value for key, value in record.items()}


def read_fit(record):
    """DcoFit and TdcFit from a record of fit_record, or from one written before the TDC was fitted
    over temperature (one row of delays and no clock levels). The tdc_retimer of older records,
    always 0, is not read: the retimer's decision is the model's own."""
    if not isinstance(record, dict):
        raise FitError("a model fit must be a mapping of fields")
    missing = [name for name in DCO_FIELDS + ("tdc_rise", "tdc_fall") if name not in record]
    if missing:
        raise FitError(f"the fit has no {', '.join(missing)}")
    try:
        dco = DcoFit(*(record[name] for name in DCO_FIELDS))
        tdc = TdcFit(np.asarray(record["tdc_rise"], dtype=float), np.asarray(record["tdc_fall"], dtype=float),
                     temps=record.get("tdc_temps"), clock=record.get("clock_levels"))
    except FitError:
        raise
    except TdcError as exc:
        raise FitError(f"the TDC fit is garbled: {exc}") from exc
    except (TypeError, ValueError) as exc:
        raise FitError(f"the fit holds a field that is not numbers of the right shape: {exc}") from exc
    return dco, tdc
