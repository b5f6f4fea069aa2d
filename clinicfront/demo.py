"""Run the function bench at typical and draw its supply, cal, code and output tone."""
import sys
from pathlib import Path

import numpy as np

from clinicfront.measure import read_wrdata
from clinicfront.printed import figures, simulate, verdicts

RUN = Path("build/signoff/channel.sim.function/spec/function/tt")
SIGNALS = ["supply", "cal", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "output"]


def code_word(bits, threshold):
    """Trim code from the eight bit waveforms, bit 0 first."""
    return sum((bits[:, index] > threshold).astype(int) << index for index in range(8))


def mid_cycle(time, values, release):
    """Values half a clock cycle after each edge around the fall of cal, clear of the bits' own skew."""
    grid = release + np.arange(-44.5e-6, 5e-6, 1e-6)
    return grid, values[np.clip(np.searchsorted(time, grid) - 1, 0, time.size - 1)]


def draw(time, data, release, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supply, cal, output = data[:, 0], data[:, 1], data[:, 10]
    half = supply[-1] / 2
    code = code_word(data[:, 2:10], half)

    fig, axes = plt.subplots(3, 1, figsize=(6.0, 6.4), dpi=100)
    axes[0].plot(time * 1e3, supply, label="vdd")
    axes[0].plot(time * 1e3, cal, label="cal")
    axes[0].set_xlabel("Time (ms)")
    axes[0].set_ylabel("Level (V)")
    axes[0].legend(fontsize=8, loc="center left")

    grid, codes = mid_cycle(time, code, release)
    axes[1].step((grid - release) * 1e6, codes, where="post")
    axes[1].set_xlabel("Time from the fall of cal (us)")
    axes[1].set_ylabel("Trim code")

    tone = time > time[-1] - 3e-3
    axes[2].plot((time[tone] - time[-1]) * 1e3, output[tone] * 1e3)
    axes[2].set_xlabel("Time before the end of the run (ms)")
    axes[2].set_ylabel("Differential output (mV)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return code[-1]


def main(argv):
    out = Path(argv[0]) if argv else Path("build/demo/function_tt.png")
    out.parent.mkdir(parents=True, exist_ok=True)
    text = simulate(["signoff", "sim", "signoff/channel.toml", "function", "--corner", "tt"], out.with_suffix(".log"))
    found = figures(text, {"function"}).get(("function", "tt"))
    if not found or "gain_db" not in found or "calfall" not in found:
        sys.exit(f"the function run printed no gain or no fall of cal; see {out.with_suffix('.log')}")
    time, data = read_wrdata(RUN / "demo.dat", len(SIGNALS))
    release = float(found["calfall"])
    code = draw(time, data, release, out)
    print(f"trim code {code}, cal falls at {release * 1e3:.4f} ms")
    for name in ("gain_db", "input_cm_mv", "lna_cm_drift_mv"):
        print(f"{name} = {found[name]}")
    for line in verdicts(text):
        print(line)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
