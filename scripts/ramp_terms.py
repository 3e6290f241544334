"""Terms of the model's ramp peak from the loop equations, on the recorded fits, noise and
retimer decision of a corner.

The equations' terms can be switched off one at a time, which the logic's controller cannot.
Each term is the ramp's peak less the peak with that term off, the noise term the peak less the
peak without noise, and the slope the peak with every term and the noise off. Run from the
project's root:

    .venv/bin/python scripts/ramp_terms.py [--fcw 16] [--edge] [corner ...]
"""
import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel.model import loop  # noqa: E402
from ostrel.model.figures import ramp  # noqa: E402
from ostrel.retimer_fit import SAFF_EDGE_DECISION  # noqa: E402
from scripts.kick_count import recorded_model  # noqa: E402

TERMS = {
    "spill": loop.ALL_TERMS & ~loop.ESTIMATED_SPILL,
    "quantisation": loop.ALL_TERMS & ~(loop.QUANTISED_FINE | loop.QUANTISED_TDC),
    "dither": loop.ALL_TERMS & ~(loop.DITHER | loop.GAIN_LMS | loop.CLOCK_DITHER),
}
SLOPE_ONLY = 0


def ramp_terms(model, fcw):
    """The equations' ramp peak and each term's share of it, in ps."""
    peak = ramp(model, fcw, controller="equations")["peak_s"]
    terms = {"equations_peak": peak}
    for term, options in TERMS.items():
        terms[term] = peak - ramp(model, fcw, options=options, controller="equations")["peak_s"]
    quiet = replace(model, noise=None)
    terms["noise"] = peak - ramp(quiet, fcw, controller="equations")["peak_s"]
    terms["slope"] = ramp(quiet, fcw, options=SLOPE_ONLY, controller="equations")["peak_s"]
    return {name: value * 1e12 for name, value in terms.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fcw", type=int, default=16)
    parser.add_argument("--edge", action="store_true", help="decide at the level-0 SAFF clock edge")
    parser.add_argument("corners", nargs="*", default=["typical"])
    args = parser.parse_args()
    for name in args.corners:
        model = recorded_model(name)
        if args.edge:
            model = replace(model, retimer=SAFF_EDGE_DECISION)
        logic = ramp(model, args.fcw)["peak_s"] * 1e12
        terms = ", ".join(f"{term} {value:.2f}" for term, value in ramp_terms(model, args.fcw).items())
        print(f"{name} fcw {args.fcw}: logic peak {logic:.2f}, {terms} ps", flush=True)


if __name__ == "__main__":
    main()
