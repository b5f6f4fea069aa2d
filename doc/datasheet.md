# clinicfront neural recording channel

clinicfront is a fully differential recording channel for neural signals on SKY130. It takes two electrode inputs and drives an on-chip ADC, loaded by 2 pF on each output, with 42, 48, 54 or 60 dB of gain over 10 Hz to 10 kHz, at 3.3 uVrms of input noise and 25 uW. A current-reuse inverter LNA (34 dB) feeds a folded-cascode PGA (8 to 26 dB in 6 dB steps). Every bias and feedback resistor is a pseudo-resistor, which the channel shorts while it calibrates. At power-up the calibration logic trims the LNA's bias with an 8-bit DAC until a half-size replica of one LNA side carries the reference current, so noise and bandwidth hold from 0 to 70 C and from 1.6 to 2.0 V.

The channel comes as two parts. `channel` is the analog macro (`spice/channel.spice` with its blocks, lna_core drawn in `layout/lna_core.py`), and `cal_sar` is the calibration logic (`rtl/cal_sar.sv`), which goes through the standard-cell flow. A Verilog-A model of the calibrated signal path (`model/channel.va`) stands in for the channel in long system simulations.

![Drawn LNA core, 17,269 um2](lna_core.png)

## Pins

| channel pin | Direction | Description |
|---|---|---|
| inp, inn | input | electrode inputs, AC coupled through 10 pF on each LNA gate |
| outp, outn | output | differential output, common mode near 0.7 V, for a 2 pF load on each side, connected at all times |
| iref | input | reference current of 1.5 uA into the channel, from vdd, already up as the supply ramps: full once the supply gives the pin about 0.15 V of headroom |
| d0 to d7 | input | bias code from cal_sar, d7 the most significant bit |
| cal | input | high while calibrating: replica, comparator and the follower's extra segments on |
| short | input | high closes the LNA and PGA shorting switches, during calibration and fast settle |
| gain0, gain1 | input | PGA gain step from cal_sar, gain1 the more significant bit |
| cmp | output | high when the replica current exceeds iref, valid while cal is high |
| ready | output | high once the bias is valid |
| vdd, vss | supply | 1.6 to 2.0 V |

| cal_sar pin | Direction | Description |
|---|---|---|
| clk | input | 1 MHz clock, needed only while cal is high |
| en | input | low resets the logic at once, and a rising edge starts a calibration on the clock |
| ready | input | from the channel, low holds the logic in reset as en does |
| cmp | input | comparator decision, taken through a two-flop synchroniser |
| settle | input | high closes the signal path's switches once the code is held (fast settle) |
| gain_in[1:0] | input | requested gain step, 00 for 42 dB to 11 for 60 dB |
| code[7:0] | output | 128 in reset, then the search result, held until en or ready falls |
| cal | output | high in reset and for the 40 cycles of the calibration |
| short | output | high while cal is high or settle is high |
| done | output | high while the code is held |
| gain[1:0] | output | the gain step, which follows gain_in while short is high and holds while short is low |

cal_sar's code, cal, short and gain drive the channel's d0 to d7, cal, short, gain0 and gain1 through buffers of the standard-cell library, and the channel's cmp and ready go back to cal_sar, ready through a buffer of the same library.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.6 to 2.0 V, from any ramp of 5 us to 10 ms |
| Temperature | 0 to 70 C |
| Reference current iref | 1.5 uA, reached as soon as the supply gives the pin about 0.15 V of headroom during the ramp, as from a reference that is already up; the calibration holds within 10% from 1.2 to 1.8 uA |
| Clock | 1 MHz with edges of 5 ns or less |
| Load | 2 pF on each output, connected at all times |
| Electrode | 10 kohm in series with 1 nF parallel to 10 Mohm, on each input |
| Wait from the supply's final value to the rising en | at least 50 ms |
| Fast settle, settle high | at least 10 us |
| Common-mode interference at the electrodes | below 5 mV peak |

The wait before en is five time constants of the electrode. While en is low the switches are closed and the supply's rise charges both C1 arrays of each side through the electrode, about 15 pC, which is a 15 mV common-mode step on a 1 nF electrode. Released before that step has decayed, the pseudo-differential LNA would amplify its tail by 50 and clip its outputs. An electrode with a longer time constant needs a wait of five of its own time constants.

