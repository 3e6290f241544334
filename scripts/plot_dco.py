import argparse
import csv
import io
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from ostrel.dco_fit import COARSE_BITS, step_per_code  # noqa: E402
from ostrel.measure import MeasurementError  # noqa: E402

SPEC_LOW, SPEC_HIGH = 3.9, 5.1
MIDDLE_FINE = 16
COLOURS = {0.0: "tab:blue", 100.0: "tab:red"}
OTHER_COLOURS = ["tab:green", "tab:purple", "tab:orange"]
MARKERS = {"sweep_5g": "o", "sweep_4g": "s"}
COLUMNS = ("kind", "coarse", "medium", "fine", "temp_c", "freq_ghz")


def wire_load(folder):
    """cwire in farads from the header.spice that signoff wrote beside a run's files."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise MeasurementError(f"{header} is missing, so the run's wire load is unknown")
    values = re.findall(r"(?im)^\s*\.param\s+cwire\s*=\s*(\S+)\s*$", header.read_text())
    if len(values) != 1:
        raise MeasurementError(f"{header} sets cwire {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{header} sets cwire to {values[0]!r}, not a number") from None
    if not value > 0:
        raise MeasurementError(f"{header} sets cwire to {value}, not a positive load")
    return value


def sweep_lines(rows, path):
    """Each sweep's medium line (fine at mid-scale) and fine line (at the sweep's own medium code)."""
    sweeps = {}
    for row in rows:
        if row["kind"].startswith("sweep_"):
            sweeps.setdefault(row["kind"], []).append(row)
    lines = {}
    for kind, sweep in sweeps.items():
        if len({row["coarse"] for row in sweep}) != 1:
            raise MeasurementError(f"{path}: {kind} spans more than one coarse code")
        off_middle = {row["medium"] for row in sweep if row["fine"] != MIDDLE_FINE}
        if len(off_middle) != 1:
            raise MeasurementError(f"{path}: {kind} has no fine sweep at one medium code")
        medium = off_middle.pop()
        medium_points = sorted((row["medium"], row["freq_ghz"]) for row in sweep if row["fine"] == MIDDLE_FINE)
        fine_points = sorted((row["fine"], row["freq_ghz"]) for row in sweep if row["medium"] == medium)
        if len(medium_points) < 2 or len(fine_points) < 2:
            raise MeasurementError(f"{path}: {kind} needs two codes on each line")
        fine_step = step_per_code(*zip(*fine_points)) * 1e3
        medium_step = step_per_code(*zip(*medium_points)) * 1e3
        lines[kind] = dict(coarse=sweep[0]["coarse"], medium=medium, medium_points=medium_points,
                           fine_points=fine_points, fine_step_mhz=fine_step, medium_step_mhz=medium_step)
    if not lines:
        raise MeasurementError(f"{path} holds no sweep")
    return lines


def read_run(path):
    """One dco bench run: corner, temperature, wire load, band ends and sweeps from its dco_tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise MeasurementError(f"{path} does not have the columns {', '.join(COLUMNS)}")
        raw = list(reader)
    runs = [row for row in raw if row["kind"] == "run"]
    if len(runs) != 1:
        raise MeasurementError(f"{path} names {len(runs)} runs, not one")
    corner = runs[0]["coarse"]

    rows = []
    try:
        temp = float(runs[0]["temp_c"])
        for row in raw:
            if row["kind"] == "run":
                continue
            rows.append(dict(kind=row["kind"], coarse=int(row["coarse"]), medium=int(row["medium"]),
                             fine=int(row["fine"]), temp=float(row["temp_c"]), freq_ghz=float(row["freq_ghz"])))
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{path}: unreadable row ({exc})") from None
    if any(not 0 < row["freq_ghz"] < 100 for row in rows):
        raise MeasurementError(f"{path} holds a frequency outside 0 to 100 GHz")

    bands = {}
    for row in rows:
        if row["kind"] in ("band_top", "band_bottom") and row["temp"] == temp:
            bands.setdefault(row["coarse"], {})[row["kind"]] = row["freq_ghz"]
    if sorted(bands) != list(range(2**COARSE_BITS)) or any(len(ends) != 2 for ends in bands.values()):
        raise MeasurementError(f"{path} lacks a band end")

    sweeps = sweep_lines([row for row in rows if row["temp"] == temp], path)
    return dict(corner=corner, temp=temp, cwire=wire_load(path.parent), bands=bands, sweeps=sweeps,
                folder=path.resolve().parent.name)


