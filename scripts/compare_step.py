"""The tdc sweep at two maximum time steps: SAFF decisions and tap edge times side by side.

Run from the project's root, for example
    .venv/bin/python scripts/compare_step.py --corner typical --folder build/compare_step
It prints how many sweep words differ and the largest difference of a tap's edge time, in TDC
steps, between the two runs.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import spice, tdc_runs  # noqa: E402
from ostrel.measure import MeasurementError  # noqa: E402


def compare(first, second, step):
    if len(first["words"]) != len(second["words"]):
        raise MeasurementError("the two sweeps have different lengths")
    differing = sum(int(np.any(a != b)) for a, b in zip(first["words"], second["words"]))
    worst = 0.0
    pairs = 0
    for (sense_a, times_a), (sense_b, times_b) in zip(first["ckv_edges"], second["ckv_edges"]):
        if sense_a != sense_b:
            raise MeasurementError("the two sweeps list their edges in another order")
        both = np.isfinite(times_a) & np.isfinite(times_b)
        if both.any():
            worst = max(worst, float(np.max(np.abs(times_a[both] - times_b[both]))))
            pairs += 1
    if pairs == 0:
        raise MeasurementError("no edge is common to both sweeps")
    return differing, worst / step, (first["aperture"] - second["aperture"]) / step


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default="build/compare_step")
    parser.add_argument("--steps-ps", type=float, nargs=2, default=(2.0, 3.0))
    args = parser.parse_args()
    corner = spice.Corner(**spice.CORNERS[args.corner])
    folder = Path(args.folder)
    (step, _), _, _ = tdc_runs.measure_line(corner, folder / "line")
    runs = [tdc_runs.measure_sweep(corner, folder / f"sweep_{s:g}ps", step, s * 1e-12) for s in args.steps_ps]
    differing, worst, aperture = compare(*runs, step)
    print(f"corner {corner.name}, tdc step {step * 1e12:.3f} ps, {len(runs[0]['words'])} sweep points")
    print(f"maximum steps {args.steps_ps[0]:g} and {args.steps_ps[1]:g} ps: {differing} words differ, "
          f"tap edge times within {worst:.3f} steps, aperture moves {aperture:+.3f} steps")


if __name__ == "__main__":
    main()