The PGA is compensated by its load: with the outputs unloaded its common-mode loop is close to oscillation, so an ADC that disconnects its sampling capacitors between samples needs a fixed capacitor beside them.

## Power-up

The reference diode takes iref on its own, and the follower's lines stay off until the reference is up, so the bias comes up from any supply ramp without a surge. With iref already up as the supply ramps, the channel raises `ready` once the bias has settled, on any ramp of 5 us to 10 ms. cal_sar holds its reset while `ready` is low, whatever en does, so with such a reference a search never starts on an unsettled bias, and its outputs sit at code 128 with cal and short high from the first moment of power-up. If en is already high when `ready` rises, the search starts on the clock.

A reference that only reaches its value as the supply rises can let `ready` rise before the bias has settled, on ramps of 1 ms and longer at ff and 2.0 V. A search that en already allows then runs on the ramp and ends far from its trim. en must therefore rise only once the supply has reached its final value, and for the specified electrode at least 50 ms after it, so that the electrode charge has also decayed. The transient benches feed iref only from a reference that is already up, 95% of 1.5 uA at 0.15 V of headroom and 99% at 0.23 V (`benches/logic_drive.inc`).

On each ramp `ready` rises after vbn, vcn, vocm and vdd minus vcp have all settled within 1% of their final values. The figures come from the startup bench in `signoff run signoff/channel.toml` on 2026-12-23, with en held low, lna_core extracted and every other block from its schematic.

| Supply ramp | vbn overshoot, mV | Peak supply against the cal-state supply | ready after the bias settled | Limit |
|---|---|---|---|---|
| 5 us | 0.55, 0.55, 0.51 | 1.17, 1.07, 1.42 | 2.6, 2.6, 2.7 us | 50 mV, 2, after |
| 1 ms | 0.74, 0.67, 0.80 | 1.16, 1.09, 1.24 | 0.54, 0.67, 0.44 ms | 50 mV, 2, after |
| 10 ms | 0.69, 0.66, 0.13 | 1.01, 1.07, 1.00 | 3.1, 4.8, 1.7 ms | 50 mV, 2, after |

Each cell gives tt, ss_cold and ff_hot in that order. On the 5 us ramp `ready` rises 16.0, 21.7 and 18.5 us after the ramp starts. On the 10 ms ramp it rises 1.49 and 4.37 ms after the ramp ends at tt and ss_cold, and at ff_hot 0.71 ms before the ramp ends, 1.71 ms after the bias has settled (`signoff sim signoff/channel.toml startup --at tramp=1e-2` on 2026-12-24, lna_core extracted).

## Calibration sequence

1. Apply vdd with iref already up and en low. cal_sar holds code 128 with cal and short high from the start, so the shorting switches are closed, and the bias settles within 18 us after a 5 us ramp (start-up row under "Characteristics").
2. Keep en low until the supply has reached its final value and for at least 50 ms after that, then raise it. The clock must run from then on.
3. The logic leaves reset on the second clock edge after both en and `ready` are high, and runs an MSB-first search, four cycles a bit. Each trial bit is kept when cmp, sampled two cycles after the code change, is low.
4. Eight cycles settle the LNA at the final code. Cal falls at cycle 40, the switches open, the replica and comparator turn off, and done rises.
5. The code is held while en and `ready` stay high, and the clock may stop. To calibrate again, take en low and raise it again.

## Characteristics

