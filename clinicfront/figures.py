"""Datasheet plots from the run folders of `signoff run signoff/channel.toml`."""
import csv
import sys
import tomllib
from pathlib import Path

from clinicfront.measure import MeasureError, read_wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.6 V, 0 C", "ff_hot": "ff, 2.0 V, 70 C"}


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run signoff run signoff/channel.toml first")
    return path


def read_values(run):
    """The lines of the run's values.csv, and its path for messages."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle)), path


def row_values(run, row):
    """Value of a specification row at each corner, from the run's values.csv."""
    lines, path = read_values(run)
    values = {line["where"]: float(line["value"]) for line in lines if line["row"] == row and line["where"] in CORNERS}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise MeasureError(f"{path} has no {row} at {', '.join(missing)}")
    return values


def worst(values, low, high):
    """The value nearest its limit, or past it the farthest."""
    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)
    return min(values, key=margin)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def row_table(run, limits):
    """Markdown table of every row of the locked limits, worst at each corner, from the run's values.csv."""
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    lines, path = read_values(run)
    table = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | From |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        low, high = row.get("min"), row.get("max")
        cells, sources = [], set()
        for corner in CORNERS:
            found = [line for line in lines if line["row"] == row["name"] and line["where"].split()[0] == corner]
            if not found:
                cells.append("")
                continue
            value = worst([float(line["value"]) for line in found], low, high)
            cells.append(f"{value:.4g}")
            sources.update(line["netlist"] for line in found)
        if not any(cells):
            raise MeasureError(f"{path} has no value of row {row['name']}")
        source = ", ".join(sorted(sources))
        table.append(f"| {row['name']} | {limit_text(low, high)} | {row.get('unit', '')} | {' | '.join(cells)} | {source} |")
    return "\n".join(table)


# gain steps: the gain word, nominal gain, and the rows that hold each figure there
STEPS = {0: 42, 1: 48, 2: 54, 3: 60}
STEP_ROWS = {
    "gain": {0: "gain_42", 1: "gain_48", 2: "gain_54", 3: "gain"},
    "f_high": {0: "f_high_steps", 1: "f_high_steps", 2: "f_high_steps", 3: "f_high"},
    "f_low": {0: "f_low_steps", 1: "f_low_steps", 2: "f_low_steps", 3: "f_low"},
    "noise": {0: "noise_steps", 1: "noise_steps", 2: "noise_steps", 3: "noise"},
}
STEP_LIMITS = {"f_high": (10, None), "f_low": (None, 10), "noise": (None, 6)}


def step_of(where):
    """The gain step of a values.csv place, 3 when no gain_step is set."""
    for item in where.split()[1:]:
        name, _, value = item.partition("=")
        if name == "gain_step":
            return int(float(value))
    return 3


def step_table(run):
    """Markdown table of gain, band edges and noise at each gain step and corner, worst over temperatures."""
    lines, path = read_values(run)
    table = ["| Step | Gain, dB | Upper corner, kHz | Lower corner at 0 and 70 C, Hz | Noise, uVrms |",
             "|---|---|---|---|---|"]
    for step, nominal in STEPS.items():
        cells = []
        for figure, rows in STEP_ROWS.items():
            low, high = STEP_LIMITS.get(figure, (nominal - 1.5, nominal + 1.5))
            values = []
            for corner in CORNERS:
                found = [float(line["value"]) for line in lines if line["row"] == rows[step]
                         and line["where"].split()[0] == corner and step_of(line["where"]) == step]
                if not found:
                    raise MeasureError(f"{path} has no {rows[step]} at {corner}, gain step {step}")
                values.append(f"{worst(found, low, high):.4g}")
            cells.append(", ".join(values))
        table.append(f"| {nominal} dB | {' | '.join(cells)} |")
    return "\n".join(table)


def figure():
    # matplotlib only for the plots, so the table and its tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def corner_plot(run, bench, name, scale, ylabel, logarithmic):
    """One curve a corner, from the wrdata file that a bench writes in each run folder."""
    fig, axes = figure()
    for corner in CORNERS:
        freq, data = read_wrdata(run_file(run, bench, corner, name), 1)
        axes.plot(freq, data[:, 0] * scale, label=LABELS[corner])
    axes.set_xscale("log")
    if logarithmic:
        axes.set_yscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    return fig, axes


def gain_plot(run, out):
    fig, axes = corner_plot(run, "ac", "ac.dat", 1, "Differential gain (dB)", False)
    axes.set_xlim(0.01, 1e6)
    axes.set_ylim(0, 65)
    fig.tight_layout()
    fig.savefig(out)


def steps_plot(run, out):
    """The four gain steps at tt."""
    fig, axes = figure()
    for step, nominal in reversed(STEPS.items()):
        # signoff run names the folder from the row's integer, signoff sim from the number it parsed
        names = ["tt"] if step == 3 else [f"tt_gain_step_{step}", f"tt_gain_step_{step:.1f}"]
        found = [name for name in names if (Path(run) / "spec" / "ac" / name / "ac.dat").is_file()]
        freq, data = read_wrdata(run_file(run, "ac", found[0] if found else names[0], "ac.dat"), 1)
        axes.plot(freq, data[:, 0], label=f"{nominal} dB, gain[1:0] = {step:02b}")
    axes.set_xscale("log")
    axes.set_xlim(0.01, 1e6)
    axes.set_ylim(0, 65)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def noise_plot(run, out):
    fig, axes = corner_plot(run, "noise", "noise.dat", 1e9, "Input noise (nV/rtHz)", True)
    fig.tight_layout()
    fig.savefig(out)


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


def main(argv):
    if len(argv) == 2 and argv[0] == "steps":
        try:
            print(step_table(argv[1]))
        except MeasureError as error:
            raise SystemExit(f"figures: {error}")
        return
    if len(argv) == 3 and argv[0] == "table":
        try:
            print(row_table(argv[1], argv[2]))
        except MeasureError as error:
            raise SystemExit(f"figures: {error}")
        return
    if len(argv) != 2:
        raise SystemExit("usage: figures.py RUN_FOLDER OUTPUT_FOLDER | figures.py table RUN_FOLDER LIMITS_TOML | figures.py steps RUN_FOLDER")
    run, out = argv
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        gain_plot(run, Path(out) / "gain.png")
        steps_plot(run, Path(out) / "gain_steps.png")
        noise_plot(run, Path(out) / "noise.png")
        code_plot(run, Path(out) / "trim_code.png")
    except MeasureError as error:
        raise SystemExit(f"figures: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
