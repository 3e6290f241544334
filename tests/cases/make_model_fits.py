import argparse
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "model_fits.json"
CORNERS = ("typical", "slow", "fast")


def main():
    parser = argparse.ArgumentParser(description="collect the model bench's block fits of one sign-off run")
    parser.add_argument("run", type=Path, help="the run's model folder, holding one folder a corner")
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    args = parser.parse_args()
    fits = {}
    for corner in CORNERS:
        path = args.run / corner / "model_fit.json"
        if not path.is_file():
            raise SystemExit(f"no model fit at {path}")
        fits[corner] = json.loads(path.read_text())
    record = dict(generated=f"by tests/cases/make_model_fits.py from the model_fit.json of each corner that "
                            f"benches/model.py wrote in the sign-off run on commit {args.commit}",
                  fits=fits)
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
