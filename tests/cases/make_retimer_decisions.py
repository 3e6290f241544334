import argparse
import json
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "retimer_decisions.json"
CORNERS = ("typical", "slow", "fast")
FIGURE = "retimer_decision_20_ps"
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")
RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)$")


def read_log(log):
    figures = {}
    for line in log.read_text().splitlines():
        found = LINE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if FIGURE not in figures:
        raise SystemExit(f"{log}: no {FIGURE}")
    return figures[FIGURE]


def read_runs(folder):
    """Each corner's FCW 20 decision at each temperature of the tdc runs at the estimated wire load
    that a signoff run folder holds."""
    corners = {}
    for log in sorted(Path(folder).glob("spec/tdc/*/command.log")):
        match = RUN.match(log.parent.name)
        if match:
            corners.setdefault(match.group("corner"), {})[float(match.group("temp"))] = read_log(log)
    missing = [corner for corner in CORNERS if len(corners.get(corner, {})) < 2]
    if missing:
        raise SystemExit(f"{folder}: no tdc runs at two temperatures of the {', '.join(missing)} corner")
    return corners


def main():
    parser = argparse.ArgumentParser(description="Collect the retimer's decision after the level-0 SAFF clock "
                                                 "edge at FCW 20 from a signoff run's tdc bench, at every "
                                                 "corner and temperature at the estimated wire load.")
    parser.add_argument("run", type=Path, help="the signoff run folder that holds spec/tdc")
    parser.add_argument("--commit", required=True, help="commit of the run")
    args = parser.parse_args()
    corners = {}
    for corner, decisions in sorted(read_runs(args.run).items()):
        temps = sorted(decisions)
        corners[corner] = {"temps_c": temps, "decision_ps": [decisions[temp] for temp in temps]}
    document = {"generated": f"by tests/cases/make_retimer_decisions.py from the tdc bench of the sign-off run "
                             f"on commit {args.commit}",
                "corners": corners}
    OUTPUT.write_text(json.dumps(document, indent=2) + "\n")


if __name__ == "__main__":
    main()
