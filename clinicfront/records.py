"""Distortion and noise records of the channel model at each corner, written to doc/records.md."""
import datetime
import math
import sys
from pathlib import Path

import numpy as np

from clinicfront.measure import MeasureError, read_wrdata, thd_pct
from clinicfront.model_bench import run_deck
from clinicfront.model_fit import PARAMETERS, welch
from clinicfront.printed import figures, simulate as signoff_sim

ROOT = Path.cwd()
OSDI = ROOT / "build/model/channel.osdi"
RUNS = ROOT / "build/records"
CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDES_MVPP = [0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0]
NOISE_STEP = 1e-5
NOISE_SAMPLES = 2 ** 18
SEGMENT = 2 ** 14
BANDS = [(20, 100), (100, 1e3), (1e3, 10e3)]

HEAD = """channel model record
.control
pre_osdi {osdi}
.endc
.model fitted channel {parameters}
Vcm cm 0 0.9
NCH inp cm outp outn fitted
Clp outp 0 2p
Cln outn 0 2p
"""

TONE = """Vin inp cm dc 0 sin(0 {amplitude} 1k)
.control
set num_threads=1
tran 1u 12m 0 1u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata tone.dat vout
.endc
.end
"""

NOISE = """Ain %vd([inp cm]) record
.model record filesource (file="input.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.control
set num_threads=1
tran {step} {stop} 0 {step}
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata record.dat vout
.endc
.end
"""

DENSITY = """Vin inp cm dc 0 ac 1
.control
set num_threads=1
noise v(outp,outn) vin dec 20 1 100k 1
setplot previous
wrdata density.dat onoise_spectrum
.endc
.end
"""


def fitted(corner):
    """The model's parameters at one corner, from the model bench."""
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = signoff_sim(["signoff", "sim", "signoff/channel.toml", "model", "--corner", corner, "--out", str(folder / "signoff")],
                       folder / "signoff.log")
    printed = figures(text, ["model"]).get(("model", corner), {})
    missing = [figure for figure, _, _ in PARAMETERS.values() if figure not in printed]
    if missing:
        raise MeasureError(f"the model bench at {corner} printed no {', '.join(missing)}, see {folder / 'signoff.log'}")
    return {name: float(printed[figure]) / scale for name, (figure, scale, _) in PARAMETERS.items()}


