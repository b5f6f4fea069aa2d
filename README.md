# clinicfront

clinicfront is a fully differential neural recording channel for SKY130. It carries local field and action potentials from two electrodes to an on-chip ADC with 60 dB of gain over 10 Hz to 10 kHz. A current-reuse inverter LNA (34 dB) drives a folded-cascode PGA (26 dB). The LNA's bias is trimmed at power-up by an 8-bit current DAC, a current comparator against a half-size replica of one LNA side, and a successive-approximation search in SystemVerilog.

```
             C1   +---------------+  C3  +-------------------+
  inp --Zel--||---|  lna_core     |--||--|  pga_ota+pga_cmfb |--- outp --+ 2 pF
  inn --Zel--||---|  (two sides)  |--||--|  C3/C4 = 20       |--- outn --+ 2 pF
             C1   +---------------+  C3  +-------------------+
        vbn vcn vcp ^                          ^ PGA bias, vocm
        bias_dac (8-bit DAC, res_high_po, NMOS diode, follower), bias_casc (from iref)
        cal_comp (replica, mirrors, inverter chain) --cmp--> cal_sar (1 MHz clk, en) --code, cal-->
```

## Results

No figure of the channel has been measured yet. The blocks exist as first cuts and the channel-level benches are not built, so every row of the specification stands open in `signoff/pending`.

| Figure | Specification | Result | Source |
|---|---|---|---|
| Midband gain | 60 dB within 1.5 dB | not measured | none yet |
| Input noise, 10 Hz to 10 kHz | at most 6 uVrms | not measured | none yet |
| Upper corner | at least 10 kHz | not measured | none yet |
| Lower corner | at most 10 Hz | not measured | none yet |
| Calibration error | within 10% | not measured | none yet |
| CMRR at 1 kHz, worst of 20 | at least 50 dB | not measured | none yet |
| Power at 1.8 V, 27 C | at most 30 uW | not measured | none yet |

## Tools

The project needs ngspice (with d_cosim), Verilator, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make check` | builds the Verilator library for d_cosim, runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make demo` | runs the whole channel at typical (the function bench); it fails until the channel is assembled |
| `make gmid` | regenerates the gm/ID tables in `gmid/` from ngspice sweeps |

CI runs `bash .ci/run`, which installs NumPy and pytest and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `rtl/` | `cal_sar.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks |
| `clinicfront/` | `measure.py`, the band-edge, noise, CMRR and sine-fit code that the benches run as post scripts |
| `gmid/` | the gm/ID generator and the tables it wrote |
| `signoff/` | the locked limits copy, the configuration and the pending list |
| `doc/` | design notes and the design review table |
