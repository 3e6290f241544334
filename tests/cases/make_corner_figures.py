import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUTPUT = HERE / "corner_figures.json"

TAKEN = {
    "dco": ["fine_step_mhz", "medium_step_mhz", "coarse_step_mhz", "fine_step_4g_mhz", "medium_step_4g_mhz",
            "duty_pct", "fmin_ghz", "fmax_ghz"],
    "tdc": ["step_ps"],
}
RENAMED = {("tdc", "step_ps"): "tdc_step_ps"}
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")
RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)$")


def read_log(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_run(folder):
    """Figures of the one bench and corner that a signoff sim folder holds.

    Runs with other parameters (the doubled wire load) are passed over.
    """
    logs = [log for log in sorted(Path(folder).glob("spec/*/*/command.log")) if RUN.match(log.parent.name)]
    if len(logs) != 1:
        raise SystemExit(f"{folder}: expected one bench run at one temperature, found {len(logs)}")
    log = logs[0]
    bench = log.parent.parent.name
    match = RUN.match(log.parent.name)
    if bench not in TAKEN:
        raise SystemExit(f"{log}: not a dco or tdc run")
    figures = read_log(log)
    missing = [name for name in TAKEN[bench] if name not in figures]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return bench, match.group("corner"), float(match.group("temp")), figures


def main():
    parser = argparse.ArgumentParser(
        description="Collect the harness DCO's figures from signoff sim runs of the dco and tdc "
                    "benches at the slow and fast corners, each at its own temperature.")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim --out folders")
    args = parser.parse_args()

    corners = {}
    commands = []
    for folder in args.runs:
        bench, corner, temp, figures = read_run(folder)
        entry = corners.setdefault(corner, {"temp_c": temp})
        if entry["temp_c"] != temp:
            raise SystemExit(f"{folder}: {corner} at {temp} C, another run at {entry['temp_c']} C")
        for name in TAKEN[bench]:
            entry[RENAMED.get((bench, name), name)] = figures[name]
        commands.append(f"signoff sim -j 1 signoff/ostrel.toml {bench} --corner {corner} --at temp={temp:g}")

    wanted = {RENAMED.get((bench, name), name) for bench in TAKEN for name in TAKEN[bench]}
    for corner in CORNERS:
        missing = wanted - set(corners.get(corner, {}))
        if missing:
            raise SystemExit(f"{corner}: no {', '.join(sorted(missing))}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    document = {
        "generated": f"by tests/cases/make_corner_figures.py from the transistor benches at commit {commit}",
        "runs": commands,
        "corners": {corner: corners[corner] for corner in CORNERS},
    }
    OUTPUT.write_text(json.dumps(document, indent=2) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
