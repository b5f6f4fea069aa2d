"""Band edges, integrated noise, CMRR and sine fits from ngspice wrdata files, and current balance from `show`."""
import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` value columns, each after its own scale column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    return data[:, 0], data[:, 1::2]


def _crossing(freq, gain_db, level, indices):
    for first, second in indices:
        if (gain_db[first] - level) * (gain_db[second] - level) <= 0 and gain_db[first] != gain_db[second]:
            share = (level - gain_db[first]) / (gain_db[second] - gain_db[first])
            logf = math.log10(freq[first]) + share * (math.log10(freq[second]) - math.log10(freq[first]))
            return 10 ** logf
    return None


def _sweep(freq, values, kind, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.size < 3 or freq.size != values.size:
        raise MeasureError(f"{name} needs matching frequency and value arrays of three points or more")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    return freq, values


def band_edges(freq, gain_db, midband_hz):
    """Midband gain and the -3 dB corners below and above midband_hz."""
    freq, gain_db = _sweep(freq, gain_db, float, "band_edges")
    middle = int(np.argmin(abs(np.log10(freq) - math.log10(midband_hz))))
    midband = gain_db[middle]
    level = midband - 3.0
    below = [(index, index - 1) for index in range(middle, 0, -1)]
    above = [(index, index + 1) for index in range(middle, freq.size - 1)]
    f_low = _crossing(freq, gain_db, level, below)
    f_high = _crossing(freq, gain_db, level, above)
    if f_low is None:
        raise MeasureError("the response never falls 3 dB below midband at low frequency")
    if f_high is None:
        raise MeasureError("the response never falls 3 dB below midband at high frequency")
    return midband, f_low, f_high


def integrated_noise(freq, density, f_start, f_stop):
    """RMS of a noise density (per root hertz) between f_start and f_stop, by trapezoids."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq[0] > f_start or freq[-1] < f_stop:
        raise MeasureError("the noise sweep does not cover the band")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density must be finite and positive")
    grid = np.logspace(math.log10(f_start), math.log10(f_stop), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), np.log10(np.maximum(density, 1e-300) ** 2))
    return math.sqrt(np.trapezoid(10 ** power, grid))


def flicker_split(freq, density, f_start, f_stop):
    """Fit density squared to white squared plus k/f over the band; return the RMS of each part and the corner."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (freq >= f_start) & (freq <= f_stop)
    if np.count_nonzero(band) < 3:
        raise MeasureError("the noise sweep holds too few points in the band to fit")
    power = density[band] ** 2
    basis = np.column_stack([np.ones(power.size), 1 / freq[band]]) / power[:, None]
    (white_power, k), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    if white_power <= 0 or k < -1e-9 * white_power * f_start:
        raise MeasureError("the noise density does not fit a white floor with a 1/f part")
    k = max(k, 0.0)
    flicker_rms = math.sqrt(k * math.log(f_stop / f_start))
    white_rms = math.sqrt(white_power * (f_stop - f_start))
    return flicker_rms, white_rms, k / white_power


def cmrr_db(differential_gain, common_gain):
    """Differential gain over common-mode gain, in dB, from complex or magnitude gains."""
    common = abs(common_gain)
    if common == 0:
        raise MeasureError("common-mode gain is zero")
    return 20 * math.log10(abs(differential_gain) / common)


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a minimum bound, the highest for a maximum."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values) if lowest else max(values)


def phase_margin(freq, loop_gain):
    """Phase margin (degrees) and unity-gain frequency of a complex loop gain T, closed loop A/(1+T).

    The phase is unwrapped from the frequency of the largest |T| and taken at the last fall through |T| = 1.
    """
    freq, loop_gain = _sweep(freq, loop_gain, complex, "phase_margin")
    magnitude_db = 20 * np.log10(np.maximum(abs(loop_gain), 1e-300))
    peak = int(np.argmax(magnitude_db))
    if magnitude_db[peak] <= 0:
        raise MeasureError("the loop gain never exceeds 1")
    falls = [index for index in range(peak, freq.size - 1) if magnitude_db[index] > 0 >= magnitude_db[index + 1]]
    if not falls:
        raise MeasureError("the loop gain never falls through 1")
    index = falls[-1]
    phase = np.unwrap(np.angle(loop_gain[peak:]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    local = index - peak
    crossing_phase = phase[local] + share * (phase[local + 1] - phase[local])
    logf = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
    return 180 + math.degrees(crossing_phase), 10 ** logf


def fit_sine(time, signal, frequency, drift=0):
    """Least-squares amplitude, phase (degrees, cosine reference) and offset of a tone.

    With drift, the baseline is a polynomial of that order in time, and the offset is its value
    at the middle of the record.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 8 + drift:
        raise MeasureError("too few points for a sine fit")
    omega = 2 * math.pi * frequency
    middle = (time[0] + time[-1]) / 2
    span = max((time[-1] - time[0]) / 2, 1e-30)
    baseline = [((time - middle) / span) ** order for order in range(drift + 1)]
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), *baseline])
    (cosine, sine, offset, *_), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(cosine, sine), math.degrees(math.atan2(-sine, cosine)), offset


def recovery(time, signal, frequency, amplitude, start, event, settled, amplitude_after=None):
    """Gain on a test tone before an event and after fast settle, and the output offset between.

    The tone may have another input amplitude after fast settle (amplitude_after), as when the
    gain step changes with it.

    The gain before is fitted from start to the event. The offset is the baseline 1 ms after fast
    settle ends (settled), fitted over the millisecond around it with a linear drift, and the gain
    after is fitted from 2 ms to 6 ms after settled with a quadratic drift, because the electrode's
    own residue still decays there.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time[-1] < settled + 6e-3 or not start < event <= settled:
        raise MeasureError("the record does not reach 6 ms after fast settle, or its windows are out of order")

    def window(first, last, drift):
        keep = (time >= first) & (time <= last)
        return fit_sine(time[keep], signal[keep], frequency, drift)

    before, _, _ = window(start, event, 0)
    _, _, offset = window(settled + 0.5e-3, settled + 1.5e-3, 1)
    after, _, _ = window(settled + 2e-3, settled + 6e-3, 2)
    gain_before = 20 * math.log10(before / amplitude)
    gain_after = 20 * math.log10(after / (amplitude if amplitude_after is None else amplitude_after))
    return gain_before, gain_after, offset


def thd_pct(signal, step, frequency, harmonics=5):
    """Total harmonic distortion of a tone over a whole number of its periods, from the DFT bins of its harmonics."""
    signal = np.asarray(signal, dtype=float)
    periods = signal.size * step * frequency
    if signal.size < 4 * (harmonics + 1) or abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise MeasureError("the record must hold a whole number of periods, sampled above the harmonics")
    spectrum = abs(np.fft.rfft(signal - signal.mean()))
    bins = [round(periods) * k for k in range(1, harmonics + 1)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("the sampling is too coarse for the harmonics asked")
    fundamental = spectrum[bins[0]]
    if fundamental == 0:
        raise MeasureError("the tone is missing")
    return math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / fundamental * 100


def tone(time, signal, frequency, amplitude, start, stop):
    """Gain (dB), distortion (%) and output amplitude of a tone over whole periods from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1 or time.size < 2 or time[0] > start or time[-1] < start + periods / frequency - 1e-12:
        raise MeasureError("the record does not hold a whole period of the tone between start and stop")
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise MeasureError("the record must be uniformly sampled")
    first = int(round((start - time[0]) / step))
    count = int(round(periods / frequency / step))
    piece = signal[first:first + count]
    if piece.size != count:
        raise MeasureError("the record ends before its last period")
    output, _, _ = fit_sine(time[first:first + count], piece, frequency, drift=2)
    return 20 * math.log10(output / amplitude), thd_pct(piece, step, frequency), output


def harmonic_fit(time, signal, frequency, harmonics=5, drift=3):
    """Amplitudes of a tone and its harmonics over whole periods, fitted together with a polynomial baseline.

    The baseline takes up the slow decay that a lower corner leaves after a tone starts, which a plain DFT
    would spread into the harmonics' bins at low frequency."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 4 * (harmonics + drift + 1):
        raise MeasureError("too few points for a harmonic fit")
    omega = 2 * math.pi * frequency
    middle = (time[0] + time[-1]) / 2
    span = max((time[-1] - time[0]) / 2, 1e-30)
    columns = []
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * time), np.sin(order * omega * time)]
    columns += [((time - middle) / span) ** power for power in range(drift + 1)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return [math.hypot(solution[2 * k], solution[2 * k + 1]) for k in range(harmonics)]


def low_tone(time, signal, frequency, start, periods):
    """Output amplitude and THD (%) of a tone over a whole number of periods from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + periods / frequency
    if time.size < 2 or time[0] > start or time[-1] < stop - 1.5 * (time[-1] - time[-2]):
        raise MeasureError("the record does not hold the periods asked for")
    inside = (time >= start - 1e-12) & (time < stop - 1e-12)
    amplitudes = harmonic_fit(time[inside], signal[inside], frequency)
    if amplitudes[0] <= 0:
        raise MeasureError("the tone is missing")
    return amplitudes[0], math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0] * 100


def crosstalk_db(time, driven, idle, frequency):
    """The idle channel's tone over the driven channel's, in dB: the idle output referred to its input,
    over the driven input, where both channels have the same gain. Each baseline may drift."""
    driven_amplitude, _, _ = fit_sine(time, driven, frequency, drift=2)
    idle_amplitude, _, _ = fit_sine(time, idle, frequency, drift=2)
    if driven_amplitude <= 0:
        raise MeasureError("the driven channel carries no tone")
    return 20 * math.log10(max(idle_amplitude, 1e-300) / driven_amplitude)


def settle_time(time, signal, tolerance):
    """Time after which a signal stays within tolerance (a share) of its final value.

    The last tenth of the record must lie inside the band, or the signal counts as unsettled.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("settle_time needs matching time and signal arrays")
    final = signal[-1]
    outside = np.nonzero(abs(signal - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return time[0]
    settled = time[outside[-1] + 1]
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError("the signal has not settled within the first 90% of the run")
    return settled


SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as ngspice reads it, with an optional scale suffix: 5e-6, 5u and 1m all work."""
    word = text.strip().lower()
    for suffix in sorted(SPICE_SCALES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SPICE_SCALES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError as error:
        raise MeasureError(f"not a number: {text!r}") from error


def _record_from(path, columns, start):
    """A wrdata record from the instant start on."""
    time, data = read_wrdata(path, columns)
    keep = time >= spice_number(start)
    return time[keep], data[keep]


def read_shown(path):
    """Drain currents from `show all : id` with altshow set: a device name line ending in a colon, then its id."""
    currents, device = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if not line[0].isspace() and line.rstrip().endswith(":"):
                device = line.strip()[:-1].lower()
            elif words[0] == "id" and device is not None:
                if len(words) != 2:
                    raise MeasureError(f"{path}: unread id line {line.strip()!r}")
                if device.startswith("m."):
                    try:
                        currents[device] = float(words[1])
                    except ValueError as error:
                        raise MeasureError(f"{path}: {device} has id {words[1]!r}") from error
                device = None
    if not currents:
        raise MeasureError(f"{path} holds no MOS drain current")
    return currents


def subckt_devices(path, cell):
    """The ports and the MOS devices (name, drain, gate, source, model) of one subcircuit of a netlist."""
    lines, ports, devices, inside = [], None, [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif inside and head.startswith(".ends"):
            break
        elif inside and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            model = nodes[-1] if nodes else ""
            if ("nfet" in model or "pfet" in model) and len(nodes) == 5:
                devices.append((head, nodes[0], nodes[1], nodes[2], model))
    if ports is None:
        raise MeasureError(f"{path} has no subcircuit {cell}")
    return ports, devices


def worst_signed(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def output_balance(currents, ports, devices, path, gates=("vcn", "vcp"), outputs=("outp", "outn")):
    """Signed imbalance of each output, in percent of its branch current: the PMOS cascode current into the
    output against the NMOS cascode current out of it. A cascode is a device with its gate on vcn or vcp and
    its drain or source on the output. Every finger of a cascode conducts one way, and the simulator gives
    a device's id in the orientation it solved it in, so each finger counts by its magnitude.
    Returns {output: (imbalance_pct, branch_a)}."""
    found = {}
    for output in outputs:
        if output not in ports:
            raise MeasureError(f"the cell has no port {output}")
        branch = {"pfet": 0.0, "nfet": 0.0}
        for name, drain, gate, source, model in devices:
            if gate not in gates or output not in (drain, source) or drain == source:
                continue
            key = f"m.{path}.{name}."
            matches = [value for device, value in currents.items() if device.startswith(key)]
            if len(matches) != 1:
                raise MeasureError(f"{len(matches)} shown devices match {key}")
            branch["pfet" if "pfet" in model else "nfet"] += abs(matches[0])
        if branch["pfet"] <= 0 or branch["nfet"] <= 0:
            raise MeasureError(f"{path} {output}: no PMOS or no NMOS cascode current, {branch}")
        mean = (branch["pfet"] + branch["nfet"]) / 2
        found[output] = ((branch["pfet"] - branch["nfet"]) / mean * 100, mean)
    return found


def supply_cascodes(ports, devices, path, gate="vcp", outputs=("outp", "outn")):
    """ngspice names of the drain currents of the PMOS cascodes of one instance, which carry its whole supply
    current into the outputs: a PMOS with its gate on vcp and its drain or source on an output."""
    for output in outputs:
        if output not in ports:
            raise MeasureError(f"the cell has no port {output}")
    names = [f"@m.{path}.{name}.m{model}[id]" for name, drain, device_gate, source, model in devices
             if "pfet" in model and device_gate == gate and {drain, source} & set(outputs) and drain != source]
    if not names:
        raise MeasureError(f"{path}: no PMOS cascode with its gate on {gate}")
    return names


def probe_script(probes):
    """An ngspice script that sets LABEL_devices to the list of saved vectors and LABEL_current to their sum,
    for each (label, names) pair. Every finger counts by its magnitude, as in output_balance."""
    lines = ["*ng_script", ".control"]
    for label, names in probes:
        lines.append(f"set {label}_devices = ( {' '.join(names)} )")
        lines.append(f"set {label}_current = \"{' + '.join(f'abs({name})' for name in names)}\"")
    return "\n".join(lines + [".endc", ""])


def instances(netlist, items):
    """For each LABEL:CELL:PATH item, its label, instance path, and the cell's ports and MOS devices."""
    found = []
    for item in items:
        try:
            label, cell, path = item.split(":")
        except ValueError:
            raise SystemExit(f"{item} is not LABEL:CELL:PATH")
        found.append((label, path.lower(), *subckt_devices(netlist, cell.lower())))
    return found


def main(argv):
    """Print the figures of one wrdata file: `band FILE MIDBAND_HZ [PREFIX]` or `noise FILE [NAME ...]`, one name a column, the first also split into its 1/f and white parts, `cmrr FILE`, `margin FILE NAME ...` (real and imaginary loop gain, one name a pair), `sine FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S`, `recovery FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S EVENT_S SETTLED_S [AMPLITUDE_AFTER]`, `tone FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S STOP_S`, `lowtone FILE FREQUENCY_HZ SETTLE_PERIODS PERIODS [PREFIX]` (three columns: the output, the LNA's and the source), `settle FILE RAMP_END_S TOLERANCE [COLUMNS]`, `balance SHOWN NETLIST LABEL:CELL:PATH ...`, or `probe NETLIST SCRIPT LABEL:CELL:PATH ...`, which writes an ngspice script naming each instance's PMOS cascode currents."""
    if len(argv) < 2:
        raise SystemExit("usage: measure.py band FILE MIDBAND_HZ [PREFIX] | noise FILE [NAME ...] | cmrr FILE | margin FILE NAME ... | sine FILE ... | recovery FILE ... | settle FILE ...")
    if argv[0] == "band":
        if len(argv) < 3:
            raise SystemExit("usage: measure.py band FILE MIDBAND_HZ [PREFIX]")
        prefix = argv[3] if len(argv) > 3 else ""
        freq, data = read_wrdata(argv[1], 1)
        midband, f_low, f_high = band_edges(freq, data[:, 0], float(argv[2]))
        print(f"{prefix}gain_db = {midband:.4f}")
        print(f"{prefix}f_low_hz = {f_low:.5g}")
        print(f"{prefix}f_high_khz = {f_high / 1e3:.5g}")
    elif argv[0] == "noise":
        names = argv[2:] or ["irn"]
        freq, data = read_wrdata(argv[1], len(names))
        for column, name in enumerate(names):
            print(f"{name}_uvrms = {integrated_noise(freq, data[:, column], 10, 10e3) * 1e6:.4f}")
        flicker_rms, white_rms, corner = flicker_split(freq, data[:, 0], 10, 10e3)
        print(f"{names[0]}_flicker_uvrms = {flicker_rms * 1e6:.4f}")
        print(f"{names[0]}_white_uvrms = {white_rms * 1e6:.4f}")
        print(f"{names[0]}_corner_hz = {corner:.5g}")
    elif argv[0] == "cmrr":
        freq, data = read_wrdata(argv[1], 2)
        print(f"cmrr_db = {worst(cmrr_db(row[0], row[1]) for row in data):.3f}")
    elif argv[0] == "margin":
        names = argv[2:]
        if not names:
            raise SystemExit("usage: measure.py margin FILE NAME ...")
        freq, data = read_wrdata(argv[1], 2 * len(names))
        for column, name in enumerate(names):
            margin, unity = phase_margin(freq, data[:, 2 * column] + 1j * data[:, 2 * column + 1])
            print(f"{name}_pm_deg = {margin:.2f}")
            print(f"{name}_unity_khz = {unity / 1e3:.4g}")
    elif argv[0] == "sine":
        if len(argv) < 5:
            raise SystemExit("usage: measure.py sine FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S [PREFIX]")
        prefix = argv[5] if len(argv) > 5 else ""
        time, data = _record_from(argv[1], 1, argv[4])
        amplitude, _, _ = fit_sine(time, data[:, 0], float(argv[2]))
        print(f"{prefix}gain_db = {20 * math.log10(amplitude / float(argv[3])):.4f}")
    elif argv[0] == "crosstalk":
        if len(argv) < 4:
            raise SystemExit("usage: measure.py crosstalk FILE FREQUENCY_HZ START_S [NAME]")
        name = argv[4] if len(argv) > 4 else "crosstalk"
        time, data = _record_from(argv[1], 2, argv[3])
        print(f"{name}_db = {crosstalk_db(time, data[:, 0], data[:, 1], float(argv[2])):.4f}")
    elif argv[0] == "recovery":
        if len(argv) < 7:
            raise SystemExit("usage: measure.py recovery FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S EVENT_S SETTLED_S [AMPLITUDE_AFTER]")
        time, data = read_wrdata(argv[1], 1)
        after = spice_number(argv[7]) if len(argv) > 7 else None
        gain_before, gain_after, offset = recovery(time, data[:, 0], *(spice_number(value) for value in argv[2:7]),
                                                   amplitude_after=after)
        print(f"gain_before_db = {gain_before:.4f}")
        print(f"gain_after_db = {gain_after:.4f}")
        print(f"gain_change_db = {gain_after - gain_before:.4f}")
        print(f"offset_mv = {offset * 1e3:.4g}")
    elif argv[0] == "tone":
        if len(argv) < 6:
            raise SystemExit("usage: measure.py tone FILE FREQUENCY_HZ INPUT_AMPLITUDE START_S STOP_S")
        time, data = read_wrdata(argv[1], 1)
        gain, distortion, output = tone(time, data[:, 0], *(spice_number(value) for value in argv[2:6]))
        print(f"gain_db = {gain:.4f}")
        print(f"thd_pct = {distortion:.4g}")
        print(f"out_amplitude_v = {output:.4g}")
    elif argv[0] == "lowtone":
        if len(argv) < 5:
            raise SystemExit("usage: measure.py lowtone FILE FREQUENCY_HZ SETTLE_PERIODS PERIODS [PREFIX]")
        prefix = argv[5] if len(argv) > 5 else ""
        time, data = read_wrdata(argv[1], 3)
        frequency = spice_number(argv[2])
        start, periods = int(argv[3]) / frequency, int(argv[4])
        output, distortion = low_tone(time, data[:, 0], frequency, start, periods)
        _, lna_distortion = low_tone(time, data[:, 1], frequency, start, periods)
        source, _ = low_tone(time, data[:, 2], frequency, start, periods)
        print(f"{prefix}in_amplitude_mv = {source * 1e3:.4g}")
        print(f"{prefix}gain_db = {20 * math.log10(output / source):.4f}")
        print(f"{prefix}thd_pct = {distortion:.4g}")
        print(f"{prefix}lna_thd_pct = {lna_distortion:.4g}")
        print(f"{prefix}out_amplitude_v = {output:.4g}")
    elif argv[0] == "settle":
        if len(argv) < 4:
            raise SystemExit("usage: measure.py settle FILE RAMP_END_S TOLERANCE [COLUMNS]")
        columns = int(argv[4]) if len(argv) > 4 else 1
        time, data = read_wrdata(argv[1], columns)
        latest = max(settle_time(time, data[:, column], float(argv[3])) for column in range(columns))
        print(f"settle_us = {max(latest - spice_number(argv[2]), 0) * 1e6:.4g}")
    elif argv[0] == "balance":
        if len(argv) < 4:
            raise SystemExit("usage: measure.py balance SHOWN NETLIST LABEL:CELL:PATH ...")
        currents = read_shown(argv[1])
        worst_all = 0.0
        for label, path, ports, devices in instances(argv[2], argv[3:]):
            found = output_balance(currents, ports, devices, path)
            worst_one = worst_signed(value for value, _ in found.values())
            worst_all = worst_signed([worst_all, worst_one])
            print(f"{label}_balance_pct = {worst_one:.4g}")
            print(f"{label}_branch_ua = {min(branch for _, branch in found.values()) * 1e6:.4g}")
        print(f"balance_pct = {worst_all:.4g}")
    elif argv[0] == "probe":
        if len(argv) < 4:
            raise SystemExit("usage: measure.py probe NETLIST SCRIPT LABEL:CELL:PATH ...")
        probes = [(label, supply_cascodes(ports, devices, path))
                  for label, path, ports, devices in instances(argv[1], argv[3:])]
        with open(argv[2], "w") as handle:
            handle.write(probe_script(probes))
    else:
        raise SystemExit(f"unknown measurement {argv[0]}")


if __name__ == "__main__":
    main(sys.argv[1:])
