"""Fit the channel model to the lna and pga benches at one corner, and compare it with the transistor channel."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from clinicfront.measure import MeasureError, band_edges, integrated_noise, read_wrdata
from clinicfront.model_fit import PARAMETERS, error_pct, fit, read_figures

ROOT = Path.cwd()
MODEL = ROOT / "build/model/channel.osdi"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|failed!$", re.M)

LNA_FIGURES = ["lna_gain_db", "lna_f_low_hz", "lna_f_high_khz", "lna_irn_uvrms"]
PGA_FIGURES = ["pga_gain_db", "pga_f_low_hz", "pga_f_high_khz", "pga_gate_offset_p_mv", "pga_gate_offset_n_mv", "pga_swing_v"]
RELEASE_FIGURES = ["core_shift_pct", "pga_offset_p_mv", "pga_offset_n_mv"]

MODEL_DECK = """channel model at {corner}
.control
pre_osdi {osdi}
.endc
.model fitted channel gain_db={gain_db} f_low={f_low} f_lna={f_lna} f_pga={f_pga} vos={vos}
+ en_white={en_white} f_corner={f_corner} swing={swing}

Vin d 0 dc 0 ac 1
Vcm cm 0 0.9
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
NCH inp inn outp outn fitted
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
op
let out_offset_mv = (v(outp) - v(outn))*1e3
echo "model_out_offset_mv = $&out_offset_mv"
ac dec 20 1e-5 1meg
let gain = db(v(outp) - v(outn))
wrdata model_ac.dat gain
noise v(outp,outn) vin dec 20 1 100k 1
setplot previous
wrdata model_noise.dat inoise_spectrum
.endc
.end
"""


def deck_body(path):
    """A bench deck less its title and .end, with its includes made absolute, for a run outside the project root."""
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line)
        if match and not os.path.isabs(match[3]):
            line = f'{match[1]}"{ROOT / match[3]}"'
        body.append(line)
    return "\n".join(body)


def run_deck(folder, text):
    """Run one deck in its own folder; any ngspice error, crash or failed measure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # The release and cal scripts name the LNA's cascodes from cells.spice in the run folder, with $ROOT.
    cells, netlist = folder / "cells.spice", os.environ.get("SIGNOFF_NETLIST")
    if netlist and not cells.exists():
        cells.symlink_to(netlist)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} in {folder}, see its run.log")
    if match := ERROR.search(log):
        line = log[match.start():].splitlines()[0]
        raise MeasureError(f"the deck in {folder} failed: {line.strip()}")
    if "Transient op started" in log:
        raise MeasureError(f"an operating point in {folder} fell back to a transient one, see its run.log")
    return log


def simulate(name, text):
    """Run one deck of the bench in its own folder under the run's."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    return folder, run_deck(folder, text)


def gain_step():
    """The PGA gain step of the run, 3 (60 dB) unless a row sets it."""
    text = os.environ.get("SIGNOFF_GAIN_STEP", "3")
    try:
        step = float(text)
    except ValueError as error:
        raise MeasureError(f"gain step {text}: {error}") from error
    if step not in (0, 1, 2, 3):
        raise MeasureError(f"gain step {text} is not 0, 1, 2 or 3")
    return int(step)


def without_open_loop(body):
    """The lna bench less its open-loop copy of the core, which only its own open-loop gain reads.
    The copy doubles the core's devices in every solve of the bench's vbn search."""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("* open loop copy")]
    if len(starts) != 1:
        raise MeasureError("the lna bench has no single open-loop block")
    end = next((index for index in range(starts[0], len(lines)) if not lines[index].strip()), len(lines))
    kept = [line for line in lines[:starts[0]] + lines[end:] if "outol" not in line and "lna_aol" not in line]
    if any(re.search(r"\b(xol|gnol|gpol|vddol)\b", line, re.I) for line in kept):
        raise MeasureError("the lna bench names its open-loop copy outside the block")
    return "\n".join(kept)


def bench_deck(name, step):
    """A bench of the project with the corner's header, the cells under test and the gain step."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = deck_body(ROOT / "benches" / (name + ".sp"))
    if name == "lna":
        body = without_open_loop(body)
    # The bench defaults come after the header, so the step is set again at the end.
    return (f'{name} bench for the model\n.include "{header}"\n.include "{netlist}"\n'
            f'{body}\n.param gain_step={step}\n.end\n')


