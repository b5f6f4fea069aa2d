# clinicfront

clinicfront is a fully differential neural recording channel for SKY130. It carries local field and action potentials from two electrodes to an on-chip ADC with 42, 48, 54 or 60 dB of gain over 10 Hz to 10 kHz. A current-reuse inverter LNA (34 dB) drives a folded-cascode PGA (8 to 26 dB in 6 dB steps). The LNA's bias is trimmed at power-up by an 8-bit current DAC, a current comparator against a half-size replica of one LNA side, and a successive-approximation search in SystemVerilog.

The IP has two analog tops. `channel` (`spice/channel.spice`) is one channel with its bias generator, comparator and logic interface, and `dual` (`spice/dual.spice`) places two signal paths on one bias generator, one comparator and one cal_sar, so that one search trims both. Each has its own sign-off configuration: `signoff/channel.toml` holds the specification's locked rows and the channel's own, and `signoff/dual.toml` holds dual's own rows, those that sharing the bias can move.

```
             C1   +---------------+  C3  +-------------------+
  inp --Zel--||---|  lna_core     |--||--|  pga_ota+pga_cmfb |--- outp --+ 2 pF
  inn --Zel--||---|  (two sides)  |--||--|  C3/C4 = 20 to 2.5|--- outn --+ 2 pF
             C1   +---------------+  C3  +-------------------+
        vbn vcn vcp ^                          ^ PGA bias, vocm, gain[1:0]
        bias_dac (8-bit DAC, res_high_po, NMOS diode, follower), bias_casc (from iref)
        cal_comp (replica, mirrors, inverter chain) --cmp, ready--> cal_sar (1 MHz clk, en, settle, gain_in) --code, cal, short, gain-->
```

## Operation

After the supply has reached its final value, en must stay low for at least 50 ms, five time constants of the electrode (10 kohm in series with 1 nF parallel to 10 Mohm), so that the charge drawn by the C1 arrays has decayed before the switches open. With iref already up as the supply ramps, full once the pin has about 0.15 V of headroom, the channel raises `ready` once its bias is valid, from any supply ramp of 5 us to 10 ms, and the logic stays in reset while `ready` or en is low, holding code 128 with cal and short high. A reference that only reaches its value as the supply rises can let `ready` rise before the bias has settled on ramps of 1 ms and longer at ff and 2.0 V, and a search that en already allows then runs on the ramp and ends far from its trim, which the wait of 50 ms after the final supply avoids. A rising en starts the search on the 1 MHz clock: four cycles a bit, MSB first, then eight settle cycles, and cal falls 40 cycles after the search starts. The code is then held until en falls, and the clock may stop.

After a stimulation artifact or an electrode-offset step, a pulse of at least 10 us on the logic's `settle` input closes the signal path's switches again with the code held (fast settle). The channel recovers within a millisecond, where its released gates would otherwise take seconds.

The PGA's gain step is chosen by the 2-bit word gain_in on the logic (00 for 42 dB up to 11 for 60 dB, the default). The logic passes it to the channel only while `short` is high, so a new step takes effect at the next calibration or fast settle and never while the gates are released.

The small-signal benches reach the calibrated state with the same search in their control block (`benches/search.ctl`), then open the switches and solve again from the cal-state voltages (`benches/release.ctl`), because the released nodes hang on up to 1e15 ohm. The cal, power and function benches run the logic through d_cosim and the kit's buffer cells.

## Results

Figures from `signoff run signoff/channel.toml` in CI's run on a fresh clone of 94b9f4f on 2026-12-24, which ended SIGNOFF OPEN with only the four rows of low-frequency distortion at 70 C open (`signoff/pending`), over tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C) and ff_hot (2.0 V, 70 C) unless a row says otherwise. lna_core is simulated from its drawing, extracted by Magic with wiring capacitance (`signoff/lna_core.toml`); every other block is simulated from its schematic. The result is the worst corner. `doc/datasheet.md` gives every row at each corner.

