"""Normaliser estimates after the model bench's temperature swing, over noise seeds, from the
recorded fits, noise estimates and retimer decisions (tests/cases/model_fits.json,
tests/cases/model_noise.json, tests/cases/retimer_decisions.json)."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ostrel.model.figures import ESTIMATE_STARTS, Model, estimate_run  # noqa: E402
from ostrel.model.fits import read_fit  # noqa: E402
from ostrel.model.noise import ModelNoise  # noqa: E402
from ostrel.retimer_fit import RetimerDecision  # noqa: E402
from ostrel.spice import CORNERS  # noqa: E402

CASES = ROOT / "tests" / "cases"


def model(corner, seed):
    dco, tdc = read_fit(json.loads((CASES / "model_fits.json").read_text())["fits"][corner])
    noise = json.loads((CASES / "model_noise.json").read_text())["corners"][corner]
    decisions = json.loads((CASES / "retimer_decisions.json").read_text())["corners"][corner]
    retimer = RetimerDecision(decisions["temps_c"], np.asarray(decisions["decision_ps"]) * 1e-12)
    return Model(dco, tdc, ModelNoise(noise["thermal_hz"], noise["flicker_hz2"], noise["tdc_rms_s"], seed), retimer)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("fcw", type=int)
    parser.add_argument("--seeds", default="1,2,3", help="noise seeds, with commas between them")
    args = parser.parse_args()
    if args.corner not in CORNERS:
        parser.error(f"no corner {args.corner}; the corners are {', '.join(CORNERS)}")
    home = float(CORNERS[args.corner]["temp"])
    worst = 0.0
    for seed in (int(s) for s in args.seeds.split(",")):
        for start in ESTIMATE_STARTS:
            for tag, read in estimate_run(model(args.corner, seed), args.fcw, home, start).items():
                errors = np.asarray(read["ratio_error_pct"])
                worst = max(worst, float(np.max(np.abs(errors))))
                print(f"seed {seed} {tag:12s} ratio {' '.join(f'{e:+.2f}' for e in errors)} %, "
                      f"period {read['period_error_pct']:+.2f} %, gain {read['gain_error_pct']:+.2f} %")
    print(f"worst ratio error {worst:.2f} %")


if __name__ == "__main__":
    main()
