import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ostrel.dco_noise import dco_noise  # noqa: E402
from ostrel.measure import MeasurementError  # noqa: E402
from ostrel.model import loop  # noqa: E402
from ostrel.model.dco import FitError  # noqa: E402
from ostrel.model.figures import (ESTIMATE_STARTS, NODE_NAMES, Model, ModelError, clock_sizes,  # noqa: E402
                                  cold_start, estimate_run, loop_figures, ramp, settle_normaliser, worst)
from ostrel.model.fits import fit_record  # noqa: E402
from ostrel.model.jitter import JITTER_FCW, jitter_figures, model_noise  # noqa: E402
from ostrel.model.runs import Bench, fit_dco, fit_tdc, measure_retimer  # noqa: E402
from ostrel.model.tdc import TdcError  # noqa: E402
from ostrel.model.transfer import measure_transfer, transfer_cases  # noqa: E402
from ostrel.spice import SimulationError, corner_from_env  # noqa: E402
from ostrel.tdc_noise import tdc_noise  # noqa: E402

FCWS = (16, 20)
NORMALISER_FCW = 20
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


def transfer_csv(path, corner, transfers):
    rows = [(t.fcw, t.temperature, f / 1e6, h.real, h.imag, 20 * np.log10(abs(h)), np.degrees(np.angle(h)), e)
            for t in transfers for f, h, e in zip(t.frequencies_hz, t.response, t.response_error)]
    header = (f"# model closed-loop transfer, reference phase to dco phase, {corner.name}\n"
              "fcw,temp_c,frequency_mhz,real,imag,level_db,phase_deg,standard_error")
    np.savetxt(path, np.array(rows), delimiter=",", header=header, comments="", fmt="%.6g")


