import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPEC_LOW, SPEC_HIGH = 3.9, 5.1
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]


def read_run(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    run = next((row for row in rows if row["kind"] == "run"), None)
    if run is None:
        sys.exit(f"{path} names no corner")
    temp = float(run["temp_c"])
    bands = {}
    for row in rows:
        if row["kind"] in ("band_top", "band_bottom") and float(row["temp_c"]) == temp:
            bands.setdefault(int(row["coarse"]), {})[row["kind"]] = float(row["freq_ghz"])
    if not bands or any(len(ends) != 2 for ends in bands.values()):
        sys.exit(f"{path} lacks a band end")
    sweeps = [row for row in rows if row["kind"].startswith("sweep_")]
    return dict(corner=run["coarse"], temp=temp, bands=bands, sweeps=sweeps)


def main():
    parser = argparse.ArgumentParser(description="Plot the tuning data of one or more dco bench runs.")
    parser.add_argument("csv", type=Path, nargs="+", help="dco_tuning.csv files, one a run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/dco_tuning_typical.png"))
    parser.add_argument("--run", help="run name for the title (default: the folders of the files)")
    args = parser.parse_args()

    runs = [read_run(path) for path in args.csv]
    corners = sorted({run["corner"] for run in runs})
    name = args.run or ", ".join(path.resolve().parent.name for path in args.csv)

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), dpi=80)
    width = 0.8 / len(runs)
    for index, run in enumerate(runs):
        colour = COLOURS[index % len(COLOURS)]
        codes = sorted(run["bands"])
        offset = (index - (len(runs) - 1) / 2) * width
        left.vlines([c + offset for c in codes], [run["bands"][c]["band_bottom"] for c in codes],
                    [run["bands"][c]["band_top"] for c in codes], color=colour, linewidth=2,
                    label=f"{run['temp']:g} C")
        for kind, marker in (("sweep_5g", "o"), ("sweep_4g", "s")):
            sweep = [row for row in run["sweeps"] if row["kind"] == kind]
            if not sweep:
                continue
            medium_rows = sorted((row for row in sweep if row["fine"] == "16"), key=lambda row: int(row["medium"]))
            right.plot([int(row["medium"]) for row in medium_rows], [float(row["freq_ghz"]) for row in medium_rows],
                       marker=marker, color=colour, linestyle="-",
                       label=f"{run['temp']:g} C, band {sweep[0]['coarse']}, fine 16")
            others = [row for row in sweep if row["fine"] != "16"]
            if others:
                middle = int(others[0]["medium"])
                fine_rows = sorted((row for row in sweep if int(row["medium"]) == middle),
                                   key=lambda row: int(row["fine"]))
                right.plot([middle - 0.5 + int(row["fine"]) / 32 for row in fine_rows],
                           [float(row["freq_ghz"]) for row in fine_rows], marker=".", color="black",
                           linestyle="none")
    for level in (SPEC_LOW, SPEC_HIGH):
        left.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("coarse code (bar: medium and fine all set to none)")
    left.set_ylabel("frequency (GHz)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.set_xlabel("medium code (dots: fine 0 to 32 across one code)")
    right.set_ylabel("frequency (GHz)")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    figure.suptitle(f"DCO tuning from the schematic (transistors), {' and '.join(corners)} corner, run {name}",
                    fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
