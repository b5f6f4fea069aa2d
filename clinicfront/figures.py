"""Datasheet plots from the run folders of `signoff run signoff/channel.toml`."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clinicfront.measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.6 V, 0 C", "ff_hot": "ff, 2.0 V, 70 C"}


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run signoff run signoff/channel.toml first")
    return path


def row_values(run, row):
    """Value of a specification row at each corner, from the run's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row and line["where"] in CORNERS:
                values[line["where"]] = float(line["value"])
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise MeasureError(f"{path} has no {row} at {', '.join(missing)}")
    return values


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def gain_plot(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        freq, data = read_wrdata(run_file(run, "ac", corner, "ac.dat"), 1)
        axes.semilogx(freq, data[:, 0], label=LABELS[corner])
    axes.set_xlim(0.1, 1e6)
    axes.set_ylim(0, 65)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def noise_plot(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        freq, data = read_wrdata(run_file(run, "noise", corner, "noise.dat"), 1)
        axes.loglog(freq, data[:, 0] * 1e9, label=LABELS[corner])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def code_plot(run, out):
    codes = row_values(run, "trim_code")
    fig, axes = figure()
    bars = axes.bar([LABELS[corner] for corner in CORNERS], [codes[corner] for corner in CORNERS], color="0.5")
    axes.bar_label(bars, fmt="%d", fontsize=8)
    axes.axhspan(16, 239, color="green", alpha=0.08, label="allowed, 16 to 239")
    axes.set_ylim(0, 255)
    axes.set_ylabel("Trim code found by the logic")
    axes.tick_params(axis="x", labelsize=8)
    axes.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: figures.py RUN_FOLDER OUTPUT_FOLDER")
    run, out = argv
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        gain_plot(run, Path(out) / "gain.png")
        noise_plot(run, Path(out) / "noise.png")
        code_plot(run, Path(out) / "trim_code.png")
    except MeasureError as error:
        raise SystemExit(f"figures: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
