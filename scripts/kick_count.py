"""Integrated jitter at 5 GHz against the number of ISF kicks a ring node.

The ring's noise is estimated at each count at the codes that the recorded model fits of the
corner give for FCW 20, and each estimate goes through the same closed-loop transfer, measured
once on the recorded fits and noise, so that only the kicks differ. Run from the project's root:

    .venv/bin/python scripts/kick_count.py [--corner typical] [--folder build/kick_count] 20 12 8
"""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import dco_noise  # noqa: E402
from ostrel.model.figures import Model  # noqa: E402
from ostrel.model.fits import read_fit  # noqa: E402
from ostrel.model.jitter import JITTER_FCW, closed_on  # noqa: E402
from ostrel.model.noise import ModelNoise, band, jitter_terms  # noqa: E402
from ostrel.model.transfer import measure_transfer  # noqa: E402
from ostrel.model import loop  # noqa: E402
from ostrel.retimer_fit import RetimerDecision  # noqa: E402
from ostrel.spice import CORNERS, Corner  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def recorded_model(name):
    fits = json.loads((CASES / "model_fits.json").read_text())["fits"]
    noise = json.loads((CASES / "model_noise.json").read_text())["corners"][name]
    decisions = json.loads((CASES / "retimer_decisions.json").read_text())["corners"][name]
    dco, tdc = read_fit(fits[name])
    retimer = RetimerDecision(decisions["temps_c"], [d * 1e-12 for d in decisions["decision_ps"]])
    return Model(dco, tdc, ModelNoise(noise["thermal_hz"], noise["flicker_hz2"], noise["tdc_rms_s"]), retimer)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default="build/kick_count")
    parser.add_argument("counts", nargs="*", type=int, help="kicks a node")
    args = parser.parse_args()
    corner = Corner(**CORNERS[args.corner])
    home = float(corner.temp)
    model = recorded_model(args.corner)
    codes = model.nearest_codes(JITTER_FCW, home)
    seeds = model.truth(codes, home)
    f = band()
    closed = closed_on(measure_transfer(model, JITTER_FCW, home), f)
    print(f"{args.corner}: codes {codes}, recorded noise {model.noise.thermal_hz:.4g} Hz, "
          f"{model.noise.flicker_hz2:.4g} Hz^2")

    def jitter(thermal_hz, flicker_hz2):
        noise = ModelNoise(thermal_hz, flicker_hz2, model.noise.tdc_rms_s)
        terms, _ = jitter_terms(f, closed, JITTER_FCW * loop.REFERENCE_HZ, noise, model.tdc_at(home).mean_step,
                                seeds[1] * loop.REFERENCE_HZ)
        return (terms["dco_thermal"]**2 + terms["dco_flicker"]**2) ** 0.5, terms["total"]

    print("kicks_node  kicks  thermal_hz  flicker_hz2  dco_ps  jitter_ps  noise_s")
    for count in args.counts:
        started = time.monotonic()
        estimate = dco_noise.dco_noise(corner, Path(args.folder) / f"kicks{count}", codes,
                                       log=lambda text: print(text, file=sys.stderr), kicks_per_node=count)
        seconds = time.monotonic() - started
        thermal, flicker = sum(estimate.thermal.values()), sum(estimate.flicker.values())
        dco_ps, total = jitter(thermal, flicker)
        kicks = len(estimate.details["kicks"])
        print(f"{count:10d}  {kicks:5d}  {thermal:10.5g}  {flicker:11.5g}  {dco_ps:6.4f}  {total:9.4f}  "
              f"{seconds:7.0f}", flush=True)


if __name__ == "__main__":
    main()