| Figure | Specification | Result | Source |
|---|---|---|---|
| Midband gain | 60 dB within 1.5 dB | 59.49 to 59.50 dB | ac bench, extracted core |
| Input noise, 10 Hz to 10 kHz | at most 6 uVrms | 3.64 uVrms worst (ff_hot), 3.33 at tt | noise bench, extracted core |
| Upper corner | at least 10 kHz | 18.3 kHz worst (ss_cold) | ac bench, extracted core |
| Lower corner, also at 0 and 70 C | at most 10 Hz | 5.05 Hz worst (ff_hot 70 C), 0.060 Hz at tt | ac bench, extracted core; below 27 C it reads high, see `doc/design_notes.md` |
| Calibration error | within 10% | 1.62% worst (ss_cold); 2.68% worst over 21 values of iref at each corner (`make cal-sweep` on 2026-12-23) | cal bench with the logic, extracted core; `doc/calibration.md` |
| CMRR at 1 kHz, worst of 20 | at least 50 dB | 59.4 dB at tt, on new mismatch draws (`doc/design_notes.md`, "Mismatch draws") | cmrr bench, extracted core |
| Power at 1.8 V, 27 C | at most 30 uW | 24.7 uW worst (ff process), and 2.17 uW in the logic | power bench with the logic, extracted core; flow bench |
| Gain in transient with the logic | 60 dB within 1.5 dB | 59.48 dB worst | function bench, extracted core |
| Phase margin, LNA, PGA, CMFB | at least 45 degrees | 114, 102 and 53 degrees worst | loop bench, extracted core |
| Start-up from a 0 V supply, from the end of a 5 us ramp | at most 20 us | 17.5 us worst (ss_cold) | startup bench, extracted core |
| Model midband gain against the transistors | within 0.5 dB | 0.018 dB worst (ss_cold) | model bench, model fitted from the block benches |
| Logic testbench failures and unknown outputs after reset | none | none | logic bench, RTL and gates in Icarus |
| Logic routing and DRC violations, worst slack | none, at least 0 ns | none, 99.73 ns setup and 0.11 ns hold | flow bench, stock OpenROAD flow on sky130hd |
| Start-up on 5 us, 1 ms and 10 ms ramps (rows of our own) | vbn overshoot at most 50 mV, peak supply at most twice the cal-state supply, ready after the bias settles | 0.80 mV, 1.42 times (ff_hot, 5 us), ready 2.6 us after the bias at the least (tt, 5 us) | startup bench, extracted core |
| Output 1 ms after fast settle (rows of our own) | within 20 mV, tone gain within 1 dB of before | 8.1 mV after a 50 mV pulse (tt), -11.9 mV after a 10 mV step (tt), gain within 0.06 dB | artifact bench, extracted core |
| vbn through fast settle (row of our own) | within 0.5 mV | 0.031 mV worst | artifact bench, extracted core |
| LNA current after a 100 mV supply step and fast settle (row of our own) | within 2% | 1.21% worst (ff_hot) | supply_step bench, extracted core |
| Gain at the 42, 48 and 54 dB steps (rows of our own) | nominal within 1.5 dB | 41.59 to 41.60, 47.59 to 47.60, 53.56 to 53.57 dB | ac bench, extracted core |
| Upper corner, lower corner at 0 and 70 C, noise at the lower steps (rows of our own) | at least 10 kHz, at most 10 Hz, at most 6 uVrms | 28.0 kHz (54 dB, ss_cold), 3.39 Hz (54 dB, ff_hot 70 C), 3.64 uVrms (ff_hot) | ac and noise benches, extracted core |
| PGA phase margin at 42 dB (row of our own) | at least 45 degrees | 107 degrees worst (ff_hot) | loop bench, extracted core |
| Gain of a 1 mVpp tone in transient at ss_cold, each step (rows of our own) | nominal within 1.5 dB | 41.59, 47.59, 53.56, 59.49 dB | step_tone bench, extracted core |
| Gain change from 60 to 42 dB in fast settle with the logic, en 50 ms after the supply, tt (rows of our own) | both gains within 1.5 dB, offset within 20 mV | 59.50 and 41.60 dB, 3.30 mV | gain_change bench, extracted core |
| Model gain at the lower steps against the transistors (row of our own) | within 0.5 dB | 0.010 dB worst (ss_cold) | model bench |
| Current balance of every released solution, PMOS against NMOS cascode at each LNA and PGA output, with every junction modelled (rows of our own) | within 0.1% of the branch current | 0.0039% worst (ss_cold, 70 C), 0 over the cmrr bench's 20 samples | ac, noise, cmrr and loop benches, extracted core |
| THD of a 30 Hz tone at each step's input range (rows of our own) | at most 1% | 0.81% worst at tt, 0.21% at ss_cold; 6.9 to 8.2% at 70 C, unmet and pending | lf_thd bench, extracted core |
| PGA release delay after fast settle (row of our own) | 12 to 21 us | 15.6 to 16.8 us | pga_release bench, PGA from its schematic |
| LNA block gain into the PGA (row of our own) | 34 dB within 1 dB | 33.65 to 33.67 dB | lna bench, extracted core |
| LNA open-loop gain, drawn core alone | at least 72 dB (row of our own) | 73.37 dB worst (ff_hot); `signoff run signoff/lna_core.toml` ends SIGNOFF PASS | lna bench, extracted core |