All figures come from `signoff run signoff/channel.toml` in CI's run on 94b9f4f on 2026-12-24, which ended SIGNOFF OPEN with only the four rows of low-frequency distortion at 70 C open (see "Gain steps"). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low). The transistor rows simulate lna_core extracted from its drawing by Magic with wiring capacitance, and every other block from its schematic with estimated wire loads. The table gives the worst figure at each corner, printed by `make figures` from the run's folders.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 58.5 to 61.5 dB | 59.50 | 59.49 | 59.49 | ac bench, extracted core |
| Input noise, 10 Hz to 10 kHz | at most 6 uVrms | 3.33 | 3.14 | 3.64 | noise bench, extracted core |
| Upper -3 dB corner into 2 pF | at least 10 kHz | 19.5 | 18.2 | 20.5 | ac bench, extracted core |
| Lower -3 dB corner, worst of 0, 27 and 70 C | at most 10 Hz | 4.37 | 3.81 | 5.05 | ac bench, extracted core |
| Replica current against iref after calibration | within 10% | 0.02 | 1.62 | 0.55 | cal bench with the logic, extracted core |
| CMRR at 1 kHz, worst of 20 mismatch samples | at least 50 dB | 59.4 | | | cmrr bench, extracted core |
| Supply power at 1.8 V and 27 C | at most 30 uW | 24.4 | 24.2 | 24.7 | power bench with the logic, extracted core |
| Gain of a 1 kHz tone after power-up and calibration | 58.5 to 61.5 dB | 59.48 | 59.48 | 59.51 | function bench with the logic, extracted core |
| LNA loop phase margin | at least 45 degrees | 115 | 116 | 113 | loop bench, extracted core |
| PGA loop phase margin | at least 45 degrees | 102 | 102 | 102 | loop bench, extracted core |
| PGA common-mode loop phase margin | at least 45 degrees | 55.5 | 57.1 | 53.5 | loop bench, extracted core |
| Bias and output common mode settled after a 5 us supply ramp from 0 V, counted from the end of the ramp | at most 20 us | 11.1 | 17.5 | 8.4 | startup bench, extracted core |
| Model midband gain against the transistors | within 0.5 dB | 0.014 | 0.018 | 0.008 | model bench, model against extracted core |
| Logic testbench failures | 0 | 0 | | | logic bench, RTL and gates in Icarus |
| Unknown logic outputs after reset | 0 | 0 | | | logic bench, RTL and gates in Icarus |
| Routing and DRC violations of the logic | 0 | 0 | | | flow bench, OpenROAD |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 99.73 | | | flow bench, OpenROAD |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.11 | | | flow bench, OpenROAD |
| Input noise at typical (stretch) | at most 4 uVrms | 3.33 | | | noise bench, extracted core |
| Lower corner at typical (stretch) | at most 1 Hz | 0.060 | | | ac bench, extracted core |

The lower corner moves about a hundredfold over the corners with the pseudo-resistors, from 0.016 Hz at ss_cold to 5.05 Hz at ff_hot and 70 C. The small-signal benches solve at a gmin of 1e-14 S, which parallels the pseudo-resistors, so below 27 C the lower corner reads high, on the safe side. ngspice's devices are silent in transient, so the noise figures come from `.noise` in the calibrated state with the switches open, and the source's own noise excluded.

The logic's own power is 2.17 uW, the larger of the flow's two corners (ss, 1.60 V, 100 C), with the clock at 1 MHz and the inputs at 0.1 transitions a cycle. It adds to the 24.4 uW of the transistors at tt, which the power bench measures without it because d_cosim draws no supply current. With the clock stopped after calibration the logic draws only its leakage.

## Curves

![Differential gain against frequency at the three corners](gain.png)

![Input-referred noise density at the three corners](noise.png)

![Trim code found by the logic at each corner](trim_code.png)

The plots are drawn from the same run by `make figures`. The trim code stays inside the range of 16 to 239 with room for the reference and mismatch. Over iref from 1.2 to 1.8 uA it spans 86 to 167 over the three corners, and the calibration error stays within 2.68% (`doc/calibration.md`, `make cal-sweep` on 2026-12-23 with the present bias blocks).

## Gain steps

The PGA's feedback capacitor C4 is an array of eight 200 fF units on each side, one fixed and three groups of 1, 2 and 4 units, against 20 units of C3. The gain word selects how many of them close the loop from the output. An unselected unit keeps its plate on the PGA gate and has its other plate on vocm, so the gate always carries the same capacitance and no switch touches it. While `short` is high every unit's plate follows the output, so vocm carries none of them as the outputs come up at power-up, and the unselected plates move to vocm as `short` falls, while the PGA's own switches are still closed. The switches are transmission gates of low-threshold devices with their bodies on the node that they drive, which conduct over the whole output swing at 1.6 V.

| gain[1:0] | C4 units | PGA gain | Channel gain |
|---|---|---|---|
| 00 | 8 | 8 dB | 42 dB |
| 01 | 4 | 14 dB | 48 dB |
| 10 | 2 | 20 dB | 54 dB |
| 11 | 1 | 26 dB | 60 dB, the default |

cal_sar takes gain_in into gain only while `short` is high, so a new step takes effect at the next calibration or fast settle, while the PGA's gates are tied to their outputs. Each bit is latched on its own, so gain_in must be steady as `short` falls. At 60 dB the seven unselected units lower the PGA's feedback factor from 1/21 to 1/28, which is carried into the 60 dB rows above. The PGA's input noise is the same at every step, because the gate capacitance is.

