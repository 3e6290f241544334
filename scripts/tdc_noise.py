"""The TDC's input-referred noise at one corner, estimated from .noise.

Run from the project's root, for example
    .venv/bin/python scripts/tdc_noise.py --corner typical --folder build/tdc_noise/typical
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import spice  # noqa: E402
from ostrel.measure import MeasurementError  # noqa: E402
from ostrel.model.tdc import SETPOINT_STEPS  # noqa: E402
from ostrel.tdc_noise import tdc_noise  # noqa: E402

FS = 1e-15


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="typical")
    parser.add_argument("--folder", type=Path, required=True)
    args = parser.parse_args()
    corner = spice.Corner(**spice.CORNERS[args.corner])
    result = tdc_noise(corner, args.folder, log=lambda text: print(f"tdc noise: {text}", file=sys.stderr))

    print(f"mean_step_ps = {result.mean_step_s / 1e-12:.3f}")
    for sense, taps in result.tap_rms_s.items():
        print(f"tap{SETPOINT_STEPS}_{sense}_fs = {taps[SETPOINT_STEPS] / FS:.1f}")
        print(f"tap32_{sense}_fs = {taps[-1] / FS:.1f}")
        print(f"stage_{sense}_fs = {result.stage_rms_s[sense][2:].mean() / FS:.1f}")
    for name in result.saff_rms_v:
        print(f"saff_{name}_mv = {result.saff_rms_v[name] * 1e3:.2f}")
        print(f"saff_{name}_slope_mv_per_ps = {result.saff_slope[name] * 1e-9:.1f}")
        print(f"saff_{name}_fs = {result.saff_rms_s[name] / FS:.1f}")
    print(f"reference_fs = {result.reference_rms_s / FS:.1f}")
    print(f"input_rms_fs = {result.input_rms_s / FS:.1f}")
    print(f"seconds = {result.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as exc:
        print(f"tdc noise failed: {exc}", file=sys.stderr)
        sys.exit(1)