`signoff run signoff/dual.toml` in the same CI run ended SIGNOFF PASS on its 29 rows of our own, with lna_core extracted in both channels:

| Figure of dual | Limit | Result | Source |
|---|---|---|---|
| Each channel's gain, upper corner, lower corner at 0 and 70 C, noise | as for channel | 59.49 dB, 18.3 kHz (ss_cold), 5.05 Hz (ff_hot 70 C), 3.63 uVrms (ff_hot) worst, both channels alike | ac and noise benches of dual |
| Crosstalk at 1 kHz, each way | at most -60 dB | -209.5 dB worst over the corners, -196.7 dB worst over 20 mismatch samples at tt, -110.4 dB in transient with the logic at tt | ac, mismatch and function benches of dual |
| Each channel's LNA current after one search | within 10% of twice iref | -3.48 to +6.06% over 20 mismatch samples at tt, on new draws; -0.45 to +2.37% with the logic at the corners | mismatch and cal benches of dual |
| vbn error at each decision, shift at release and through fast settle | at most 0.4 mV, within 0.5 mV | 0.34 mV (ss_cold), 0.0005 mV, 0.003 mV worst | cal bench of dual, with the logic |
| Current balance of every released solution, both channels (rows of our own) | within 0.1% of the branch current | 0.0006% worst, over the corners and 20 mismatch samples | ac, noise and mismatch benches of dual |
| Start-up after a 5 us ramp | at most 20 us | 15.0 us worst (ss_cold) | startup bench of dual |
| Power of dual at 1.8 V, 27 C | at most 60 uW | 43.1 uW worst (ff process), 21.6 uW a channel | power bench of dual |