def run_names(entries):
    """Map of cwire in farads to a run's name, from entries such as '1.5e-16=sign-off run on commit 6b564ed'."""
    names = {}
    for entry in entries or []:
        load, separator, name = entry.partition("=")
        try:
            value = float(load)
        except ValueError:
            value = None
        if not separator or value is None or not name.strip():
            raise MeasurementError(f"--run {entry!r} is not CWIRE=NAME")
        names[value] = name.strip()
    return names


def name_of(load, names, runs):
    """The run name given for a wire load, or the folders of its files when none was given."""
    if not names:
        return ", ".join(run["folder"] for run in runs if run["cwire"] == load)
    matches = [name for value, name in names.items() if abs(value - load) <= 1e-3 * load]
    if len(matches) != 1:
        raise MeasurementError(f"--run names {len(matches)} runs for cwire {load:g}, not one")
    return matches[0]


def colour_of(temp, index):
    return COLOURS.get(temp, OTHER_COLOURS[index % len(OTHER_COLOURS)])


def draw_bands(axis, runs):
    width = 0.8 / len(runs)
    for index, run in enumerate(runs):
        codes = sorted(run["bands"])
        offset = (index - (len(runs) - 1) / 2) * width
        axis.vlines([code + offset for code in codes], [run["bands"][code]["band_bottom"] for code in codes],
                    [run["bands"][code]["band_top"] for code in codes], color=colour_of(run["temp"], index),
                    linewidth=2, label=f"{run['temp']:g} C")
    for level in (SPEC_LOW, SPEC_HIGH):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("coarse code (medium and fine from none to all)")


def draw_medium(axis, runs):
    for index, run in enumerate(runs):
        for kind, line in sorted(run["sweeps"].items()):
            codes, frequencies = zip(*line["medium_points"])
            axis.plot(codes, frequencies, marker=MARKERS.get(kind, "^"), color=colour_of(run["temp"], index),
                      label=f"{run['temp']:g} C, band {line['coarse']}, {line['medium_step_mhz']:.1f} MHz a code")
    axis.set_xlabel(f"medium code (fine at {MIDDLE_FINE})")


def draw_fine(axis, runs):
    for index, run in enumerate(runs):
        for kind, line in sorted(run["sweeps"].items()):
            codes, frequencies = zip(*line["fine_points"])
            change = [(frequency - frequencies[0]) * 1e3 for frequency in frequencies]
            axis.plot(codes, change, marker=MARKERS.get(kind, "^"), color=colour_of(run["temp"], index),
                      label=f"{run['temp']:g} C, {line['coarse']}/{line['medium']}, "
                            f"{line['fine_step_mhz']:.2f} MHz a code")
    axis.set_xlabel("fine code (coarse/medium held)")


def plot(runs, names, out):
    loads = sorted({run["cwire"] for run in runs})
    corners = sorted({run["corner"] for run in runs})
    sources = "; ".join(f"cwire {load * 1e15:.2f} fF from {name_of(load, names, runs)}" for load in loads)
    figure, axes = plt.subplots(len(loads), 3, figsize=(13, 3.6 * len(loads) + 0.6), dpi=80, squeeze=False)

    for row, load in enumerate(loads):
        chosen = sorted((run for run in runs if run["cwire"] == load), key=lambda run: run["temp"])
        bands, medium, fine = axes[row]
        draw_bands(bands, chosen)
        draw_medium(medium, chosen)
        draw_fine(fine, chosen)
        bands.set_ylabel(f"cwire {load * 1e15:.2f} fF\nfrequency (GHz)")
        medium.set_ylabel("frequency (GHz)")
        fine.set_ylabel("change from fine 0 (MHz)")
        for axis in axes[row]:
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7)

    for column in range(3):
        low = min(axes[row][column].get_ylim()[0] for row in range(len(loads)))
        high = max(axes[row][column].get_ylim()[1] for row in range(len(loads)))
        for row in range(len(loads)):
            axes[row][column].set_ylim(low, high)

    figure.suptitle(f"DCO tuning at the {' and '.join(corners)} corner, schematic figures (transistors, "
                    f"no layout).\n{sources}", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # a 64-colour palette keeps the committed plot near a quarter of its size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Plot the tuning data of dco bench runs, a row for each wire load.")
    parser.add_argument("csv", type=Path, nargs="+", help="dco_tuning.csv files, one a run, header.spice beside each")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/dco_tuning_typical.png"))
    parser.add_argument("--run", action="append", metavar="CWIRE=NAME",
                        help="name of the runs at one wire load for the title, repeated for each load")
    args = parser.parse_args()

    try:
        runs = [read_run(path) for path in args.csv]
        plot(runs, run_names(args.run), args.out)
    except MeasurementError as exc:
        sys.exit(f"plot_dco: {exc}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
