import math
from pathlib import Path

import numpy as np
import pytest

from clinicfront import model_bench, model_fit
from clinicfront import measure
from clinicfront.measure import MeasureError


def test_figures_read_from_log():
    log = "Circuit: pga\npga_gain_db = 25.85\n  fh                  =  3.0898e+04\nnoise done\n"
    assert model_fit.read_figures(log, ["pga_gain_db", "fh"]) == {"pga_gain_db": 25.85, "fh": 30898.0}


@pytest.mark.parametrize("log", ["pga_gain_db = 25.85\n", "pga_gain_db = 25.85\nfh = nan\n", "pga_gain_db = 25.85\nfh = 3k4\n",
                                 "pga_gain_db = 25.85\nfh = 1\nfh = 2\n", ""])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(MeasureError):
        model_fit.read_figures(log, ["pga_gain_db", "fh"])


def cascade_corner(response, guess):
    freq = np.logspace(math.log10(guess) - 3, math.log10(guess) + 3, 200001)
    gain = abs(response(1j * freq))
    return freq[np.argmin(abs(gain - 1 / math.sqrt(2)))]


def test_high_pass_corner_of_a_cascade():
    corner = model_fit.high_pass_corner(0.026, 0.0365)
    expected = cascade_corner(lambda s: (s / (s + 0.026)) * (s / (s + 0.0365)), 0.05)
    assert corner == pytest.approx(expected, rel=1e-3)
    assert model_fit.high_pass_corner(1.0, 1.0) == pytest.approx(1 / math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    assert model_fit.high_pass_corner(1.0, 1e-6) == pytest.approx(1.0, rel=1e-6)


def test_low_pass_corner_of_a_cascade():
    corner = model_fit.low_pass_corner(72e3, 31e3)
    expected = cascade_corner(lambda s: 1 / (1 + s / 72e3) / (1 + s / 31e3), 27e3)
    assert corner == pytest.approx(expected, rel=1e-3)
    assert model_fit.low_pass_corner(1.0, 1.0) == pytest.approx(math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    with pytest.raises(MeasureError):
        model_fit.low_pass_corner(0.0, 1.0)


def test_pga_noise_referred_through_lna_gain():
    freq = np.array([10.0, 100.0, 1000.0])
    density = model_fit.input_noise(freq, [10e-9] * 3, [100e-9] * 3, 20.0)
    assert density == pytest.approx([math.sqrt(2) * 10e-9] * 3)
    with pytest.raises(MeasureError):
        model_fit.input_noise(freq, [10e-9] * 3, [100e-9] * 2, 20.0)


def test_white_floor_and_corner():
    freq = np.logspace(1, 4, 61)
    density = 25e-9 * np.sqrt(1 + 1200 / freq)
    white, corner = model_fit.white_and_corner(freq, density, 10, 10e3)
    assert white == pytest.approx(25e-9, rel=1e-3)
    assert corner == pytest.approx(1200, rel=1e-3)


def block_figures(offset_p, offset_n):
    lna = {"lna_gain_db": 34.0, "lna_f_low_hz": 0.02, "lna_f_high_khz": 70.0, "lna_irn_uvrms": 3.0}
    pga = {"pga_gain_db": 26.0, "pga_f_low_hz": 0.03, "pga_f_high_khz": 30.0,
           "pga_gate_offset_p_mv": offset_p, "pga_gate_offset_n_mv": offset_n, "pga_swing_v": 1.0}
    freq = np.logspace(1, 4, 61)
    return lna, pga, (freq, 20e-9 * np.ones_like(freq)), (freq, 50e-9 * np.ones_like(freq))


def test_fit_of_the_blocks():
    parameters = model_fit.fit(*block_figures(0.6, -0.4))
    assert parameters["gain_db"] == pytest.approx(60.0)
    assert parameters["vos"] == pytest.approx(1e-6)
    assert parameters["f_lna"] == pytest.approx(70e3)
    assert parameters["f_pga"] == pytest.approx(30e3)
    assert parameters["f_low"] == pytest.approx(model_fit.high_pass_corner(0.02, 0.03))
    assert parameters["en_white"] == pytest.approx(math.hypot(20e-9, 50e-9 / 10 ** (34 / 20)), rel=1e-6)
    assert parameters["f_corner"] == pytest.approx(0, abs=1e-6)
    assert model_fit.fit(*block_figures(-0.4, 0.6))["vos"] == pytest.approx(-1e-6)


def test_fit_refuses_different_noise_grids():
    lna, pga, lna_noise, pga_noise = block_figures(0, 0)
    with pytest.raises(MeasureError):
        model_fit.fit(lna, pga, lna_noise, (pga_noise[0] * 2, pga_noise[1]))


def test_welch_density_of_white_noise():
    step, density = 1e-5, 30e-9
    signal = np.random.default_rng(7).normal(0, density / math.sqrt(2 * step), 2 ** 18)
    freq, estimate = model_fit.welch(signal, step, 4096)
    band = (freq > 100) & (freq < 40e3)
    assert np.mean(estimate[band] ** 2) == pytest.approx(density ** 2, rel=0.03)
    with pytest.raises(MeasureError):
        model_fit.welch(signal[:100], step, 4096)


def test_thd_of_a_known_tone():
    step = 1e-6
    time = np.arange(10000) * step
    signal = np.sin(2 * math.pi * 1e3 * time) + 0.01 * np.sin(2 * math.pi * 3e3 * time) + 0.005 * np.sin(2 * math.pi * 2e3 * time)
    assert measure.thd_pct(signal, step, 1e3) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-6)
    with pytest.raises(MeasureError):
        measure.thd_pct(signal[:9500], step, 1e3 * 1.01)


def test_bench_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("title line\n.include spice/lna.spice\nR1 a 0 1k\n.end\n")
    body = model_bench.deck_body(deck)
    assert "title line" not in body and ".end" not in body.split("\n")
    assert f'.include "{model_bench.ROOT / "spice/lna.spice"}"' in body


def test_noise_record_holds_the_fitted_density():
    from clinicfront import records

    parameters = {"en_white": 20e-9, "f_corner": 500.0}
    freq, density = model_fit.welch(records.input_record(parameters), records.NOISE_STEP, records.SEGMENT)
    for low, high in [(30, 80), (2e3, 8e3)]:
        band = (freq >= low) & (freq < high)
        expected = np.mean(20e-9 ** 2 * (1 + 500 / freq[band]))
        assert np.mean(density[band] ** 2) == pytest.approx(expected, rel=0.1)


def test_lna_deck_for_the_model_leaves_out_the_open_loop_copy():
    body = model_bench.deck_body(Path("benches/lna.sp"))
    kept = model_bench.without_open_loop(body)
    assert "XOL" in body and "lna_aol_db" in body
    assert "XOL" not in kept and "outol" not in kept and "lna_aol_db" not in kept
    assert "meas ac lna_gain_db" in kept and "benches/lna_load.inc" in kept and "noise v(outp,outn)" in kept
    with pytest.raises(MeasureError):
        model_bench.without_open_loop(kept)