def phase_noise_csv(path, f, curves):
    names = list(curves)
    rows = np.column_stack([f] + [curves[name] for name in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(["f_hz"] + names), comments="", fmt="%.6g")


def noise_figures(ring, tdc_own):
    """The ring's estimated phase noise at 1 MHz by source, its 1/f^3 corner and FoM, and the
    TDC's estimated noise referred to its input."""
    figures = dict(ring_carrier_ghz=ring.carrier_hz / 1e9, ring_power_mw=ring.power_w * 1e3,
                   ring_l_1mhz_dbc=ring.estimated_l_dbc(), ring_flicker_corner_hz=ring.estimated_corner_hz(),
                   ring_fom_db=ring.estimated_fom_db())
    for source, (thermal, flicker) in ring.source_dbc().items():
        figures[f"ring_{source}_thermal_1mhz_dbc"] = thermal
        figures[f"ring_{source}_flicker_1mhz_dbc"] = flicker
    figures["tdc_input_noise_ps"] = tdc_own.input_rms_s * 1e12
    figures["tdc_reference_noise_ps"] = tdc_own.reference_rms_s * 1e12
    figures["tdc_saff_noise_ps"] = max(tdc_own.saff_rms_s.values()) * 1e12
    return figures


def log(text):
    print(f"model bench: {text}", file=sys.stderr)


def write_fit(path, corner, dco, tdc):
    path.write_text(json.dumps(fit_record(corner.name, dco, tdc), indent=1))


def tdc_figures(model):
    """Mean TDC step and each clock dither stage's size in steps at each fitted temperature."""
    figures = {}
    for temp in model.tdc.temps:
        tag = f"{temp:g}c"
        figures[f"model_tdc_step_ps_{tag}"] = model.tdc.at(temp).mean_step * 1e12
        for stage, size in enumerate(clock_sizes(model, model.clock_levels(temp=temp), temp)):
            figures[f"model_clock_stage{stage}_steps_{tag}"] = size
    return figures


def main():
    corner = corner_from_env()
    folder = Path(corner.folder).resolve()
    figures = {}

    started = time.monotonic()
    bench = Bench(corner, folder / "dco")
    dco, chosen = fit_dco(corner, folder / "dco", log=log, bench=bench)

    # the tdc's noise transient gives the line's edges at the corner's temperature as well
    noise_started = time.monotonic()
    tdc_own = tdc_noise(corner, folder / "tdc_noise", log=log)
    tdc_noise_s = time.monotonic() - noise_started
    tdc_started = time.monotonic()
    tdc = fit_tdc(corner, folder / "tdc", home_line=(tdc_own.line_tap_times_s, tdc_own.line_starts_s))
    figures["model_tdc_fit_s"] = time.monotonic() - tdc_started
    figures["model_fit_s"] = time.monotonic() - started - tdc_noise_s

    # the retimer's decision, where every run of the loop takes the held count
    started = time.monotonic()
    retimer = measure_retimer(corner, folder / "retimer")
    for temp, decision in zip(retimer.temps_c, retimer.decisions_s):
        figures[f"model_retimer_decision_ps_{temp:g}c"] = decision * 1e12
    figures["model_retimer_s"] = time.monotonic() - started
    quiet = Model(dco, tdc, retimer=retimer)
    figures.update(tdc_figures(quiet))
    write_fit(folder / "model_fit.json", corner, dco, tdc)

    # the ring's and the tdc's own noise, estimated from the ISF and .noise, seeded in every run
    started = time.monotonic()
    home = float(corner.temp)
    # the ring starts from the fit's running state, and no check kicks, whose linearity no row reads
    ring = dco_noise(corner, folder / "ring_noise", quiet.nearest_codes(JITTER_FCW, home), log=log,
                     checks=False, running=bench.state)
    figures["model_ring_noise_s"] = time.monotonic() - started
    figures["model_tdc_noise_s"] = tdc_noise_s
    figures.update(noise_figures(ring, tdc_own))
    model = Model(dco, tdc, model_noise(ring, tdc_own), retimer)
    figures["model_noise_s"] = time.monotonic() - started + tdc_noise_s

    started = time.monotonic()
    computed, failures, worst_ramp = model_figures(model, home)
    figures.update(computed)
    if worst_ramp is not None:
        ramp_csv(folder / "ramp.csv", corner, *worst_ramp)
    figures["model_loop_s"] = time.monotonic() - started

    started = time.monotonic()
    computed, transfers, missing = transfer_cases(model)
    figures.update(computed)
    failures.extend(missing)
    if transfers:
        transfer_csv(folder / "transfer.csv", corner, transfers)
    figures["model_transfer_s"] = time.monotonic() - started

    started = time.monotonic()
    try:
        computed, f, curves = jitter_figures(model, home, measure_transfer(model, JITTER_FCW, home))
        figures.update(computed)
        phase_noise_csv(folder / "phase_noise.csv", f, curves)
    except ModelError as exc:
        failures.append(f"jitter: {exc}")
    figures["model_jitter_s"] = time.monotonic() - started

    for name, value in figures.items():
        if not np.isfinite(value):
            failures.append(f"{name} is not a number")
            continue
        print(f"{name} = {value:.6g}")
    if failures:
        raise ModelError("; ".join(failures))


def estimate_figures(model, home):
    """Each estimate and its error against the truth at the codes and temperature where it is
    read, from each start at each control word, and the worst error of each kind."""
    figures, failures, errors = {}, [], {"period": [], "gain": [], "ratio": []}
    for fcw in FCWS:
        for start in ESTIMATE_STARTS:
            try:
                reads = estimate_run(model, fcw, home, start)
            except ModelError as exc:
                failures.append(f"the estimates from the {start} start at fcw {fcw} cannot be read: {exc}")
                continue
            figures[f"estimate_losses_{start}_{fcw}"] = reads[start]["losses"]
            for tag, read in reads.items():
                figures[f"estimate_period_steps_{tag}_{fcw}"] = read["period"]
                figures[f"estimate_period_error_pct_{tag}_{fcw}"] = read["period_error_pct"]
                figures[f"estimate_gain_{tag}_{fcw}"] = read["gain"]
                figures[f"estimate_gain_error_pct_{tag}_{fcw}"] = read["gain_error_pct"]
                for name, ratio in zip(NODE_NAMES, read["ratio"]):
                    figures[f"estimate_ratio_{name}_{tag}_{fcw}"] = ratio
                figures[f"estimate_ratio_error_pct_{tag}_{fcw}"] = worst(read["ratio_error_pct"], magnitude=True)
                errors["period"].append(read["period_error_pct"])
                errors["gain"].append(read["gain_error_pct"])
                errors["ratio"].extend(read["ratio_error_pct"])
    for kind, values in errors.items():
        if values:
            figures[f"{kind}_error_pct"] = worst(values, magnitude=True)
    return figures, failures


def model_figures(model, home):
    figures, failures = estimate_figures(model, home)
    worst_ramp = None

    # normaliser from seeds 40 % high, and the sampled loop at the gain ratio it settles to
    settled = settle_normaliser(model, NORMALISER_FCW, home)
    for name in ("period", "gain"):
        if settled[name] is None:
            low, high = settled[f"{name}_range"]
            print(f"model bench: the {name} estimate wandered from {low:.3g} to {high:.3g} of the truth over the "
                  f"last quarter at fcw {NORMALISER_FCW}, with {settled['losses']} losses of lock",
                  file=sys.stderr)
        else:
            figures[f"{name}_settle_cycles"] = settled[name]["cycles"]
    try:
        figures["settle_gain_ratio"] = settled["ratio"]
        figures.update({f"settle_{name}": value for name, value in loop_figures(settled["ratio"]).items()})
    except (ValueError, ModelError) as exc:
        failures.append(f"no sampled loop at the settled gain ratio {settled['ratio']:.3g}: {exc}")

    # cold start from the period seed of the target
    starts = []
    for fcw in FCWS:
        out = cold_start(model, fcw, home)
        results = out["results"]
        if results[loop.FAILED] or results[loop.LOCK_CYCLE] < 0:
            failures.append(f"cold start at fcw {fcw} did not lock")
            continue
        starts.append(results[loop.LOCK_CYCLE] / loop.REFERENCE_HZ * 1e6)
    if len(starts) == len(FCWS):
        figures["cold_start_us"] = worst(starts)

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
        worst_ramp = (fcw, runs[fcw])
    return figures, failures, worst_ramp


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ModelError, FitError, TdcError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
