import argparse
import math
import json
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "model_noise.json"
CORNERS = ("typical", "slow", "fast")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")
SOURCE = re.compile(r"^ring_(?P<source>[a-z_]+)_(?P<kind>thermal|flicker)_1mhz_dbc$")
# the sum of the sources against the printed total, dB
AGREEMENT_DB = 0.01


def read_log(log):
    """The ring's thermal (L f^2, Hz) and flicker (L f^3, Hz^2) levels and the TDC's input noise
    in s from the figures that the model bench printed."""
    figures = {}
    for line in log.read_text().splitlines():
        found = LINE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    levels = {"thermal": 0.0, "flicker": 0.0}
    for name, value in figures.items():
        found = SOURCE.match(name)
        if found:
            levels[found.group("kind")] += 10 ** (value / 10)
    for name in ("ring_l_1mhz_dbc", "tdc_input_noise_ps"):
        if name not in figures:
            raise SystemExit(f"{log}: no {name}")
    total = 10 * math.log10(levels["thermal"] + levels["flicker"])
    if abs(total - figures["ring_l_1mhz_dbc"]) > AGREEMENT_DB:
        raise SystemExit(f"{log}: the sources sum to {total:.3f} dBc/Hz, the total reads {figures['ring_l_1mhz_dbc']}")
    return {"thermal_hz": levels["thermal"] * 1e6**2, "flicker_hz2": levels["flicker"] * 1e6**3,
            "tdc_rms_s": figures["tdc_input_noise_ps"] * 1e-12}


def main():
    parser = argparse.ArgumentParser(description="Collect the ring's and the TDC's noise estimates of each corner "
                                                 "from a signoff run's model bench.")
    parser.add_argument("run", type=Path, help="the signoff run folder that holds spec/model")
    parser.add_argument("--commit", required=True, help="commit of the run")
    args = parser.parse_args()
    corners = {}
    for corner in CORNERS:
        log = args.run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no model bench log at {log}")
        corners[corner] = read_log(log)
    document = {"generated": f"by tests/cases/make_model_noise.py from the model bench of the sign-off run on "
                             f"commit {args.commit} (L(f) = thermal_hz / f^2 + flicker_hz2 / f^3)",
                "corners": corners}
    OUTPUT.write_text(json.dumps(document, indent=2) + "\n")


if __name__ == "__main__":
    main()