The figures below come from the same sign-off run as the characteristics above, with lna_core extracted. Each cell gives tt, ss_cold and ff_hot in that order, and the lower corner is the worst of 0 and 70 C.

| Step | Gain, dB | Upper corner, kHz | Lower corner at 0 and 70 C, Hz | Noise, uVrms |
|---|---|---|---|---|
| 42 dB | 41.60, 41.59, 41.60 | 49.6, 46.4, 52.0 | 2.06, 1.79, 2.39 | 3.33, 3.14, 3.64 |
| 48 dB | 47.60, 47.59, 47.60 | 40.8, 38.0, 42.9 | 2.29, 1.99, 2.66 | 3.33, 3.14, 3.64 |
| 54 dB | 53.57, 53.56, 53.57 | 30.0, 28.0, 31.6 | 2.93, 2.55, 3.39 | 3.33, 3.14, 3.64 |
| 60 dB | 59.50, 59.49, 59.49 | 19.6, 18.3, 20.5 | 4.37, 3.81, 5.05 | 3.33, 3.14, 3.64 |

The limits are those of the 60 dB step, each step's gain within 1.5 dB of its nominal value. The PGA loop keeps 107 to 110 degrees of phase margin at 42 dB, where its feedback factor is largest. The model's gain at each step lies within 0.018 dB of the transistors'. At ss_cold a 1 mVpp tone in transient reads 41.59, 47.59, 53.56 and 59.49 dB at the four steps (step_tone bench). In the gain_change bench the logic powers up, en rises 50 ms after the supply as in the power-up sequence, and the channel calibrates at 60 dB with a 0.625 mVpp tone. gain_in then moves to 42 dB, and a 10 us fast settle takes it. At tt, ss_cold and ff_hot the tone reads 59.49, 59.49 and 59.48 dB before the change, the output reads 3.06, 3.43 and -0.57 mV of offset 1 ms after fast settle, and a 6.8 mVpp tone reads 41.60, 41.59 and 41.60 dB (`signoff sim signoff/channel.toml gain_change` on 2026-12-24).

![Differential gain of the four steps at tt](gain_steps.png)

The input range of each step is the differential tone amplitude at 1% THD, worst over 10 Hz to 10 kHz. `make input-range` found it on 2026-12-24 with the lf_thd bench at the tt process, with lna_core extracted and the PGA from its schematic, which drives the LNA through matched electrodes into the PGA as in the channel, over eight amplitudes at each of five frequencies. Each entry is in mVpp, "over" where the largest amplitude of the sweep stayed under 1%.

| Step | Condition | 10 Hz | 30 Hz | 100 Hz | 1 kHz | 10 kHz | Input range | Output there |
|---|---|---|---|---|---|---|---|---|
| 42 dB | 1.8 V, 27 C | 9.08 | 10.7 | 12.1 | over 12.8 | over 12.8 | 9.08 mVpp | 1.10 Vpp |
| 42 dB | 1.6 V, 70 C | 3.52 | 5.07 | 6.98 | 10.6 | over 12.8 | 3.52 mVpp | 0.42 Vpp |
| 48 dB | 1.8 V, 27 C | 4.11 | 4.76 | over 5.51 | over 5.51 | over 5.51 | 4.11 mVpp | 1.00 Vpp |
| 48 dB | 1.6 V, 70 C | 1.56 | 2.24 | 3.11 | 4.75 | over 5.51 | 1.56 mVpp | 0.37 Vpp |
| 54 dB | 1.8 V, 27 C | 1.82 | 2.11 | 2.38 | over 2.46 | over 2.46 | 1.82 mVpp | 0.88 Vpp |
| 54 dB | 1.6 V, 70 C | 0.627 | 0.92 | 1.32 | 2.12 | over 2.46 | 0.627 mVpp | 0.29 Vpp |
| 60 dB | 1.8 V, 27 C | 0.815 | 0.956 | 1.08 | over 1.15 | over 1.15 | 0.815 mVpp | 0.78 Vpp |
| 60 dB | 1.6 V, 70 C | 0.251 | 0.368 | 0.551 | 0.942 | over 1.15 | 0.251 mVpp | 0.21 Vpp |

