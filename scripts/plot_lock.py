"""Lock transient of the closed-loop transistor run and of the model from the same start, from
the lock bench's lock_errors.csv (the model's column is drawn where the file has it).

usage: plot_lock.py CSV [PNG] [--run NAME] [--step-ps STEP]
"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png", nargs="?", default="doc/plots/lock_typical.png")
    parser.add_argument("--run", default="signoff lock bench, typical")
    parser.add_argument("--step-ps", type=float, required=True)
    args = parser.parse_args()

    data = np.loadtxt(args.csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] not in (2, 3, 4) or data.shape[0] < 3:
        raise SystemExit(f"{args.csv}: expected two to four columns and at least three rows")
    edges = np.arange(data.shape[0])
    error = data[:, 1] * 1e12

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(edges, error, "o-", markersize=3, label="transistors (schematic)")
    if data.shape[1] >= 3:
        axis.plot(edges, data[:, 2] * 1e12, "s--", markersize=2.5, linewidth=0.9, label="model, same start")
        axis.legend(fontsize=8)
    for sign in (-1, 1):
        axis.axhline(sign * 2 * args.step_ps, color="grey", linestyle="--", linewidth=0.8)
    axis.axvspan(edges[-1] - 24.5, edges[-1] + 0.5, color="0.92")
    axis.set_xlabel("reference cycle of the closed-loop run")
    axis.set_ylabel("phase error from setpoint (ps)")
    axis.set_title(f"Lock transient, FCW 20\n{args.run}", fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
