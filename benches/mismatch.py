import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ostrel import dither_runs, spice, tdc_runs  # noqa: E402
from ostrel.measure import MeasurementError  # noqa: E402
from ostrel.mismatch import seed_dco, seed_tdc, seeded  # noqa: E402
from ostrel.model import loop  # noqa: E402
from ostrel.model.dco import FitError  # noqa: E402
from ostrel.model.figures import (COLD_START_LIMIT, ESTIMATE_TAIL, Model, ModelError, cold_start,  # noqa: E402
                                  read_estimates, worst)
from ostrel.model.runs import fit_dco  # noqa: E402
from ostrel.model.tdc import TdcError, TdcFit  # noqa: E402
from ostrel.model.transfer import measure_transfer  # noqa: E402
from ostrel.retimer_fit import SAFF_EDGE_DECISION  # noqa: E402
from ostrel.spice import SimulationError, corner_from_env  # noqa: E402

SEEDS = tuple(range(101, 111))
FCWS = (16, 20)
# tracked cycles after lock before the estimates are read
TRACK_CYCLES = 40000
FAILURES = (MeasurementError, SimulationError, FitError, TdcError, ModelError)


def log(text):
    print(f"mismatch bench: {text}", file=sys.stderr)


def line_fit(corner, folder):
    edges, starts, _ = tdc_runs.line_edges(corner, folder / "line")
    clock = dither_runs.measure_level_delays(corner, folder / "dither")
    fit = TdcFit.from_tap_times(edges, starts)
    return TdcFit(fit.rise, fit.fall, clock=clock)


def loop_figures(model, fcw, temp):
    """Estimates from a cold start at constant temperature against the model's own truth, and
    the transfer measured after normalisation from seeds 40 % off, with the gain ratio of L(z)
    fitted to it: the loop gain that the estimates leave, through the line where the loop parks."""
    extra = np.full(TRACK_CYCLES, temp)
    out = cold_start(model, fcw, temp, extra=extra)
    results = out["results"]
    if results[loop.FAILED] or results[loop.LOCK_CYCLE] < 0:
        raise ModelError(f"no lock from a cold start at fcw {fcw}")
    temps = np.full(COLD_START_LIMIT + TRACK_CYCLES, temp)
    read = read_estimates(model, out, temps, slice(-ESTIMATE_TAIL, None))
    transfer = measure_transfer(model, fcw, temp)
    return dict(period_error_pct=read["period_error_pct"], gain_error_pct=read["gain_error_pct"],
                ratio_error_pct=float(np.max(np.abs(read["ratio_error_pct"]))),
                duty_learned=float(results[loop.DUTY_EST]), losses=int(results[loop.LOSSES]),
                bandwidth_mhz=transfer.bandwidth_mhz, peaking_db=transfer.peaking_db,
                loop_gain_error_pct=100 * (transfer.fit_gain - 1))


def main():
    corner = corner_from_env()
    folder = Path(corner.folder).resolve()
    temp = float(corner.temp)
    started = time.monotonic()

    # the ring and the line without mismatch, and the fast corner's line beside them
    nominal, chosen = fit_dco(corner, folder / "nominal", log=log, temps=())
    own_clock = dither_runs.measure_level_delays(corner, folder / "nominal_dither")
    fast = replace(spice.Corner(**spice.CORNERS["fast"]), netlist=corner.netlist, cwire=corner.cwire)
    fast_tdc = line_fit(fast, folder / "fast")
    nominal_duty = float(nominal.duty[0])
    print(f"nominal_duty_pct = {100 * nominal_duty:.4g}")
    print(f"nominal_s = {time.monotonic() - started:.0f}")

    bandwidths, peakings, loop_gains, failures, done = [], [], [], [], 0
    for seed in SEEDS:
        seed_started = time.monotonic()
        here = seeded(corner, seed)
        tag = f"seed{seed}"
        try:
            dco, duty = seed_dco(here, folder / tag / "dco", nominal, chosen)
            tdc, offsets, _ = seed_tdc(here, folder / tag / "tdc", own_clock)
        except FAILURES as exc:
            failures.append(f"seed {seed}: {exc}")
            continue
        print(f"{tag}_duty_pct = {100 * duty:.4g}")
        print(f"{tag}_duty_error_pct = {100 * (duty - nominal_duty):.4g}")
        print(f"{tag}_tdc_step_ps = {tdc.mean_step * 1e12:.4g}")
        print(f"{tag}_saff_offset_mv = {1e3 * np.max(np.abs(offsets)):.4g}")
        complete = True
        # no retimer run: on the recorded fits the transfer was the same at the tdc bench's decision
        for line, line_tdc in (("own", tdc), ("fast", fast_tdc)):
            model = Model(dco, line_tdc, retimer=SAFF_EDGE_DECISION)
            for fcw in FCWS:
                name = f"{tag}_{line}_{fcw}"
                try:
                    figures = loop_figures(model, fcw, temp)
                except FAILURES as exc:
                    failures.append(f"seed {seed}, {line} line, fcw {fcw}: {exc}")
                    complete = False
                    continue
                for key, value in figures.items():
                    print(f"{name}_{key} = {value:.5g}")
                print(f"{name}_duty_learned_error_pct = {100 * (figures['duty_learned'] - duty):.4g}")
                bandwidths.append(figures["bandwidth_mhz"])
                peakings.append(figures["peaking_db"])
                loop_gains.append(figures["loop_gain_error_pct"])
        done += complete
        print(f"{tag}_s = {time.monotonic() - seed_started:.0f}")

    print(f"samples = {done}")
    if bandwidths:
        print(f"bandwidth_min_mhz = {min(bandwidths):.5g}")
        print(f"bandwidth_max_mhz = {max(bandwidths):.5g}")
        print(f"peaking_max_db = {max(peakings):.5g}")
        print(f"loop_gain_error_pct = {worst(loop_gains, magnitude=True):.4g}")
    print(f"mismatch_s = {time.monotonic() - started:.0f}")
    if failures:
        for failure in failures:
            log(failure)
        sys.exit(1)


if __name__ == "__main__":
    main()