The output figures are differential peak-to-peak. At 1 kHz the ranges agree with the whole channel's step_tone bench, which read 13.6, 5.66, 2.61 and 1.25 mVpp at 1.8 V and 27 C, and 10.2, 4.41, 1.97 and 0.92 mVpp at 1.6 V and 70 C (`make input-range` on 2026-12-23). Below 1 kHz the range falls, most at 70 C, to about a third of the 1 kHz figure at 10 Hz. There the feedback current across C4 and C2 flows mostly through the junctions on each amplifier's gate node, which are linear over a few tens of millivolts only, and C4 carries less of the current as the frequency falls. Local field potentials at 70 C therefore need a lower step than the 1 kHz ranges suggest. The rows on a 30 Hz tone at each step's 1 kHz range (lf_thd bench) pass at tt and ss_cold, with 0.81% at most, and read 6.9 to 8.2% at 70 C, so they stand unmet in `signoff/pending`. `doc/design_notes.md` ("Feedback paths at low frequency") gives the analysis and the attempts.

## Fast settle

A stimulation pulse or an electrode-offset step drives the channel's outputs into the rails, and while they clip the pseudo-resistors pump charge onto the released gates. Those gates then drain through 1e13 to 1e15 ohm, so without help the channel stays blind for seconds. Fast settle closes the signal path's switches again with the code held, which ties every LNA gate to vbn or to its own output through a few kohm, and every PGA gate to its output. No search runs, and the clock may be stopped.

Raise `settle` on cal_sar once the event is over, for at least 10 us, and lower it again. cal_sar passes it straight to `short`, without the clock. The LNA's switches open as `short` falls, and the PGA's switches 16 us later (16.3 us at tt, 16.8 us at ss_cold and 15.6 us at ff_hot, pga_release bench, 2026-12-24). Closing the LNA's switches moves its gates, and C1 hands that charge to the electrode, which gives it back through its own series resistance and capacitance over some tens of microseconds. The PGA's reset takes up what the LNA's outputs move meanwhile. The follower stays in its released mode, and vbn moves by less than 0.1 mV.

The input present as the PGA's switches open, 16 us after `settle` falls, is stored as the new zero. A signal at that instant therefore shows at the output as an offset of the gain times its value, which decays only with the channel's lower corner. The artifact bench ends fast settle as its test tone crosses zero for that reason, and the tone's movement over the PGA's delay still accounts for about 5 mV of the offsets below. The electrode's own slow recovery after a pulse, through its 10 Mohm and 1 nF, still reaches the output for a few milliseconds.

The figures below come from the artifact and supply_step benches in CI's `signoff run signoff/channel.toml` on 94b9f4f on 2026-12-24, with lna_core extracted and every other block from its schematic. The artifact bench calibrates the channel, releases it with a 100 uVpp tone at 1 kHz, applies the event at 5 ms through the electrodes, and raises fast settle for 10 us from 0.1 ms after the pulse ends.

| Event | Output offset 1 ms after fast settle, mV | Tone gain 2 to 6 ms after, against before, dB | Limit |
|---|---|---|---|
| 50 mV differential pulse, 0.5 ms | 8.1, 7.3, 6.9 | 0.002, 0.002, -0.052 | 20 mV, 1 dB |
| 10 mV differential electrode-offset step | -11.9, -10.4, -9.0 | -0.001, -0.001, -0.055 | 20 mV, 1 dB |
| vdd step of 100 mV in 10 us (LNA current 1 ms after fast settle) | 0.14, 1.07, 1.21% | | 2% |

Each cell gives tt, ss_cold and ff_hot in that order. vbn moves by -0.008, 0.031 and -0.027 mV through fast settle (limit 0.5 mV). The supply steps toward the middle of the supply range, down at tt and ff_hot and up at ss_cold, and fast settle starts 0.1 ms after it. The supply-step figures read the LNA's PMOS cascodes.

Without fast settle the same bench at tt reads an output offset of -753 mV at the same instant after the pulse, with the tone's gain 2.9 dB low because the outputs still clip, and -382 mV after the step (`make artifact-record`, run on 2026-12-23 with the design above). The channel then recovers only through its pseudo-resistors, over seconds.

## Dual

