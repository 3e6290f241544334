import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ostrel import dco_fit  # noqa: E402
from ostrel.dco_runs import (BANDS, DETAIL_PERIODS, LONGEST_STEP, STEPS_PER_FASTEST, TARGETS,  # noqa: E402
                             band_ends, code_figures, code_runs, running_state, stopped_state, sweeps)
from ostrel.measure import MeasurementError  # noqa: E402
from ostrel.spice import SimulationError, corner_from_env, with_temperature  # noqa: E402


def tracking_headroom(tops, bottoms, coarse, drift):
    """Half the band's medium and fine range, less 1.25 times the drift and half a coarse step."""
    neighbour = coarse + 1 if coarse + 1 < BANDS else coarse - 1
    step = abs(tops[coarse] - tops[neighbour])
    return (tops[coarse] - bottoms[coarse]) / 2 - 1.25 * abs(drift) - step / 2


def write_tuning(path, corner, tops, bottoms, results, temperatures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "coarse", "medium", "fine", "temp_c", "freq_ghz"])
        writer.writerow(["run", corner.name, "", "", corner.temp, ""])
        for coarse in range(BANDS):
            writer.writerow(["band_top", coarse, 0, 0, corner.temp, f"{tops[coarse] / 1e9:.6f}"])
            writer.writerow(["band_bottom", coarse, dco_fit.MEDIUM_UNITS, dco_fit.FINE_UNITS, corner.temp,
                             f"{bottoms[coarse] / 1e9:.6f}"])
        for key, result in results.items():
            for code, frequency in sorted(result["frequencies"].items()):
                writer.writerow([f"sweep_{key}", *code, corner.temp, f"{frequency / 1e9:.6f}"])
            for temp, values in sorted(temperatures.items()):
                writer.writerow([f"code_{key}", *result["code"], temp, f"{values[key] / 1e9:.6f}"])


def main():
    corner = corner_from_env()
    folder = Path(corner.folder).resolve()
    netlist = corner.netlist or Path(__file__).resolve().parent.parent / "circuits/dco.sp"
    units = dco_fit.bank_units(dco_fit.read_netlist(netlist))

    stopped, stopped_power = stopped_state(corner, units, folder)
    running, fastest, start_delay = running_state(corner, units, stopped, folder)
    longest = min(LONGEST_STEP, fastest / STEPS_PER_FASTEST)

    tops, bottoms = band_ends(corner, units, running, folder, fastest, longest)
    fmin, fmax = dco_fit.frequency_span(tops, bottoms)
    overlap, overlap_code = dco_fit.least_overlap(tops, bottoms)

    results = sweeps(corner, units, running, folder, tops, bottoms, longest)
    detail = code_runs(corner, units, running, folder, "dco_codes", results, tops, bottoms, longest)
    at = {key: code_figures(corner, *detail[key]) for key in detail}

    temperatures = {corner.temp: {key: at[key]["frequency"] for key in at}}
    for temp in (0.0, 100.0):
        if abs(temp - corner.temp) > 1e-6:
            other = with_temperature(corner, temp)
            measured = code_runs(other, units, running, folder, f"dco_codes_{temp:.0f}c", results, tops, bottoms,
                                 longest)
            temperatures[temp] = {key: dco_fit.frequency_of(time, waves["ckv_b"], corner.vdd / 2, skip=1,
                                                            count=DETAIL_PERIODS)
                                  for key, (time, waves) in measured.items()}
    drift = {key: temperatures[100.0][key] - temperatures[0.0][key] for key in TARGETS}

    write_tuning(folder / "dco_tuning.csv", corner, tops, bottoms, results, temperatures)

    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "overlap_coarse": overlap_code,
        "coarse_step_mhz": dco_fit.largest_coarse_step(tops, bottoms) / 1e6,
        "medium_step_mhz": results["5g"]["medium_step"] / 1e6,
        "fine_step_mhz": results["5g"]["fine_step"] / 1e6,
        "medium_step_4g_mhz": results["4g"]["medium_step"] / 1e6,
        "fine_step_4g_mhz": results["4g"]["fine_step"] / 1e6,
        "drift_mhz": drift["5g"] / 1e6,
        "drift_4g_mhz": drift["4g"] / 1e6,
        "headroom_4g_mhz": tracking_headroom(tops, bottoms, results["4g"]["code"][0], drift["4g"]) / 1e6,
        "duty_pct": 100 * at["5g"]["duty"],
        "skew_ps": at["5g"]["skew"] * 1e12,
        "clk_rise_ps": at["5g"]["clk_rise"] * 1e12,
        "clk_fall_ps": at["5g"]["clk_fall"] * 1e12,
        "dco_mw": at["5g"]["dco_power"] * 1e3,
        "clkbuf_mw": at["5g"]["clk_power"] * 1e3,
        "stop_uw": stopped_power * 1e6,
        "start_ps": start_delay * 1e12,
    }
    for key in TARGETS:
        coarse, medium, fine = results[key]["code"]
        figures.update({f"coarse_{key}": coarse, f"medium_{key}": medium, f"fine_{key}": fine,
                        f"f_{key}_ghz": at[key]["frequency"] / 1e9})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
