import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ostrel.measure import MeasurementError  # noqa: E402
from ostrel.model import loop  # noqa: E402
from ostrel.model.dco import FitError  # noqa: E402
from ostrel.model.figures import (Model, ModelError, cold_start, loop_figures, ramp, settle_normaliser,  # noqa: E402
                                  worst)
from ostrel.model.runs import fit_dco, fit_tdc  # noqa: E402
from ostrel.model.tdc import TdcError  # noqa: E402
from ostrel.spice import SimulationError, corner_from_env  # noqa: E402

FCWS = (16, 20)
NORMALISER_FCW = 20
TERMS = {
    "spill": loop.ALL_TERMS & ~loop.ESTIMATED_SPILL,
    "quantisation": loop.ALL_TERMS & ~(loop.QUANTISED_FINE | loop.QUANTISED_TDC),
    "dither": loop.ALL_TERMS & ~(loop.DITHER | loop.GAIN_LMS | loop.CLOCK_DITHER),
}
# the slope term is the ramp with every other term switched off
SLOPE_ONLY = 0
CSV_STRIDE = 50


def ramp_csv(path, corner, fcw, run):
    """Largest error in each block of CSV_STRIDE cycles, so that the peaks survive."""
    errors = run["error_s"]
    temps = run["temps"][run["start"]:]
    blocks = errors.size // CSV_STRIDE
    shaped = errors[:blocks * CSV_STRIDE].reshape(blocks, CSV_STRIDE)
    pick = np.argmax(np.abs(shaped), axis=1)
    rows = np.column_stack([(np.arange(blocks) * CSV_STRIDE + pick) / loop.REFERENCE_HZ * 1e6,
                            temps[:blocks * CSV_STRIDE].reshape(blocks, CSV_STRIDE)[np.arange(blocks), pick],
                            shaped[np.arange(blocks), pick] * 1e12])
    header = f"# model ramp, {corner.name}, fcw {fcw}\ntime_us,temp_c,error_ps"
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def write_fit(path, corner, dco, tdc):
    record = dict(corner=corner.name, temps=dco.temps, band_period=dco.band_period,
                  reference_period=dco.reference_period, medium_unit=dco.medium_unit, fine_unit=dco.fine_unit,
                  duty=dco.duty, tdc_rise=tdc.rise, tdc_fall=tdc.fall)
    path.write_text(json.dumps({k: v.tolist() if hasattr(v, "tolist") else v for k, v in record.items()}, indent=1))


def main():
    corner = corner_from_env()
    folder = Path(corner.folder).resolve()
    figures = {}

    started = time.monotonic()
    dco, chosen = fit_dco(corner, folder / "dco", log=lambda text: print(f"model bench: {text}", file=sys.stderr))
    tdc = fit_tdc(corner, folder / "tdc")
    figures["model_fit_s"] = time.monotonic() - started
    model = Model(dco, tdc)
    write_fit(folder / "model_fit.json", corner, dco, tdc)

    started = time.monotonic()
    home = float(corner.temp)
    computed, failures, worst_ramp = model_figures(model, home)
    figures.update(computed)
    if worst_ramp is not None:
        ramp_csv(folder / "ramp.csv", corner, *worst_ramp)
    figures["model_loop_s"] = time.monotonic() - started

    for name, value in figures.items():
        if not np.isfinite(value):
            failures.append(f"{name} is not a number")
            continue
        print(f"{name} = {value:.6g}")
    if failures:
        raise ModelError("; ".join(failures))


def model_figures(model, home):
    figures, failures, worst_ramp = {}, [], None

    # normaliser from seeds 40 % high, then the sampled loop at its estimates
    settled = settle_normaliser(model, NORMALISER_FCW, home)
    for name in ("period", "gain"):
        if settled[name] is None:
            low, high = settled[f"{name}_range"]
            failures.append(f"the {name} estimate did not settle at fcw {NORMALISER_FCW}: it ranged from "
                            f"{low:.3g} to {high:.3g} of the truth over the last quarter of the run, with "
                            f"{settled['losses']} losses of lock, so bandwidth, peaking and margin are not given")
        else:
            estimate = settled[name]
            figures[f"{name}_error_pct"] = 100 * (estimate["estimate"] / estimate["truth"] - 1)
            figures[f"{name}_settle_cycles"] = estimate["cycles"]
    if "ratio" in settled:
        try:
            figures.update(loop_figures(settled["ratio"]))
            # the gain estimate wanders with the clock dither, so the loop is also given at its
            # least and greatest chunk of the last quarter
            edges = [loop_figures(ratio) for ratio in settled["ratio_range"]]
            figures["bandwidth_least_mhz"] = min(edge["bandwidth_mhz"] for edge in edges)
            figures["bandwidth_greatest_mhz"] = max(edge["bandwidth_mhz"] for edge in edges)
            figures["peaking_greatest_db"] = worst([figures["peaking_db"]] + [edge["peaking_db"] for edge in edges])
        except ValueError as exc:
            failures.append(f"no loop figures at the settled estimates (loop gain {settled['ratio']:.3g} times "
                            f"the design, {settled['ratio_range'][0]:.3g} to {settled['ratio_range'][1]:.3g} "
                            f"over the last quarter): {exc}")

    # cold start and the ratio that band search seeds
    starts, ratio_errors = [], []
    for fcw in FCWS:
        out = cold_start(model, fcw, home)
        results = out["results"]
        if results[loop.FAILED] or results[loop.LOCK_CYCLE] < 0:
            failures.append(f"cold start at fcw {fcw} did not lock")
            continue
        starts.append(results[loop.LOCK_CYCLE] / loop.REFERENCE_HZ * 1e6)
        lock = int(results[loop.LOCK_CYCLE])
        _, _, true_ratio = model.truth(out["codes"][lock].astype(int), home)
        ratio_errors.append(100 * (results[loop.RATIO_EST] / true_ratio - 1))
    if len(starts) == len(FCWS):
        figures["cold_start_us"] = worst(starts)
        figures["ratio_error_pct"] = worst(ratio_errors, magnitude=True)

    # ramp at both control words, then each term switched off in turn
    runs = {}
    for fcw in FCWS:
        try:
            runs[fcw] = ramp(model, fcw)
        except ModelError as exc:
            failures.append(f"ramp: {exc}")
    if len(runs) == len(FCWS):
        figures["ramp_peak_error_ps"] = worst([runs[f]["peak_s"] * 1e12 for f in FCWS])
        figures["ramp_lock_losses"] = sum(runs[f]["losses"] for f in FCWS)
        figures["ramp_band_searches"] = sum(runs[f]["searches"] for f in FCWS)
        figures["ramp_headroom_mhz"] = min(runs[f]["headroom_hz"] for f in FCWS) / 1e6
        fcw = max(FCWS, key=lambda f: runs[f]["peak_s"])
        figures["ramp_worst_fcw"] = fcw
        peak = runs[fcw]["peak_s"]
        try:
            for term, options in TERMS.items():
                figures[f"ramp_{term}_ps"] = (peak - ramp(model, fcw, options=options)["peak_s"]) * 1e12
            figures["ramp_slope_ps"] = ramp(model, fcw, options=SLOPE_ONLY)["peak_s"] * 1e12
        except ModelError as exc:
            failures.append(f"ramp terms: {exc}")
        worst_ramp = (fcw, runs[fcw])
    return figures, failures, worst_ramp


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ModelError, FitError, TdcError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
