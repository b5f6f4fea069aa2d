import math
from pathlib import Path

import numpy as np
import pytest

from clinicfront import measure


def bandpass_db(freq, f_low, f_high, gain):
    s = 1j * freq
    response = gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)
    return 20 * np.log10(abs(response))


def test_first_order_band_edges():
    freq = np.logspace(-2, 6, 801)
    midband, f_low, f_high = measure.band_edges(freq, bandpass_db(freq, 0.7, 25e3, 1000), 1e3)
    assert midband == pytest.approx(60.0, abs=0.01)
    assert f_low == pytest.approx(0.7, rel=0.01)
    assert f_high == pytest.approx(25e3, rel=0.01)


def test_second_order_upper_edge():
    freq = np.logspace(0, 7, 701)
    s = 1j * freq / 40e3
    response = 100 / (1 + math.sqrt(2) * s + s * s) * (1j * freq / 2) / (1 + 1j * freq / 2)
    _, f_low, f_high = measure.band_edges(freq, 20 * np.log10(abs(response)), 1e3)
    assert f_high == pytest.approx(40e3, rel=0.01)
    assert f_low == pytest.approx(2.0, rel=0.02)


def test_no_crossing_raises():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(measure.MeasureError):
        measure.band_edges(freq, np.full(freq.size, 20.0), 100)


def test_integrated_noise_known_integral():
    freq = np.logspace(0, 5, 501)
    white = 10e-9
    flicker = 50e-9 ** 2
    density = np.sqrt(white ** 2 + flicker / freq)
    expected = math.sqrt(white ** 2 * (10e3 - 10) + flicker * math.log(10e3 / 10))
    assert measure.integrated_noise(freq, density, 10, 10e3) == pytest.approx(expected, rel=0.01)


def test_flicker_split_known_parts():
    freq = np.logspace(0, 5, 501)
    white = 10e-9
    flicker = 50e-9 ** 2
    density = np.sqrt(white ** 2 + flicker / freq)
    flicker_rms, white_rms, corner = measure.flicker_split(freq, density, 10, 10e3)
    assert flicker_rms == pytest.approx(math.sqrt(flicker * math.log(1e3)), rel=1e-6)
    assert white_rms == pytest.approx(white * math.sqrt(10e3 - 10), rel=1e-6)
    assert corner == pytest.approx(flicker / white ** 2, rel=1e-6)


def test_flicker_split_rising_density_raises():
    freq = np.logspace(0, 5, 501)
    with pytest.raises(measure.MeasureError):
        measure.flicker_split(freq, 1e-9 * np.sqrt(freq), 10, 10e3)


def test_noise_band_not_covered_raises():
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(np.logspace(2, 5, 31), np.ones(31), 10, 10e3)


def test_cmrr_known_answer():
    assert measure.cmrr_db(1000, 1000 / 10 ** (58 / 20)) == pytest.approx(58.0, abs=1e-9)
    assert measure.cmrr_db(1000, 3.0 + 4.0j) == pytest.approx(20 * math.log10(200), abs=1e-9)


def test_worst_both_orders():
    assert measure.worst([55.0, 52.0]) == 52.0
    assert measure.worst([52.0, 55.0]) == 52.0
    assert measure.worst([3.1, 4.2], lowest=False) == 4.2
    assert measure.worst([4.2, 3.1], lowest=False) == 4.2


def test_sine_fit_amplitude_and_phase():
    time = np.linspace(0, 3e-3, 3000, endpoint=False)
    signal = 0.05 * np.cos(2 * math.pi * 1e3 * time - math.radians(30)) + 0.9
    amplitude, phase, offset = measure.fit_sine(time, signal, 1e3)
    assert amplitude == pytest.approx(0.05, rel=1e-6)
    assert phase == pytest.approx(-30.0, abs=1e-4)
    assert offset == pytest.approx(0.9, abs=1e-9)


def test_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", 1)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(empty, 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2\n3 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 1)


