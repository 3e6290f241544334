"""Phase noise at 5 GHz by source, free-running and in the loop, from the model bench's
phase_noise.csv (columns f_hz, then one column a curve in dBc/Hz).

usage: plot_phase_noise.py CSV [PNG] [--run NAME]
"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "dco_free": ("ring, free-running", dict(color="0.55", linestyle="--")),
    "dco_thermal": ("ring thermal, in loop", {}),
    "dco_flicker": ("ring flicker, in loop", {}),
    "fine_quantisation": ("fine code sigma-delta", {}),
    "gain_dither": ("gain dither", {}),
    "tdc_quantisation": ("TDC quantisation", {}),
    "tdc_noise": ("TDC noise", {}),
    "total": ("in all, in loop", dict(color="black", linewidth=1.8)),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png", nargs="?", default="doc/plots/phase_noise_typical.png")
    parser.add_argument("--run", default="signoff model bench, typical")
    args = parser.parse_args()

    with open(args.csv) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(args.csv, delimiter=",", skiprows=1, ndmin=2)
    if names[0] != "f_hz" or data.shape[1] != len(names) or data.shape[0] < 10:
        raise SystemExit(f"{args.csv}: expected f_hz and one column a curve, ten rows or more")
    unknown = [name for name in names[1:] if name not in LABELS]
    if unknown:
        raise SystemExit(f"{args.csv}: unknown curves {', '.join(unknown)}")

    figure, axis = plt.subplots(figsize=(6.4, 4), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        label, style = LABELS[name]
        axis.semilogx(data[:, 0], data[:, column], label=label, linewidth=style.pop("linewidth", 1.0), **style)
    axis.set_xlim(data[0, 0], data[-1, 0])
    axis.set_ylim(-170, -60)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("offset from 5 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, estimated from ISF and .noise (model)\n{args.run}", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
