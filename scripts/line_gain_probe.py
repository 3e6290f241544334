"""Gain estimate and loop gain with a mismatched line, against the same line made uniform.

For each threshold seed the line is measured at typical with that seed's mismatch (ngspice, one
thread), then the model runs from a cold start at FCW 16 and 20 with the recorded typical ring
(tests/cases/model_fits.json) and either the seed's own decision delays or the same line with
its delays spread evenly between its end taps. The table gives the gain estimate's error against
the ring's own gain and the gain ratio of L(z) fitted to the measured transfer."""
import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from ostrel import dither_runs, spice  # noqa: E402
from ostrel.mismatch import seed_tdc, seeded  # noqa: E402
from ostrel.model.figures import Model  # noqa: E402
from ostrel.model.fits import read_fit  # noqa: E402
from ostrel.model.tdc import TdcError  # noqa: E402
from ostrel.retimer_fit import SAFF_EDGE_DECISION  # noqa: E402
from mismatch import loop_figures  # noqa: E402  (benches/mismatch.py)

CASES = ROOT / "tests" / "cases"
FCWS = (16, 20)


def uniform_line(tdc):
    """The fit with each sense's decision delays spread evenly between its first and last. A fit
    holds its delays with the offset added, and adds it again when made, so it is taken off."""
    if tdc.temps is not None:
        raise TdcError("a uniform line is made from a fit at one temperature")
    spread = [np.linspace(row[0], row[-1], row.size) for row in (tdc.rise, tdc.fall)]
    return replace(tdc, rise=spread[0] - tdc.offset, fall=spread[1] - tdc.offset)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="an empty folder for the ngspice runs")
    parser.add_argument("--seeds", default="106", help="threshold seeds, with commas between them")
    args = parser.parse_args()
    seeds = [int(s) for s in args.seeds.split(",")]
    corner = replace(spice.Corner(**spice.CORNERS["typical"]), folder=args.folder)
    dco, _ = read_fit(json.loads((CASES / "model_fits.json").read_text())["fits"]["typical"])
    clock = dither_runs.measure_level_delays(corner, args.folder / "dither")
    print("seed line fcw gain_error_pct loop_gain_error_pct bandwidth_mhz")
    for seed in seeds:
        own, _, _ = seed_tdc(seeded(corner, seed), args.folder / f"seed{seed}", clock)
        for name, line in (("own", own), ("uniform", uniform_line(own))):
            for fcw in FCWS:
                got = loop_figures(Model(dco, line, retimer=SAFF_EDGE_DECISION), fcw, float(corner.temp))
                print(f"{seed} {name} {fcw} {got['gain_error_pct']:.2f} {got['loop_gain_error_pct']:.2f} "
                      f"{got['bandwidth_mhz']:.3f}", flush=True)


if __name__ == "__main__":
    main()