def head(parameters):
    return HEAD.format(osdi=OSDI, parameters=" ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS))


def distortion(corner, parameters):
    rows = []
    for amplitude in AMPLITUDES_MVPP:
        folder = RUNS / corner / f"tone_{amplitude:g}"
        run_deck(folder, head(parameters) + TONE.format(amplitude=amplitude * 1e-3 / 2))
        time, data = read_wrdata(folder / "tone.dat", 1)
        keep = time >= 2e-3 - 1e-9
        signal = data[keep, 0][:10000]
        rows.append((amplitude, np.ptp(signal), thd_pct(signal, 1e-6, 1e3)))
    return rows


def input_record(parameters, seed=1):
    """A seeded input noise record with the fitted white floor and 1/f corner."""
    white = np.random.default_rng(seed).normal(0, parameters["en_white"] / math.sqrt(2 * NOISE_STEP), NOISE_SAMPLES)
    freq = np.fft.rfftfreq(NOISE_SAMPLES, NOISE_STEP)
    shape = np.zeros_like(freq)
    shape[1:] = np.sqrt(1 + parameters["f_corner"] / freq[1:])
    return np.fft.irfft(np.fft.rfft(white) * shape, NOISE_SAMPLES)


def noise(corner, parameters):
    folder = RUNS / corner / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    record = input_record(parameters)
    np.savetxt(folder / "input.txt", np.column_stack([np.arange(NOISE_SAMPLES) * NOISE_STEP, record]), fmt="%.9e")
    stop = (NOISE_SAMPLES - 1) * NOISE_STEP
    run_deck(folder, head(parameters) + NOISE.format(step=NOISE_STEP, stop=f"{stop:.6g}"))
    time, data = read_wrdata(folder / "record.dat", 1)
    freq, measured = welch(data[:, 0], NOISE_STEP, SEGMENT)
    run_deck(RUNS / corner / "density", head(parameters) + DENSITY)
    model_freq, density = read_wrdata(RUNS / corner / "density" / "density.dat", 1)
    expected = 10 ** np.interp(np.log10(freq[1:]), np.log10(model_freq), np.log10(density[:, 0]))
    freq, measured = freq[1:], measured[1:]
    ratios = []
    for low, high in BANDS:
        band = (freq >= low) & (freq < high)
        ratios.append(10 * math.log10(np.mean(measured[band] ** 2) / np.mean(expected[band] ** 2)))
    band = (freq >= 20) & (freq <= 10e3)
    rms = [math.sqrt(np.trapezoid(values[band] ** 2, freq[band])) for values in (measured, expected)]
    return freq, measured, expected, ratios, rms


def finish(plt, figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / path)
    plt.close(figure)


def plots(distortions, spectrum, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, rows in distortions.items():
        axes.loglog([row[0] for row in rows], [row[2] for row in rows], marker="o", label=corner)
    finish(plt, figure, axes, "Input, mVpp at 1 kHz", "THD, %", f"Model distortion, make records {stamp}", "doc/model_thd.png")

    freq, measured, expected = spectrum
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    keep = (freq >= 10) & (freq <= 20e3)
    axes.loglog(freq[keep], measured[keep] * 1e6, label="transient record, Welch", linewidth=0.8)
    axes.loglog(freq[keep], expected[keep] * 1e6, label=".noise", linewidth=1.5)
    finish(plt, figure, axes, "Frequency, Hz", "Output density, uV/rtHz", f"Model output noise at tt, make records {stamp}",
           "doc/model_noise.png")


def write(parameters, distortions, noises, stamp):
    lines = ["# Model records", "",
             f"`make records` wrote this page on {stamp}. It fits the channel model at each corner with the model bench "
             "(`signoff sim signoff/channel.toml model`), then runs the model alone in ngspice.", "",
             "## Fitted parameters", "",
             "| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, (_, scale, label) in PARAMETERS.items():
        lines.append(f"| {label} | " + " | ".join(f"{parameters[corner][name] * scale:.4g}" for corner in CORNERS) + " |")
    lines += ["", "## Distortion", "",
              "A 1 kHz tone drives the model's differential input, and the THD takes the second to fifth harmonics "
              "over the last 10 ms of a 12 ms transient. The soft limit is a tanh at the PGA's differential output swing, "
              "taken from the pga bench. A tanh bends well before its limit, so below about half the swing these figures "
              "overstate the distortion of the transistor PGA, which this page does not simulate.", "",
              "| Input, mVpp | " + " | ".join(f"{corner} output, Vpp | {corner} THD, %" for corner in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    for index, amplitude in enumerate(AMPLITUDES_MVPP):
        cells = [f"{distortions[corner][index][1]:.3g} | {distortions[corner][index][2]:.3g}" for corner in CORNERS]
        lines.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")
    lines += ["", "![THD against input amplitude](model_thd.png)", "",
              "## Noise record", "",
              f"OSDI noise is silent in a transient run, so a seeded record of {NOISE_SAMPLES} samples at {NOISE_STEP * 1e6:g} us "
              "with the fitted white floor and 1/f corner drives the model's input. The table gives the Welch density of the "
              f"output ({SEGMENT}-sample Hann segments) over the model's `.noise` output density, as a power ratio in each band, "
              "and the output noise from 20 Hz to 10 kHz by both.", "",
              "| Corner | " + " | ".join(f"{low:g} to {high:g} Hz, dB" for low, high in BANDS) + " | Record, uVrms | .noise, uVrms |",
              "|---|" + "---|" * (len(BANDS) + 2)]
    for corner in CORNERS:
        ratios, rms = noises[corner][3], noises[corner][4]
        lines.append(f"| {corner} | " + " | ".join(f"{ratio:+.2f}" for ratio in ratios) + f" | {rms[0] * 1e6:.1f} | {rms[1] * 1e6:.1f} |")
    lines += ["", "![Output noise density at tt, record against .noise](model_noise.png)", ""]
    (ROOT / "doc/records.md").write_text("\n".join(lines))


def main():
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing: run make model")
    stamp = datetime.date.today().isoformat()
    parameters, distortions, noises = {}, {}, {}
    for corner in CORNERS:
        parameters[corner] = fitted(corner)
        distortions[corner] = distortion(corner, parameters[corner])
        noises[corner] = noise(corner, parameters[corner])
        print(f"{corner}: THD {distortions[corner][-1][2]:.3g}% at 5 mVpp, noise record against .noise "
              + ", ".join(f"{ratio:+.2f} dB" for ratio in noises[corner][3]))
    plots(distortions, noises["tt"][:3], stamp)
    write(parameters, distortions, noises, stamp)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