The drawn core (17,269 um2, `doc/lna_core.png`) passes the kit's KLayout DRC deck and Magic's full rules with no error, and its extraction matches the schematic in netgen. The sign-off plants seven faults in copies of the project, and each is caught: a PGA switch body on vss (row `pga_gate_offset_p_ss70`), a missing C2 unit in the LNA (row `lna_gain`, on the lna bench's gain), PGA switches left on cal, so that fast settle resets only the LNA (row `artifact_offset`), a dropped gate contact in the drawn core (LVS), a search that reads cmp before its synchroniser (row `logic_bench`), a gain word passed to the channel while the gates are released (row `logic_bench`), and, in dual, both PGAs fed from one bias line (row `pga_bias_a`, since neither crosstalk nor gain can see it; see `doc/design_notes.md`). `signoff/pending` lists what is not built or not met: the drawn PGA amplifier and comparator, the supply-range, edge-order and PSRR parts of the third release, and the distortion of a 30 Hz tone at 70 C (rows `lf_thd_42_70` to `lf_thd_60_70`, 6.9 to 8.2% against 1%), which stands unmet with three recorded attempts and so has no fault yet to guard a fix (see `doc/design_notes.md`, "Feedback paths at low frequency"). The design failures are in `doc/design_notes.md`, the review findings with the bench that covers each in `doc/design_review.rst`, and the block benches at the crossings of supply, temperature and passives in `doc/crossings.md`.

## Tools

The project needs ngspice (with d_cosim and OSDI), OpenVAF, Verilator, Icarus Verilog and Yosys for the logic testbenches, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout for the logic's flow, Python 3 with NumPy, pytest and gdstk, KLayout's Python module for the picture of the core, matplotlib for the datasheet plots, the model records and the demo's picture, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The Python packages install from PyPI with one command, which `.ci/run` also runs:

```
python3 -m pip install numpy pytest gdstk matplotlib
```

## Use

| Command | What it does |
|---|---|
| `make check` | builds the Verilator library for d_cosim, runs pytest, runs `signoff run` on each configuration in `signoff/` (the channel's on three quarters of the cores, dual's and the drawn core's in turn on three eighths), and prints `signoff/pending` |
| `make logic-test` | runs the logic testbench and the reset test in Icarus on the RTL and on a Yosys generic gate netlist, as the sign-off's logic bench does (a few seconds) |
| `make demo` | draws lna_core and runs the whole channel at typical: supply ramp, 50 ms with en low, calibration by the logic through d_cosim, and a 1 kHz tone (the function bench); it prints the run's figures and draws supply, cal, code and output tone into `build/demo/function_tt.png` (matplotlib) |
| `make input-range` | runs the lf_thd bench at typical at 1.8 V 27 C and at 1.6 V 70 C over eight tone amplitudes at 10 Hz, 30 Hz, 100 Hz, 1 kHz and 10 kHz, and prints each step's input range at 1% THD at each frequency, the worst over the band and the output swing there into `build/input_range/table.md` (outside CI) |
| `make artifact-record` | runs the artifact bench at typical without fast settle into `build/artifact_record`, the record of recovery without it in the datasheet (outside CI) |
| `make gmid` | regenerates the gm/ID tables in `gmid/` from ngspice sweeps |
| `make model` | compiles the channel's Verilog-A model with OpenVAF into `build/model/channel.osdi` (run by `make check` before the sign-off) |
| `make layout` | draws lna_core with gdstk into `build/gds/` (run by `make check` before the sign-off) |
| `make plot` | renders the drawn core to `doc/lna_core.png` with KLayout |
| `make dual-seeds` | runs dual's cal bench, the search with the logic, over 20 mismatch seeds at typical and writes its section of `doc/calibration.md`, failures too (outside CI) |
| `make device-mismatch` | prints one LNA side's input NMOS against the replica's over 80 mismatch samples at typical, the calibration error that these devices alone leave on a channel (outside CI) |
| `make cal-sweep` | runs the cal bench over 21 reference currents from 0.8 to 1.2 times 1.5 uA at each corner and writes `doc/calibration.md` (outside CI, about 45 minutes on 6 cores) |
| `make flow` | takes cal_sar through the stock OpenROAD flow on sky130hd at 1 MHz with the slow and fast cell libraries and a 5% derate into `build/flow`, and prints its routing and DRC violations, worst slack and power (the `flow` bench runs the same script) |
| `make records` | fits the model at each corner with the model bench, runs its distortion and noise records, and writes `doc/records.md` with two plots (outside CI, matplotlib) |
| `make runtime` | prints the run time of each bench from the run folders of the last sign-off runs in `build/signoff` (`clinicfront/runtime.py`) |
| `make figures` | draws the datasheet's gain, gain-step, noise and trim-code plots into `doc/` from the run folders of the last `signoff run signoff/channel.toml`, and prints the table of the specification's rows at each corner and the gain-step table (matplotlib) |
| `make crossings` | runs the block benches at ss 70 C 1.6 V, ff 0 C 2.0 V, ff 70 C 1.6 V and with the passives against the transistors, and writes `doc/crossings.md` (outside CI) |

CI runs `bash .ci/run`, which checks that the tools are on the path, installs NumPy, pytest, gdstk and matplotlib, calls `make check`, then runs `make demo` and checks that it wrote its picture, and prints its wall time and the CPU time of everything it ran. On a fresh clone of 94b9f4f with an empty HOME on 2026-12-24, on 8 cores, it took 33 min 31 s and 220 CPU-minutes (217 min 2 s user and 3 min 19 s system). `signoff run` ended SIGNOFF OPEN on the channel, whose only open rows are the four 70 C distortion rows in `signoff/pending` (rows 1646 s, five faults 216 s, on 6 cores), and SIGNOFF PASS on dual (rows 1334 s, its fault 100 s, on 3 cores) and on the drawn core (rows 145 s). The same run on 45a6d80 took 23 min 26 s and 150 CPU-minutes. The new benches (lf_thd and pga_release) add 475 s, and the machine ran slower that day: the ac bench at tt took 3 min 30 s before these changes and 3 min 31 s after them, run side by side. The cal bench did slow down with these changes, from 3 min 21 s to 6 min 28 s at ss_cold side by side, with the same number of time points. With either kind of well junction left out it took 4 min 25 s to 4 min 53 s, and with both left out 4 min 28 s, so the share of each is not yet resolved.

Each bench's time below is summed over its run folders, from the first file a run writes to its last, by `make runtime` (`python3 -m clinicfront.runtime build/signoff`) after that run. ngspice runs on one thread, so a run's time is its CPU time while it has a core to itself. The channel's six runs and dual's three shared 8 cores while both configurations ran, so those times read up to an eighth high. The faults' runs are not in the table, and `channel.sim.function` is the demo's run.

| Configuration | Bench | Runs | Seconds |
|---|---|---|---|
| channel | ac | 37 | 1700 |
| channel | cmrr | 20 | 1160 |
| channel | cal | 3 | 915 |
| channel | model | 3 | 856 |
| channel | startup | 12 | 734 |
| channel | noise | 15 | 715 |
| channel | loop | 6 | 696 |
| channel | function | 3 | 659 |
| channel | lf_thd | 5 | 471 |
| channel | power | 3 | 426 |
| channel | artifact | 6 | 343 |
| channel | bias | 3 | 241 |
| channel | step_tone | 4 | 234 |
| channel | lna | 3 | 233 |
| channel | flow | 1 | 115 |
| channel | gain_change | 1 | 113 |
| channel | supply_step | 3 | 98 |
| channel | hold | 1 | 46 |
| channel | logic | 1 | 9 |
| channel | pga | 4 | 5 |
| channel | pga_release | 3 | 4 |
| channel.sim.function | function | 1 | 130 |
| dual | mismatch | 20 | 1424 |
| dual | cal | 3 | 906 |
| dual | ac | 9 | 667 |
| dual | noise | 3 | 270 |
| dual | function | 1 | 181 |
| dual | power | 3 | 108 |
| dual | startup | 3 | 94 |
| lna_core | lna | 3 | 310 |
| channel | all rows | 137 | 9775 |
| channel.sim.function | all rows | 1 | 130 |
| dual | all rows | 42 | 3649 |
| lna_core | all rows | 3 | 310 |

The time went into operating points, and `doc/design_notes.md` ("Operating points in the sign-off benches", "Model bench runs") gives what changed and the figures that moved with it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `channel.spice` and `dual.spice` are the two tops |
| `model/` | `channel.va`, the Verilog-A model of the calibrated signal path |
| `rtl/` | `cal_sar.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks: the channel benches (ac, noise, cmrr, cal, power, function, startup, loop, hold, artifact, supply_step, step_tone, gain_change), the dual benches (`dual_*.sp`), their shared harnesses and control blocks, and the block benches (lna, pga, bias, comp) |
| `clinicfront/` | `measure.py`, the band-edge, noise, CMRR, sine-fit and current-balance code that the benches run as post scripts, the model bench with its fitting code, the model records, `printed.py`, which reads the figures that `signoff sim` prints for the sweeps and the records, `figures.py`, which makes the datasheet's plots and tables, `input_range.py`, which finds each gain step's input range, `demo.py`, which draws the demo's picture, and `runtime.py`, which sums each bench's run time from the run folders |
| `gmid/` | the gm/ID generator and the tables it wrote |
| `layout/` | `lna_core.py`, the gdstk drawing of the LNA core, and `plot.py`, which renders it |
| `sweeps/` | the calibration sweep, dual's 20-seed search and the crossings run, with the configuration of the passive corners |
| `tb/` | the self-checking testbench of cal_sar with its comparator and DAC model, the reset test, and the script that runs both as the logic bench |
| `tests/` | pytest cases of the measurement code, and `faults/`, the deliberate test bugs that the sign-off plants in a copy |
| `flow/` | `run.py`, which runs the stock OpenROAD flow and reads its reports, and the flow configuration and SDC of cal_sar |
| `signoff/` | the locked limits copy, the channel configuration and the dual configuration (kind models), the drawn core's configuration (kind analog) and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the calibration sweep, crossings and model records, and the plots |