def model_deck(parameters):
    if not MODEL.exists():
        raise MeasureError(f"{MODEL} is missing: run make model")
    return MODEL_DECK.format(corner=os.environ["SIGNOFF_CORNER"], osdi=MODEL, **{k: f"{v:.6g}" for k, v in parameters.items()})


def model_response(parameters, folder):
    """The fitted model's midband gain, band edges, input noise and output offset, from its own deck."""
    model_folder, model_log = simulate(folder, model_deck(parameters))
    offset = read_figures(model_log, ["model_out_offset_mv"])["model_out_offset_mv"]
    freq, gain = read_wrdata(model_folder / "model_ac.dat", 1)
    midband, low, high = band_edges(freq, gain[:, 0], 1e3)
    freq, density = read_wrdata(model_folder / "model_noise.dat", 1)
    return midband, low, high, integrated_noise(freq, density[:, 0], 10, 10e3), offset


def step_fit(lna, lna_noise, step, suffix):
    """The model fitted at one gain step from the LNA's figures and that step's pga bench, with the model's
    response and the transistor channel's ac bench at the step."""
    pga_folder, pga_log = simulate("pga" + suffix, bench_deck("pga", step))
    pga = read_figures(pga_log, PGA_FIGURES)
    pga_freq, pga_density = read_wrdata(pga_folder / "pga_noise.dat", 1)
    parameters = fit(lna, pga, lna_noise, (pga_freq, pga_density[:, 0]))
    model = model_response(parameters, "model" + suffix)
    ac_folder, ac_log = simulate("ac" + suffix, bench_deck("ac", step))
    freq, gain = read_wrdata(ac_folder / "ac.dat", 1)
    return parameters, model, band_edges(freq, gain[:, 0], 1e3), read_figures(ac_log, RELEASE_FIGURES)


def main():
    if gain_step() != 3:
        raise MeasureError("the model bench fits the 60 dB step and compares the lower steps in the same run")
    # The LNA does not change with the PGA's step, so one lna bench serves every step.
    lna_folder, lna_log = simulate("lna", bench_deck("lna", 3))
    lna = read_figures(lna_log, LNA_FIGURES)
    lna_freq, lna_density = read_wrdata(lna_folder / "lna_noise.dat", 1)
    lna_noise = (lna_freq, lna_density[:, 0])

    parameters, model, channel, release = step_fit(lna, lna_noise, 3, "")
    model_gain, model_low, model_high, model_noise, model_offset = model
    channel_gain, channel_low, channel_high = channel
    noise_folder, _ = simulate("noise", bench_deck("noise", 3))
    freq, density = read_wrdata(noise_folder / "noise.dat", 1)
    channel_noise = integrated_noise(freq, density[:, 0], 10, 10e3)

    figures = {
        "model_irn_uvrms": model_noise * 1e6,
        "channel_irn_uvrms": channel_noise * 1e6,
        "irn_error_pct": error_pct(model_noise, channel_noise),
        **{figure: parameters[name] * scale for name, (figure, scale, _) in PARAMETERS.items()},
        "model_gain_db": model_gain,
        "channel_gain_db": channel_gain,
        "signed_gain_error_db": model_gain - channel_gain,
        "gain_error_db": abs(model_gain - channel_gain),
        "model_f_low_hz": model_low,
        "channel_f_low_hz": channel_low,
        "f_low_error_pct": error_pct(model_low, channel_low),
        "model_f_high_khz": model_high / 1e3,
        "channel_f_high_khz": channel_high / 1e3,
        "f_high_error_pct": error_pct(model_high, channel_high),
        "model_out_offset_mv": model_offset,
        "channel_out_offset_mv": release["pga_offset_p_mv"] - release["pga_offset_n_mv"],
        "channel_core_shift_pct": release["core_shift_pct"],
    }

    # The lower steps compare midband gain only.
    errors = []
    for step in (0, 1, 2):
        nominal = 42 + 6 * step
        _, model, channel, _ = step_fit(lna, lna_noise, step, f"_{nominal}")
        figures[f"model_gain_{nominal}_db"] = model[0]
        figures[f"channel_gain_{nominal}_db"] = channel[0]
        figures[f"signed_gain_error_{nominal}_db"] = model[0] - channel[0]
        errors.append(abs(model[0] - channel[0]))
    figures["steps_gain_error_db"] = max(errors)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
