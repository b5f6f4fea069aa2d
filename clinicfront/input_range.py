"""Input range of each gain step over the band: the tone amplitude at 1% THD on transistors, outside CI."""
import math
import sys
from pathlib import Path

from clinicfront.printed import figures, simulate

RUNS = Path("build/input_range")
STEPS = {42: 10.2, 48: 4.41, 54: 1.97, 60: 0.92}
FREQUENCIES = [10, 30, 100, 1000, 10000]
# tone amplitudes as fractions of each step's stated range
FRACTIONS = [0.15, 0.25, 0.35, 0.5, 0.65, 0.8, 1.0, 1.25]
# Each condition is set outright, so that no row of the bench adds its own temperature.
CONDITIONS = {"1.8 V, 27 C": ["--at", "vdd=1.8", "--at", "temp=27"], "1.6 V, 70 C": ["--at", "vdd=1.6", "--at", "temp=70"]}
LIMIT_PCT = 1.0
CORES = 6


def sweep(frequency, label, extra):
    """THD against input amplitude at each step, {gain: [(input_mvpp, thd_pct, output_vpp)]}."""
    folder = RUNS / f"f{frequency}_{label.replace(' ', '').replace(',', '_').replace('.', 'p')}"
    command = ["signoff", "sim", "signoff/channel.toml", "lf_thd", "--corner", "tt", "-j", str(CORES),
               "--at", f"ftone={frequency}", "--at", "fraction=" + ",".join(f"{fraction:g}" for fraction in FRACTIONS),
               *extra, "--out", str(folder)]
    folder.mkdir(parents=True, exist_ok=True)
    text = simulate(command, folder / "signoff.log")
    points = {gain: [] for gain in STEPS}
    for (_, where), printed in figures(text, ["lf_thd"]).items():
        if "fraction=" not in where:
            continue
        for gain in STEPS:
            try:
                points[gain].append((float(printed[f"step{gain}_in_amplitude_mv"]) * 2,
                                     float(printed[f"step{gain}_thd_pct"]),
                                     float(printed[f"step{gain}_out_amplitude_v"]) * 2))
            except KeyError:
                sys.exit(f"{frequency} Hz at {label}: a run printed no figures for {gain} dB, see {folder / 'signoff.log'}")
    for gain in STEPS:
        points[gain].sort()
        if len(points[gain]) != len(FRACTIONS):
            sys.exit(f"{frequency} Hz at {label}: {len(points[gain])} of {len(FRACTIONS)} runs printed figures, see {folder / 'signoff.log'}")
    return points


def crossing(points):
    """Input and output where THD reaches the limit, by log interpolation between sweep points."""
    for (a0, d0, o0), (a1, d1, o1) in zip(points, points[1:]):
        if d0 < LIMIT_PCT <= d1:
            share = (math.log(LIMIT_PCT) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return a0 + share * (a1 - a0), o0 + share * (o1 - o0)
    if points[0][1] >= LIMIT_PCT:
        return None
    return math.inf, math.inf


def describe(found, points):
    if found is None:
        return f"under {points[0][0]:.3g}"
    if math.isinf(found[0]):
        return f"over {points[-1][0]:.3g}"
    return f"{found[0]:.3g}"


def main():
    heads = " | ".join(f"{frequency} Hz" for frequency in FREQUENCIES)
    lines = [f"| Step | Condition | {heads} | Worst over the band, mVpp | Output there, Vpp differential |",
             "|---|---|" + "---|" * (len(FREQUENCIES) + 2)]
    results = {}
    for label, extra in CONDITIONS.items():
        for frequency in FREQUENCIES:
            points = sweep(frequency, label, extra)
            for gain in STEPS:
                results[(gain, label, frequency)] = (crossing(points[gain]), points[gain])
    for gain in STEPS:
        for label in CONDITIONS:
            cells, worst = [], None
            for frequency in FREQUENCIES:
                found, points = results[(gain, label, frequency)]
                cells.append(describe(found, points))
                bound = found if found is not None else (points[0][0], None)
                if worst is None or bound[0] < worst[0]:
                    worst = (bound[0], bound[1], found is None)
            worst_text = f"under {worst[0]:.3g}" if worst[2] else f"{worst[0]:.3g}"
            output_text = "" if worst[1] is None or math.isinf(worst[1]) else f"{worst[1]:.3g}"
            lines.append(f"| {gain} dB | {label} | " + " | ".join(cells) + f" | {worst_text} | {output_text} |")
            print(lines[-1], flush=True)
    (RUNS / "table.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
