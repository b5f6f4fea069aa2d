"""Parameters of the channel model from the block benches, and the spectra of its records."""
import math
import re

import numpy as np

from clinicfront.measure import MeasureError, flicker_split

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# model parameter: the figure the model bench prints for it, its scale into that unit, and its label
PARAMETERS = {
    "gain_db": ("fit_gain_db", 1, "gain_db, dB"),
    "f_low": ("fit_f_low_hz", 1, "f_low, Hz"),
    "f_lna": ("fit_f_lna_khz", 1e-3, "f_lna, kHz"),
    "f_pga": ("fit_f_pga_khz", 1e-3, "f_pga, kHz"),
    "vos": ("fit_vos_uv", 1e6, "vos, uV"),
    "en_white": ("fit_en_white_nv", 1e9, "en_white, nV/rtHz"),
    "f_corner": ("fit_f_corner_hz", 1, "f_corner, Hz"),
    "swing": ("fit_swing_v", 1, "swing, V"),
}


def read_figures(text, names):
    """The `name = number` lines of an ngspice log. Each of `names` must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            try:
                value = float(match[2])
            except ValueError as error:
                raise MeasureError(f"{match[1]}: {error}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{match[1]} is {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return found


def high_pass_corner(f_first, f_second):
    """The -3 dB corner of two first-order high-passes in cascade."""
    if f_first <= 0 or f_second <= 0:
        raise MeasureError("corners must be positive")
    a, b = f_first ** 2, f_second ** 2
    return math.sqrt(((a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / 2)


def low_pass_corner(f_first, f_second):
    """The -3 dB corner of two first-order low-passes in cascade."""
    if f_first <= 0 or f_second <= 0:
        raise MeasureError("corners must be positive")
    a, b = f_first ** 2, f_second ** 2
    return math.sqrt(2 * a * b / ((a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)))


def input_noise(freq, lna_density, pga_density, lna_gain_db):
    """Channel input noise density: the LNA's, with the PGA's referred through the LNA gain."""
    lna_density = np.asarray(lna_density, dtype=float)
    pga_density = np.asarray(pga_density, dtype=float)
    if lna_density.shape != pga_density.shape or lna_density.size != np.asarray(freq).size:
        raise MeasureError("the LNA and PGA noise sweeps must share one frequency grid")
    gain = 10 ** (lna_gain_db / 20)
    return np.sqrt(lna_density ** 2 + (pga_density / gain) ** 2)


def white_and_corner(freq, density, f_start, f_stop):
    """White density (per root hertz) and 1/f corner (Hz) of a noise density over a band."""
    _, white_rms, corner = flicker_split(freq, density, f_start, f_stop)
    return white_rms / math.sqrt(f_stop - f_start), corner


def fit(lna, pga, lna_noise, pga_noise):
    """Model parameters from the lna and pga bench figures and their noise spectra (frequency, density)."""
    if not np.array_equal(lna_noise[0], pga_noise[0]):
        raise MeasureError("the LNA and PGA noise sweeps must share one frequency grid")
    gain_db = lna["lna_gain_db"] + pga["pga_gain_db"]
    density = input_noise(lna_noise[0], lna_noise[1], pga_noise[1], lna["lna_gain_db"])
    en_white, f_corner = white_and_corner(lna_noise[0], density, 10, 10e3)
    # With the gates released, the PGA's output difference equals its gate offsets' difference.
    out_offset = (pga["pga_gate_offset_p_mv"] - pga["pga_gate_offset_n_mv"]) * 1e-3
    return {
        "gain_db": gain_db,
        "f_low": high_pass_corner(lna["lna_f_low_hz"], pga["pga_f_low_hz"]),
        "f_lna": lna["lna_f_high_khz"] * 1e3,
        "f_pga": pga["pga_f_high_khz"] * 1e3,
        "vos": out_offset / 10 ** (gain_db / 20),
        "en_white": en_white,
        "f_corner": f_corner,
        "swing": pga["pga_swing_v"],
    }


def error_pct(model, reference):
    if reference == 0:
        raise MeasureError("the reference figure is zero")
    return (model / reference - 1) * 100


def welch(signal, step, segment):
    """One-sided noise density (per root hertz) of a uniformly sampled signal, Hann windows overlapping by half."""
    signal = np.asarray(signal, dtype=float)
    if segment < 8 or signal.size < segment:
        raise MeasureError("the record is shorter than one segment")
    window = np.hanning(segment)
    starts = range(0, signal.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = signal[start:start + segment]
        power += abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 * step / (np.sum(window ** 2) * len(starts))
    power[0] /= 2
    if segment % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(segment, step), np.sqrt(power)
