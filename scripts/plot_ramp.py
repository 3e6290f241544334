"""Phase error of the model's temperature ramp, from the model bench's ramp.csv.

usage: plot_ramp.py CSV [PNG] [--run NAME]
"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_PS = 20


def read(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 5 or not lines[0].startswith("# model ramp") or lines[1] != "time_us,temp_c,error_ps":
        raise SystemExit(f"{path}: not a ramp.csv from the model bench")
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected three finite columns")
    return lines[0][2:], data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png", nargs="?")
    parser.add_argument("--run", default="signoff model bench")
    args = parser.parse_args()

    title, data = read(args.csv)
    corner = title.split(",")[1].strip()
    png = Path(args.png or f"doc/plots/ramp_{corner}.png")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data[:, 0], data[:, 2], linewidth=0.6)
    for sign in (-1, 1):
        axis.axhline(sign * LIMIT_PS, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from the start of the ramp (us)")
    axis.set_ylabel("phase error from setpoint (ps)")
    other = axis.twinx()
    other.plot(data[:, 0], data[:, 1], color="tab:red", linewidth=0.8)
    other.set_ylabel("temperature (C)", color="tab:red")
    axis.set_title(f"0 to 100 C ramp and back, edge-by-edge model\n{title[len('model ramp, '):]}, {args.run}",
                   fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    main()