def two_pole_margin(gain, pole1, pole2):
    freq = np.logspace(0, 8, 20001)
    magnitude = gain / np.sqrt((1 + (freq / pole1) ** 2) * (1 + (freq / pole2) ** 2))
    unity = freq[np.argmin(abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


def test_phase_margin_two_poles():
    freq = np.logspace(0, 8, 801)
    s = 1j * freq
    loop_gain = 1e4 / ((1 + s / 100) * (1 + s / 2e6))
    margin, unity = measure.phase_margin(freq, loop_gain)
    expected, expected_unity = two_pole_margin(1e4, 100, 2e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 20 < margin < 70


def test_phase_margin_with_ac_coupling_and_sign():
    freq = np.logspace(-2, 8, 1001)
    s = 1j * freq
    coupled = 300 * (s / 0.5) / (1 + s / 0.5) / ((1 + s / 1e3) * (1 + s / 5e5))
    margin, _ = measure.phase_margin(freq, coupled)
    assert margin == pytest.approx(two_pole_margin(300, 1e3, 5e5)[0], abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * coupled / 300)


def test_phase_margin_unstable_loop_reads_negative():
    freq = np.logspace(0, 8, 801)
    s = 1j * freq
    loop_gain = 1e6 / ((1 + s / 10) * (1 + s / 1e3) * (1 + s / 1e4))
    margin, _ = measure.phase_margin(freq, loop_gain)
    assert margin < 0


def test_main_prints_cmrr_and_noise_columns(tmp_path, capsys):
    cmrr_file = tmp_path / "cmrr.dat"
    cmrr_file.write_text("1000 1000 1000 0.316227766\n")
    measure.main(["cmrr", str(cmrr_file)])
    assert "cmrr_db = 70.000" in capsys.readouterr().out
    noise_file = tmp_path / "noise.dat"
    freq = np.logspace(0, 5, 101)
    noise_file.write_text("".join(f"{f} 1e-8 {f} 2e-8\n" for f in freq))
    measure.main(["noise", str(noise_file), "irn", "part"])
    output = capsys.readouterr().out
    assert f"irn_uvrms = {1e-8 * math.sqrt(9990) * 1e6:.4f}" in output
    assert f"part_uvrms = {2e-8 * math.sqrt(9990) * 1e6:.4f}" in output


def test_main_refuses_a_short_file(tmp_path):
    cmrr_file = tmp_path / "cmrr.dat"
    cmrr_file.write_text("1000 316.2\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["cmrr", str(cmrr_file)])


def test_settle_time_after_overshoot_and_from_below():
    time = np.linspace(0, 50e-6, 5001)
    overshoot = 0.5 * (1 - np.exp(-time / 2e-6) * np.cos(2 * math.pi * time / 8e-6))
    rising = 0.7 * (1 - np.exp(-time / 3e-6))
    expected_rising = -3e-6 * math.log(0.01)
    assert measure.settle_time(time, rising, 0.01) == pytest.approx(expected_rising, abs=0.05e-6)
    settled = measure.settle_time(time, overshoot, 0.01)
    assert 5e-6 < settled < 10e-6
    assert measure.settle_time(time, overshoot, 0.01) > measure.settle_time(time, overshoot, 0.1)


def test_settle_time_refuses_an_unsettled_signal():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(2 * math.pi * time / 3e-6) + 1, 0.01)


def test_main_sine_gain_and_settle(tmp_path, capsys):
    time = np.linspace(0, 4e-3, 4001)
    output = 50e-3 * np.sin(2 * math.pi * 1e3 * time + 0.3) + 0.01
    sine_file = tmp_path / "tone.dat"
    sine_file.write_text("".join(f"{t} {v}\n" for t, v in zip(time, output)))
    measure.main(["sine", str(sine_file), "1000", "50e-6", "1e-3"])
    assert "gain_db = 60.0000" in capsys.readouterr().out
    ramp = tmp_path / "ramp.dat"
    slow = 1 - np.exp(-time / 1e-4)
    fast = 1 - np.exp(-time / 1e-5)
    ramp.write_text("".join(f"{t} {a} {t} {b}\n" for t, a, b in zip(time, fast, slow)))
    measure.main(["settle", str(ramp), "0", "0.01", "2"])
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(-1e-4 * math.log(0.01) * 1e6, abs=1.0)


def test_sine_fit_with_drift_reads_the_middle_of_a_ramp():
    time = np.linspace(2e-3, 6e-3, 4001)
    signal = 0.04 * np.sin(2 * math.pi * 1e3 * time) + 0.3 + 5.0 * (time - 4e-3)
    amplitude, _, offset = measure.fit_sine(time, signal, 1e3, drift=1)
    assert amplitude == pytest.approx(0.04, rel=1e-6)
    assert offset == pytest.approx(0.3, abs=1e-9)


def recovery_record(gain_after, offset, tail):
    """A 1 kHz tone at 60 dB before an event at 5 ms, and after fast settle ends at 5.61 ms
    another gain with an offset and a decaying tail."""
    time = np.linspace(0, 11.7e-3, 11701)
    tone = 50e-6 * np.sin(2 * math.pi * 1e3 * time)
    after = time > 5.61e-3
    output = np.where(time < 5e-3, 1000 * tone, 0.0)
    output = output + after * (gain_after * tone + offset + tail * np.exp(-(time - 5.61e-3) / 3e-3))
    return time, output


def test_recovery_gain_change_and_offset():
    time, output = recovery_record(500, -8e-3, 0.0)
    before, after, offset = measure.recovery(time, output, 1e3, 50e-6, 1e-3, 5e-3, 5.61e-3)
    assert before == pytest.approx(60.0, abs=1e-4)
    assert after == pytest.approx(20 * math.log10(500), abs=1e-4)
    assert offset == pytest.approx(-8e-3, abs=1e-6)


def test_recovery_offset_follows_a_decaying_tail():
    time, output = recovery_record(1000, 0.0, 30e-3)
    _, after, offset = measure.recovery(time, output, 1e3, 50e-6, 1e-3, 5e-3, 5.61e-3)
    # a straight baseline over the millisecond reads a 3 ms tail within 2%
    assert offset == pytest.approx(30e-3 * math.exp(-1 / 3), rel=0.02)
    assert after == pytest.approx(60.0, abs=0.01)


def test_recovery_refuses_short_or_disordered_records():
    time, output = recovery_record(1000, 0.0, 0.0)
    keep = time < 9e-3
    with pytest.raises(measure.MeasureError):
        measure.recovery(time[keep], output[keep], 1e3, 50e-6, 1e-3, 5e-3, 5.61e-3)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, output, 1e3, 50e-6, 5e-3, 1e-3, 5.61e-3)


def test_main_recovery_prints_and_refuses_a_missing_file(tmp_path, capsys):
    time, output = recovery_record(1000, 12e-3, 0.0)
    record = tmp_path / "artifact.dat"
    record.write_text("".join(f"{t} {v}\n" for t, v in zip(time, output)))
    measure.main(["recovery", str(record), "1000", "50e-6", "1e-3", "5e-3", "5.61e-3"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_change_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["offset_mv"]) == pytest.approx(12.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.main(["recovery", str(tmp_path / "absent.dat"), "1000", "50e-6", "1e-3", "5e-3", "5.61e-3"])

def test_spice_number_reads_scale_suffixes():
    assert measure.spice_number("5e-6") == pytest.approx(5e-6)
    assert measure.spice_number("5u") == pytest.approx(5e-6)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    assert measure.spice_number("2MEG") == pytest.approx(2e6)
    assert measure.spice_number("0.01") == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError):
        measure.spice_number("ramp")


def test_recovery_with_another_amplitude_after_fast_settle():
    time = np.linspace(0, 11.7e-3, 11701)
    before = 0.425e-3 * np.sin(2 * math.pi * 1e3 * time)
    after = 3.25e-3 * np.sin(2 * math.pi * 1e3 * time)
    output = np.where(time < 5.49e-3, 1000 * before, 0.0) + (time > 5.5e-3) * (125 * after + 4e-3)
    gain_before, gain_after, offset = measure.recovery(time, output, 1e3, 0.425e-3, 1.5e-3, 5.49e-3, 5.5e-3,
                                                       amplitude_after=3.25e-3)
    assert gain_before == pytest.approx(60.0, abs=1e-3)
    assert gain_after == pytest.approx(20 * math.log10(125), abs=1e-3)
    assert offset == pytest.approx(4e-3, abs=1e-6)


def test_tone_gain_distortion_and_amplitude():
    step = 1e-6
    time = np.arange(0, 5e-3 + step / 2, step)
    phase = 2 * math.pi * 1e3 * time
    output = 0.5 * np.sin(phase) + 0.005 * np.sin(3 * phase) + 0.02 + 0.01 * np.exp(-time / 3e-3)
    gain, distortion, amplitude = measure.tone(time, output, 1e3, 0.5e-3, 1e-3, 5e-3)
    assert gain == pytest.approx(60.0, abs=0.01)
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert distortion == pytest.approx(1.0, rel=0.05)


def test_tone_refuses_a_record_shorter_than_a_period():
    time = np.arange(0, 1.5e-3, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * math.pi * 1e3 * time), 1e3, 1e-3, 1e-3, 1.5e-3)


def test_crosstalk_of_a_small_tone_on_a_drifting_idle_channel(tmp_path, capsys):
    time = np.linspace(0, 5e-3, 5001)
    driven = 0.5 * np.sin(2 * math.pi * 1e3 * time)
    idle = 0.02 + 3 * time + 5e-4 * np.sin(2 * math.pi * 1e3 * time + 0.3)
    assert measure.crosstalk_db(time, driven, idle, 1e3) == pytest.approx(-60, abs=0.01)
    path = tmp_path / "tone.dat"
    np.savetxt(path, np.column_stack([time, driven, time, idle]))
    measure.main(["crosstalk", str(path), "1000", "1m", "crosstalk_a_to_b"])
    assert capsys.readouterr().out.startswith("crosstalk_a_to_b_db = -60.0")


def test_crosstalk_refuses_a_silent_driven_channel():
    time = np.linspace(0, 5e-3, 501)
    with pytest.raises(measure.MeasureError):
        measure.crosstalk_db(time, np.zeros(time.size), np.zeros(time.size), 1e3)


BALANCE = Path(__file__).parent / "cases" / "balance"


def test_balance_reads_fingers_either_way_and_finds_the_worst_output():
    currents = measure.read_shown(BALANCE / "shown.txt")
    assert "vdd" not in currents
    ports, devices = measure.subckt_devices(BALANCE / "cells.spice", "stage")
    assert ports == ["outp", "outn", "vcn", "vcp", "vdd", "vss"]
    found = measure.output_balance(currents, ports, devices, "xa")
    # outp: 3.0 uA in through one PMOS, 1.5 + 1.5 uA out through two NMOS fingers, the switch left out
    assert found["outp"][0] == pytest.approx(0.0, abs=1e-9)
    assert found["outp"][1] == pytest.approx(3.0e-6)
    # outn: 3.0 uA in, 2.97 uA out, 1% of the mean branch current
    assert found["outn"][0] == pytest.approx(0.03 / 2.985 * 100)


def test_balance_refuses_a_missing_device():
    currents = measure.read_shown(BALANCE / "shown.txt")
    ports, devices = measure.subckt_devices(BALANCE / "cells.spice", "stage")
    with pytest.raises(measure.MeasureError):
        measure.output_balance(currents, ports, devices, "xb")


def test_balance_refuses_an_unknown_cell():
    with pytest.raises(measure.MeasureError):
        measure.subckt_devices(BALANCE / "cells.spice", "nocell")


def test_probe_names_the_pmos_cascodes_either_way(tmp_path):
    ports, devices = measure.subckt_devices(BALANCE / "cells.spice", "stage")
    names = measure.supply_cascodes(ports, devices, "xch.xa")
    assert names == ["@m.xch.xa.x2.msky130_fd_pr__pfet_01v8[id]", "@m.xch.xa.x4.msky130_fd_pr__pfet_01v8[id]"]
    script = tmp_path / "probe.ctl"
    measure.main(["probe", str(BALANCE / "cells.spice"), str(script), "lna:stage:xch.xa"])
    lines = script.read_text().split("\n")
    assert lines[0] == "*ng_script"
    assert f"set lna_devices = ( {names[0]} {names[1]} )" in lines
    assert f'set lna_current = "abs({names[0]}) + abs({names[1]})"' in lines


def test_probe_refuses_a_cell_without_cascodes():
    with pytest.raises(measure.MeasureError):
        measure.supply_cascodes(["outp", "outn", "vcp"], [], "xa")


def test_worst_signed_in_both_orders():
    assert measure.worst_signed([0.02, -0.05]) == -0.05
    assert measure.worst_signed([-0.05, 0.02]) == -0.05
    assert measure.worst_signed([0.05, -0.02]) == 0.05
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([])


def test_shown_with_a_garbled_current_fails(tmp_path):
    shown = tmp_path / "shown.txt"
    shown.write_text("m.xa.x0.msky130_fd_pr__nfet_01v8:\n    model = xa.x0:n\n         id           1.5e-06 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.read_shown(shown)
    shown.write_text("vdd:\n    model = V\n         id             ?????????\n")
    with pytest.raises(measure.MeasureError):
        measure.read_shown(shown)


def test_low_tone_sees_harmonics_through_a_decaying_baseline():
    frequency = 30.0
    time = np.arange(0, 10 / frequency, 1 / (600 * frequency))
    omega = 2 * math.pi * frequency
    signal = (0.4 * np.sin(omega * time) + 0.004 * np.sin(3 * omega * time + 0.3)
              + 0.002 * np.cos(2 * omega * time) + 0.05 * np.exp(-time / 0.07) + 0.01)
    amplitude, distortion = measure.low_tone(time, signal, frequency, 6 / frequency, 4)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert distortion == pytest.approx(math.hypot(0.004, 0.002) / 0.4 * 100, rel=0.02)


def test_low_tone_refuses_a_short_record():
    time = np.arange(0, 0.1, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.low_tone(time, np.sin(2 * math.pi * 30 * time), 30, 0.05, 4)