`dual` (`spice/dual.spice`) places two signal paths, each an lna and a pga, on one bias_dac, one cal_comp and bias_casc with a second PGA bias sink and vocm source (`spice/bias_casc_dual.spice`). Both LNAs take the same vbn, vcn and vcp, each PGA has its own bias line and vocm, and both channels share `short`, `cal` and the gain word, so one cal_sar drives both as it drives channel. One search trims both channels: the replica is still half of one LNA side. The follower is the channel's with its parameter `lnas` at 2, which doubles its first stage, Miller capacitor and output segments and halves its zero resistor for the doubled load on vbn.

| dual pin | Direction | Description |
|---|---|---|
| inpa, inna, inpb, innb | input | electrode inputs of channel a and channel b |
| outpa, outna, outpb, outnb | output | differential outputs of channel a and channel b, each for a 2 pF load on each side, connected at all times |
| iref, d0 to d7, cal, short, gain0, gain1 | input | as on channel, shared by both channels |
| cmp, ready | output | as on channel |
| vdd, vss | supply | 1.6 to 2.0 V |

The figures below come from `signoff run signoff/dual.toml` on 2026-12-23, which ended SIGNOFF PASS (26 of 26 rows, and the planted fault caught), with lna_core extracted in both channels and every other block from its schematic. Each cell gives tt, ss_cold and ff_hot in that order, and both channels read the same to the digits shown.

| Figure | Each channel | Limit |
|---|---|---|
| Midband gain, dB | 59.50, 59.49, 59.49 | 60 within 1.5 |
| Upper corner, kHz | 19.6, 18.3, 20.6 | at least 10 |
| Lower corner at 0 and 70 C, Hz | 4.37, 3.81, 5.05 | at most 10 |
| Input noise, uVrms | 3.33, 3.13, 3.63 | at most 6 |
| Crosstalk at 1 kHz, either way, dB | -210.7, -211.5, -209.5 | at most -60 |
| LNA side current after the search with the logic, against twice iref, % | -0.45, 1.33, 2.37 | within 10 |
| Power of dual at 1.8 V and 27 C, uW (half a channel) | 42.1, 41.8, 43.1 (21.0, 20.9, 21.6) | at most 60 |
| Start-up after a 5 us ramp, us | 11.8, 15.0, 9.1 | at most 20 |

vbn settles to 0.21, 0.34 and 0.05 mV at each decision with both LNAs on it (limit 0.4 mV), and moves by less than 0.001 mV at release and 0.003 mV through fast settle (limit 0.5 mV). The power is the released operating point after the control-block search. For channel at tt, the power bench, which runs the logic in transient and averages over 1 ms after release, reads 24.40 uW, and the same operating point 24.36 uW (`signoff sim` of the power and ac benches on 2026-12-23).

Crosstalk is the idle channel's output referred to its input, over a differential drive on the other channel through both channels' electrodes. Each channel's two sides move the shared vbn, vcn and vcp in opposite directions, so the coupling cancels: without mismatch the figures are the simulator's floor. Over 20 mismatch samples at tt the worst is -196.9 dB from a to b and -196.1 dB from b to a. In transient with the logic at tt, a 1 mVpp 1 kHz tone on channel a reads 59.32 dB of gain, and channel b's output carries it at -110.3 dB against channel a's, the floor of that run's fit.

Each channel's trim spread over 20 mismatch samples at tt, from the control-block search, is -3.01 to +1.50% on channel a and -2.93 to +1.76% on channel b, against 10%. The same search with the logic over 20 seeds at tt is recorded in `doc/calibration.md` (`make dual-seeds`).

## Model

`model/channel.va` holds the differential gain, a first-order lower corner, the LNA and PGA poles, an input offset, the input noise density as a white floor with a 1/f corner, and a soft output limit at the PGA's swing. Its parameters are fitted at each corner from the lna and pga block benches by the model bench, which then compares the model with the transistor channel in the same run.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, dB | 59.51 | 59.51 | 59.51 |
| f_low, Hz | 0.062 | 0.017 | 5.17 |
| f_lna, kHz | 110.4 | 105.8 | 110.2 |
| f_pga, kHz | 24.1 | 22.2 | 25.7 |
| en_white, nV/rtHz | 24.6 | 22.6 | 28.0 |
| f_corner, Hz | 1175 | 1314 | 1008 |
| swing, V differential | 1.03 | 1.17 | 0.79 |

The model's upper corner is within 2.8% of the transistors', its lower corner within 3.1% and its integrated noise within 0.6%. Its distortion and a long noise record are in `doc/records.md`. The soft limit bends early, so the model overstates distortion below about half the swing.
