"""Input range of each gain step: the tone amplitude at 1% THD on transistors, outside CI."""
import math
import sys
from pathlib import Path

from clinicfront.printed import figures, simulate

RUNS = Path("build/input_range")
STEPS = {0: 42, 1: 48, 2: 54, 3: 60}
# tone amplitudes around the planned range of each step, as fractions of it
FRACTIONS = [0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 1.5, 1.75]
PLANNED_MVPP = {0: 13.6, 1: 6.8, 2: 3.4, 3: 1.7}
CONDITIONS = {"1.8 V, 27 C": [], "1.6 V, 70 C": ["--at", "vdd=1.6", "--at", "temp=70"]}
LIMIT_PCT = 1.0


def sweep(step, label, extra):
    amplitudes = [PLANNED_MVPP[step] / 2 * fraction * 1e-3 for fraction in FRACTIONS]
    folder = RUNS / f"step{step}_{label.replace(' ', '').replace(',', '_').replace('.', 'p')}"
    command = ["signoff", "sim", "signoff/channel.toml", "step_tone", "--corner", "tt",
               "--at", f"gain_step={step}", "--at", "vtone=" + ",".join(f"{a:.6g}" for a in amplitudes),
               *extra, "--out", str(folder)]
    folder.mkdir(parents=True, exist_ok=True)
    text = simulate(command, folder / "signoff.log")
    points = []
    for (_, where), printed in figures(text, ["step_tone"]).items():
        settings = dict(item.split("=", 1) for item in where.split()[1:])
        if "vtone" not in settings:
            continue
        points.append((float(settings["vtone"]), float(printed["thd_pct"]), float(printed["out_amplitude_v"])))
    points.sort()
    if len(points) != len(amplitudes):
        sys.exit(f"step {step} at {label}: {len(points)} of {len(amplitudes)} runs printed figures, see {folder / 'signoff.log'}")
    return points


def crossing(points):
    """Input and output amplitude where THD reaches the limit, by log interpolation between sweep points."""
    for (a0, d0, o0), (a1, d1, o1) in zip(points, points[1:]):
        if d0 < LIMIT_PCT <= d1:
            share = (math.log(LIMIT_PCT) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return a0 + share * (a1 - a0), o0 + share * (o1 - o0)
    return None


def main():
    lines = ["| Step | Condition | Input range at 1% THD, mVpp | Output swing there, Vpp differential | THD over the sweep, % |",
             "|---|---|---|---|---|"]
    for step, gain in STEPS.items():
        for label, extra in CONDITIONS.items():
            points = sweep(step, label, extra)
            found = crossing(points)
            spread = f"{points[0][1]:.3g} to {points[-1][1]:.3g}"
            if found is None:
                low, high = points[0][0] * 2e3, points[-1][0] * 2e3
                lines.append(f"| {gain} dB | {label} | not within {low:.3g} to {high:.3g} | | {spread} |")
            else:
                lines.append(f"| {gain} dB | {label} | {found[0] * 2e3:.3g} | {found[1] * 2:.3g} | {spread} |")
            print(lines[-1], flush=True)
    (RUNS / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
