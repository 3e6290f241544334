import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import dither_fit, spice  # noqa: E402
from ostrel.dither_runs import PERIOD, PS, REFERENCE_HZ, measure_levels, measure_step, temperature_figures  # noqa: E402

TEMPERATURES = (0, 100)


def main():
    began = time.monotonic()
    corner = spice.corner_from_env()
    temps = sorted(set(TEMPERATURES) | {corner.temp})
    runs = {}
    for temp in temps:
        here = corner if temp == corner.temp else spice.with_temperature(corner, temp)
        folder = corner.folder / f"temp_{temp:g}"
        runs[temp] = (here, folder)

    steps = {t: measure_step(c, f / "line") for t, (c, f) in runs.items()}
    levels = {t: measure_levels(c, f / "dither") for t, (c, f) in runs.items()}

    figures = {t: temperature_figures(levels[t], steps[t]) for t in temps}
    for temp in temps:
        tag = f"{temp:g}c"
        print(f"dither_tdc_step_ps_{tag} = {steps[temp] / PS:.3f}")
        for stage, result in enumerate(figures[temp]["stages"]):
            print(f"dither_stage{stage}_steps_{tag} = {result['size']:.3f}")
            print(f"dither_stage{stage}_spread_pct_{tag} = {result['spread_pct']:.1f}")
        print(f"dither_delay_ps_{tag} = {figures[temp]['delay_mid'] / PS:.2f}")

    every = dither_fit.worst([s for t in temps for s in figures[t]["stages"]])
    own = figures[corner.temp]
    print(f"dither_stage_min_steps = {every['size_min']:.3f}")
    print(f"dither_stage_max_steps = {every['size_max']:.3f}")
    print(f"dither_level_spread_pct = {every['spread_pct']:.1f}")
    print(f"dither_level_step_min_steps = {every['level_step_min']:.4f}")
    print(f"dither_monotonic = {int(every['monotonic'])}")
    print(f"dither_delay_ps = {own['delay_mid'] / PS:.2f}")
    print(f"dither_delay_min_ps = {min(f['delay_min'] for f in figures.values()) / PS:.2f}")
    print(f"dither_delay_max_ps = {max(f['delay_max'] for f in figures.values()) / PS:.2f}")
    print(f"dither_repeat_ps = {max(f['repeat'] for f in figures.values()) / PS:.3f}")
    print(f"dither_edge_ps = {max(v['edge'] for v in levels.values()) / PS:.2f}")
    print(f"dither_input_edge_ps = {max(v['input_edge'] for v in levels.values()) / PS:.2f}")
    print(f"dither_saff_clock_edge_ps = {max(v['clock_edge'] for v in levels.values()) / PS:.2f}")
    # the bench clocks the block at 1 GHz; its power is dynamic, so it scales to the reference rate
    power = levels[corner.temp]["power"]
    print(f"dither_power_bench_uw = {power * 1e6:.2f}")
    print(f"dither_power_uw = {power * REFERENCE_HZ * PERIOD * 1e6:.2f}")
    print(f"dither_bench_s = {time.monotonic() - began:.0f}")


if __name__ == "__main__":
    main()
