import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from ostrel.model.dco import FitError  # noqa: E402
from ostrel.model.fits import read_fit  # noqa: E402

OUTPUT = HERE / "model_fits.json"
CORNERS = ("typical", "slow", "fast")


def main():
    parser = argparse.ArgumentParser(description="collect the model bench's block fits of one commit's runs")
    parser.add_argument("run", type=Path, help="the runs' model folder, holding one folder a corner")
    parser.add_argument("--commit", required=True, help="commit of the runs")
    args = parser.parse_args()
    fits = {}
    for corner in CORNERS:
        path = args.run / corner / "model_fit.json"
        if not path.is_file():
            raise SystemExit(f"no model fit at {path}")
        fits[corner] = json.loads(path.read_text())
        try:
            read_fit(fits[corner])
        except FitError as exc:
            raise SystemExit(f"the fit at {path} cannot be read: {exc}") from exc
    record = dict(generated=f"by tests/cases/make_model_fits.py from the model_fit.json of each corner that "
                            f"benches/model.py wrote in the runs on commit {args.commit}",
                  fits=fits)
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
