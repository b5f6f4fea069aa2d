# Design notes

Failures met during design, each with its cause and fix. Figures name the bench that printed them (`signoff sim signoff/channel.toml BENCH --corner CORNER`).

## Verilator warnings stop vlnggen

`ngspice vlnggen` runs Verilator with warnings as errors. Integer local parameters compared against the 6-bit cycle counter raised WIDTHEXPAND and stopped the build. The parameters are now 6-bit constants. ngspice also read the Verilator flags after `vlnggen` as its own options and logged them as invalid, so the Makefile passes them after `--`.

## cal_sar under d_cosim read all zero

A digital-only deck read every output of the logic at 0 V. d_cosim fills a vector port from its most significant bit, and the instance listed clk, en and cmp least significant first, so the clock reached the cmp port and the reset synchroniser never released. The benches now list `[dcmp den dclock]` and `[ddone dcal dd7 ... dd0]`. The cal bench at tt shows cal falling 41 us after en.

## Supply ramp stops on the reference source

The transient benches stopped at about 0.36 us into the supply ramp with a timestep too small on a node of bias_casc. An ideal 1.5 uA source into iref drives the reference diode's node far above the ramping supply while vcn is still near 0 V and the cascode is off. A real reference cannot leave its compliance, so the benches feed iref from a source whose current falls to zero as its headroom goes (`Blgref` in `benches/channel_logic.inc`). The ramp then completes at every corner.

## What the default gmin does to the ac bench

The ac bench at tt was run once by hand with `gmin=1e-18` taken out of its deck, so that ngspice's default of 1e-12 S sat across every junction. The gain read 59.55 dB either way and the released gates stayed within 0.02 mV of their cal-state voltages, because the released solve starts from them. The lower corner read 1.80 Hz against 0.042 Hz, since gmin then conducts far more than the pseudo-resistors. Every configuration sets `gmin=1e-18`, and the benches that raise it to 1e-14 S are listed under "Operating points at 0 C".

## Released current against the cal state

A false released operating point shows as a wrong supply current, but the total supply is no test, because cal switches off the comparator and most of the follower current (24.4 uA with cal high against 13.6 uA released at tt, ac bench in the CI run of 2026-12-23). The small-signal benches therefore compare the current of the LNA sides, the PGA sinks and the CMFB loads, which cal does not switch, between the cal state and the released solve (`core_shift_pct`).

## Clock edges dominate the long transients

With the clock running through the whole function bench, its edges set the timestep and 3.5 ms of tone would take about 20 minutes a corner. The logic holds its code with the clock stopped, so the transient benches give the clock 60 cycles, enough for the 40-cycle calibration after en is synchronised. The function bench then takes about 20 s at tt.

## PGA switch bodies and wells

With the switch bodies on vss, the drain junction of each switch on a released gate pulled the PGA gates low, and the second pseudo-resistor's well on the floating midpoint leaked into it (81 mV at tt, 123 mV at ff_hot, 149 mV at ss 70 C, pga bench). Every well of a feedback path and each switch body now sit on the driven output, and the gates sit within 0.3 mV of the outputs at every corner. The kit's p-well to deep n-well diode from the output to vdd was tried then and gave a false cal-state solution with no warning (outputs at 0.28 V). It is now in place, in the form described under "Junctions of the isolated p-wells".

The price is the lower corner at 70 C. The zero-bias junctions of the gate-side pseudo-resistor and the switch now sit across C4 and conduct about 2e-12 S there, so the PGA's feedback resistance falls to about 1.9e11 ohm and its own lower corner to 4.2 Hz at ff_hot (pga bench), against the 6e11 ohm planned. The channel's lower corner still meets 10 Hz. A bootstrapped well or a gate-side segment with less diffusion would recover it.

## Comparator node swinging rail to rail

The first comparator let its high-impedance node swing to the rails. The mirror cascodes then fell into triode, and the large mirror drains had to recharge from tens of nA, so a 2% imbalance took 2.5 us or more to flip cmp. Two small source followers driven from the first gate's output now hold the node within about 0.3 V of that gate's threshold, and the flip takes about 0.25 us at every corner (comp bench). A low-threshold PMOS follower was needed at ss_cold, where the standard one left the node at 0.93 V.

## Replica gate switch stalls at ss_cold

A PMOS switch between the replica's output and its PMOS gate had too little gate drive at 1.6 V, where the output sits near 0.8 V, so the output fell to 0.03 V and cmp never flipped. The replica gate is now tied straight to its output, as the closed LNA switch ties the real one, and the replica is turned off through its cascode gates, which carry no current, with a pull-up on the PMOS gate. No switch sits in its source path, which would break the copy of the LNA side.

## Comparator off current

The minimum-length PMOS of the comparator's second gate leaked 10 nA at ff_hot with cal low. Length 0.5 um brings it to 0.02 nA (comp bench).

## Released solve at ss_cold in the loop bench

With `abstol=1e-17` the loop bench's released LNA never converged at ss_cold and fell back to a transient op (supply 139.5 uA against 10.2 uA). KLU and a smaller pivot tolerance did not help. At `abstol=1e-16` it converges with the gates within 0.3 mV of their cal-state voltages, which matches runs with gmin raised to 1e-17 and 1e-16.

## Logic outputs undefined before the first edge

Verilator starts every flop at zero and evaluates an asynchronous reset only on an edge. With en low from power-up and the clock still off, as in the startup bench, no edge came, so the logic drove code 0 with cal low while the supply ramped. In silicon the reset is level-sensitive and the flops would sit at 128 with cal high. The logic now shows its reset values on its outputs while the reset synchroniser holds it, so code and cal are defined from power-up in simulation too.

Icarus showed the same hole once more. With en low from time zero and no edge on any input, run itself stayed unknown, and `code = run ? code_q : 128` passed the unknown through to all ten output bits, in the RTL and in the Yosys gate netlist alike (reset test, 810 unknown bits over 81 checks). The outputs are now gated by `en & run`, which changes nothing for any 0/1 state, and the reset test keeps an instance whose inputs never move. The new path from en to the outputs then read -101 ns of setup slack in the flow, because the 100 ns bound on en was charged with the outputs' 200 ns output delay. A falling en forces the outputs at once and a rising en reaches them only through run, so the SDC leaves that direct path untimed, and the flow reads 99.46 ns of setup slack (`signoff sim signoff/channel.toml flow`).

## Operating points at 0 C

At tt and ff 0 C the small-signal benches fail their gmin and source stepping, and the transient op that ngspice falls back on lands on a false point. At tt 0 C even the cal-state solve went wrong (vcn 0.56 V, vbn 0.11 V, 195 uA from the supply), with a singular iref node: with vcn at zero the reference cascode is off and the node has no conductance but the junctions at 1e-18 S. A 1 Gohm output resistance on the bench's reference source (0.09% of its current) let that cal-state solve converge by gmin stepping, but the released solve at ss_cold then failed where it had converged before, so the small-signal harness keeps the plain source and the transient harness, where it helps the ramp, keeps the resistor. A tighter current tolerance set from the control block changed nothing. Further attempts, each on the ac deck at tt 0 C or ss_cold:

| Attempt | Result |
|---|---|
| Search by `alter` of the code sources, with no `reset` | the search converges at tt 0 C (code 112), but the cal-state solve at that code still fails from a fresh start |
| Seeds written as numbers instead of `{ns_*}` parameters | after `reset`, parameter seeds fail where the same values written as numbers converge in the cal state; the released state needs seeds that follow the corner, so numbers cannot serve |
| `itl1` raised from 500 to 5000 | no change |
| `rshunt=1e20` (1e-5 of a pseudo-resistor's conductance) | no change |
| `optran 0 0 0 1u 200u 0` with `.ic` on the released nodes | converges to a false point: LNA current 90% low |

The homotopies that ngspice offers (gmin stepping, source stepping, a transient from power-up) all start from a circuit without bias and reach the released gates only through leakage that takes hours at 0 C, and a plain Newton solve from seeds fails once the released gates hang on 1e15 ohm. With the core extracted, the released solve at ss_cold fails too, where the schematic converged by a narrow margin. Stepping gmin by hand showed the way out: at 1e-14 S the released solve converges to the right point at every corner and at 0 C. Every junction on a released node sits on its driven end, so gmin there only parallels the pseudo-resistors: it moves no released gate, and it raises the lower corner where the pseudo-resistors exceed 1e13 ohm, at 27 C and below (0.042 Hz became 0.064 Hz at tt, ac bench), which reads on the safe side. The benches on the static harness (`benches/static_drive.inc`, which both `benches/channel_static.inc` and `benches/dual_static.inc` include) therefore solve at 1e-14 S, their transients too, and so do the lna bench's released solve and the pga bench's band. No ac or noise log at 0 C shows a transient op since.

| gmin | Benches |
|---|---|
| 1e-14 S | ac, noise, cmrr, artifact, hold, supply_step and step_tone of channel, and ac, noise, mismatch and power of dual (static harness); the lna bench's released solve and the pga bench's gain and band |
| 1e-18 S | cal, power, function, startup and gain_change of channel, and cal, function and startup of dual (logic harness, `benches/logic_drive.inc`); the bias, comp and loop benches; the lna and pga benches up to the steps above |

## Follower offset at release under mismatch

The first follower ran 64 small segments while cal was high and kept one after release, so under mismatch vbn moved by the offset of that one segment against the mean of 64, and the cmrr bench's 20 samples showed the LNA current moving by -30% to +53% at release. Scaling every tail down by 64 at release moved the systematic offset between moderate and weak inversion, 11.6 mV at tt with no mismatch (bias bench). The follower is now two stages: a first stage that runs the same in both modes (two tail units of 0.44 uA, a low-threshold PMOS pair w=4 l=1, 1 pF of Miller capacitance with about 190 kohm of zero resistor), and 16 output segments of 0.45 uA, two of which stay on. Every segment carries the same current, so the first stage's output does not move at release and its offset sits inside the calibration. The 20 samples now read -0.48% to +0.59% (cmrr bench, sigma 0.29%). The rest is likely the mismatch between the two bias lines' diodes.

Two slips on the way: with all output sources and the tail on one bias line, the 14 source switches kicked it 88 mV at release and vbn was still 0.57 mV off 5 us later, so the switched segments have a line of their own; and a series switch in the permanent segments that the switched ones lacked made their currents differ by 8%, which moved vbn 90 uV at release with no mismatch, so every source and line diode now has the same series device.

## Wide devices are not copies of the unit

In bias_casc a w=1 l=8 PMOS mirrored from a w=100 l=8 diode carried 17.6 nA instead of 4 nA, through the narrow-width effect. The idac diode and every DAC bit are built from w=1 l=8 units. The branch sources use wide l=2 devices, whose ratio held within 3% over corners.

## DAC diode too high

A single low-threshold 100/1 diode put the LNA's trim code near 35. Sixteen of them at 1.02 uA, with the resistor cut from 375 to about 310 kohm, put it at 109 (tt), 102 (ss_cold) and 115 (ff_hot), with steps of 1.07 to 1.31 mV (bias bench). Each bit is steered either to the resistor or straight to the diode, so the diode always carries all 255 units and the steps stay linear.

## DAC steering and follower tails kicked idac

Bits switched off let their nodes jump toward vdd, and the overlap capacitance of the follower tails coupled their common-mode step onto idac, which took about 2 us to recover and left a 1 mV creep on the resistor. A cascode per bit with its gate on vss, steering instead of switching, and a separate tail gate line cured it. The separate line charged slowly at 60 nA and its PMOS switches did not turn on at ss_cold, so its diode is segmented with cal and switched at the vdd side.

## Idle follower segments leaked into vbn

With only the idle tails switched off, the first follower's drains leaked into vbn through its 63 idle pairs and moved vbn by 29 mV at release at ff_hot. The present follower cuts the switched segments' line diodes on the drain side with cal, and its permanent segments and first stage share a line that nothing switches.

## vbn overshoot at start-up

During the ramp iref overshoots to 0.70 to 0.75 V while vcn is still low, so the uncascoded DAC sink pulled idac far below its operating point, the DAC units ran several times their final current, and vbn overshot by 200 to 600 mV, which the closed switches carried to the LNA gates. A cascoded sink alone removed the overshoot but slowed start-up to 22 to 24 us. The sink is now cascoded on vcn (0.42 uA, w=17 so that the DAC step stays above 1 mV at ff_hot), and a start-up pull-down of 2 uA, cascoded the same way, holds idac down until 20 DAC-unit copies carry about 1 nA each, well short of the final 4.2 nA. A pull-down from a fixed NMOS switch reacted 0.3 us late and undershot by 60 mV, and an uncascoded one followed iref's overshoot. With the single-stage follower the startup bench read 0 to 41 mV of overshoot.

The two-stage follower brought it back to 84 to 129 mV. Its tail and segment lines copied the DAC diode, whose 20 pF of gates charge from 1 uA about 1 us after top has risen, so the follower woke late, slewed at 0.28 V/us with g pulled down to 0.1 V, and ran some 80 mV past top while g recovered. The 2 uA pull-down also carried idac 30 mV past its operating point, so the DAC units ran half as much again as their final current and top overshot by 50 mV on its own. The lines now copy iref (w=3.5 l=8 at the reference diode's length, about 80 nA), which is up by 3.5 us, and the pull-down sinks about 0.65 uA, which stops within 7 mV of idac's final value. Each change alone left 63 to 116 mV.

| Attempt (startup bench) | Overshoot, mV (tt, ss_cold, ff_hot) | Settle, us |
|---|---|---|
| zero resistor of 230 kohm | 110, 129, 84 | 8.7, 13.3, 6.6 |
| 21 cal-only segments | 77 to 114 | 6.7 to 12.3 |
| first-stage tail doubled | 88 to 107 | 6.6 to 12.3 |
| lines from iref | 78, 63, 91 | 8.1, 12.2, 6.6 |
| pull-down of 0.65 uA | 69, 116, 8 | 11.2, 15.2, 8.8 |
| both, pull-down w=10 (kept) | 0.6, 28, 0 | 11.1, 16.6, 7.9 |
| both, pull-down w=8 | 0, 23, 0 | 12.9, 17.9, 9.0 |
| both, pull-down w=16 | 31, 44, 23 | 8.1, 14.3, 4.9 |

The w=10 sink keeps about 22 mV of overshoot margin and 3.4 us of settle margin at ss_cold.

## LNA open-loop gain at ff_hot

The lna bench reads 73.4 dB at ff_hot against the 74 dB target (74.1 at tt) with vcn and vcp from bias_casc. At 1 kHz the gain is gm over the output load, not the output resistance, with the 4.4 pF that the PGA input and both C2 units make. The closed-loop gain is 33.7 dB at every corner.

## Pseudo-resistor spread

The four-device pseudo_res reads 4.0e13 ohm at tt, 1.6e15 at ss_cold and 3.7e11 at ff_hot (lna bench). That is about 100 times a corner, so ff_hot has only 25% margin over the 3e11 floor. At ss_cold the released nodes take hours to settle, which matters only for a gate that is never switched.

## Comparator mismatch

Over 20 seeds at tt the comparator's replica error spread 1.33% at one sigma (comp bench), about 4% at three sigma against the 3% budget. Split over 100 seeds, the reference diode gave 0.63%, the NMOS mirror 0.65%, the replica PMOS 0.62% and the PMOS mirror 0.55%. The reference diode, its mirrors and the comparator's NMOS mirror now have four times the area at the same gm/ID (W and L both doubled, l=8), and the 20 seeds spread 0.96% (mean 2.63%, 0.69 to 4.31%), within the budget. The replica PMOS term is fixed by the LNA unit. Doubling the PMOS mirror as well reached only 0.85%, cost 1.5 uA and moved the mean by up to 0.3% over corners, so it was left out.

## vbn in the channel during and after the search

Joined to the LNA, vbn missed two rows that the bias bench alone met: 1.3 to 3.0 mV of error at the sampling instant (0.4 mV wanted) and up to -0.94 mV of shift at release. The cause was the LNA gates charging through the w=0.42 l=4 switches, which still drew current 2 us after each step, where the follower had little loop gain left (w=0.42 l=2 was worse, 2.05 mV). With w=1 l=1 switches the gates and vbn act as one load, and with the follower's zero resistor the error fell to about 0.3 mV. The switches are now w=0.5 l=0.5, the same resistance with a quarter of the channel charge. Drawn with the gate contact on the same face as the source route, that switch shorted its gate to the LNA gate net, so its contact sits on the other face. With the core extracted and the present bias blocks, the calibration sweep at iref = 1.5 uA reads 0.24, 0.59 and 0.10 mV of vbn error and -0.58, -0.51 and -0.73 mV of shift at release (tt, ss_cold, ff_hot, `doc/calibration.md`), against 0.019 to 0.050 mV of shift with the schematic core and the earlier bias_casc. Read every 0.25 us after each code change at ss_cold, vbn rang through its final value and was still 0.59 mV high at the sampling instant, 2 us after a rising step. A zero resistor of about 230 kohm (six units instead of five) damps it to 0.33 mV at ss_cold, 0.17 at tt and 0.03 at ff_hot, and 21 cal-only segments instead of 14 gave 0.32 mV at ss_cold with more current. The shift at release was no offset at all. The switches and the cal-only segments kick vbn down by about 9.5 mV when cal falls, and it recovers in some 12 us, so the shift read 5 us after release was the tail of that kick (-576 uV at 5 us, -1.3 uV at 12 us and 0.1 uV at 20 us, tt). The LNA gates are already cut off from vbn by then and see the kick only through their pseudo-resistors. The cal bench now reads the shift 20 us after release, where it is below 1 uV at every corner. The calibration sweep still reads 0.64 to 0.81 mV of vbn error at tt for iref from 1.20 to 1.32 uA (codes 129 to 142), against at most 0.33 mV everywhere else, while the calibration error there stays within 2.5% (`doc/calibration.md`). The follower's current follows iref, so a low reference slows it, and the sweep before these changes read up to 1.03 mV there. With the plain reference diode and the comparator's local cascode bias the sweep reads 0.86 mV at tt and 1.31 mV at ss_cold for iref of 1.2 uA, the lowest point, and the calibration error there stays at 2.03% and 0.20% (`make cal-sweep` on 2026-12-23). The row holds at 1.5 uA, where ss_cold reads 0.34 mV.

## Common-mode loop margin

The PGA's common-mode loop has 55.4, 57.0 and 53.4 degrees of phase margin at 60 dB at tt, ss_cold and ff_hot, and 69.1, 71.8 and 66.1 degrees at 42 dB (loop bench, `signoff sim signoff/channel.toml loop` on 2026-12-24, which reads as the sign-off run of 2026-12-23 in the datasheet). That is above the 45 degree limit but short of the 60 degree target at 60 dB. The 57 to 61 degrees first written here came from a loop bench run of 2026-12-22, before the gain steps and before lna_core was extracted.

## Drawing lna_core

Input arrays of 50 um fingers with only outer guard rings failed Magic's latch-up rules (diffusion over 15 um from a tap, 94 markers); tap columns now split each array at unit boundaries placed symmetrically about the centre, so both sides keep one centroid. The NMOS cascodes were once placed under the substrate ring, which shorted the outputs and vdd to the substrate in LVS; they are placed from the array edge once. The first pseudo-resistors shared one diffusion, so their inner nodes carried 0.216 um2 of junction a device against the schematic's 0.348, and the extracted core's operating point at ss_cold failed in the lna bench; each device, and each switch, now sits on its own diffusion, and the extracted junctions equal the schematic's (`signoff run signoff/lna_core.toml`).

## Extracted core renames its devices

Magic numbers the extracted devices (X0 to X147) and may swap a drain and a source, so the benches' device probes on the cascodes and the noise bench's sums over the named input devices no longer resolve. The benches that print the LNA's current read the drain currents of its two PMOS cascodes, which carry the whole supply current of both sides. Before the analysis each of these decks runs `clinicfront/measure.py probe` on the netlist that it simulates (`cells.spice` in its run folder), which names every PMOS with its gate on vcp and its drain or source on an output, and sources the ngspice script that it writes. The noise bench splits the input noise into its 1/f and white parts by a fit of the density (`clinicfront/measure.py`). Rows on the LNA side current take the mean of the two sides.

## Zero-volt probe rang in transient

The LNA's supply current was first read from a zero-volt source in `spice/lna.spice` between vdd and the core, an ideal element in the IP. In transient its current alternated by 69 nA from one step to the next, 1.2% of the 5.9 uA that both sides draw at tt, because trapezoidal integration rings in the current of an ideal source that feeds the core's supply capacitance. The supply_step bench read whichever phase fell on its instants, and printed an LNA shift of 0.945% at tt where the cascodes read 0.133%, and at ss_cold and ff_hot the row's 1.67% and 1.56% of the sign-off run of 2026-12-23 read 1.08% and 1.17% on the cascodes. With Gear integration the source and the cascodes agreed within 1e-13 A, and in every operating point they agree to seven digits (5.969477 uA in the cal state and 5.970617 uA released, supply_step harness at tt on 2026-12-24). The source is removed, and the benches read the cascodes as above.

## Cal bench carried a second channel

The cal bench also held the static channel of the small-signal benches, for the control block's code beside the logic's, so every transient step solved two channels. Without it the bench takes 3.8 min instead of 8.2 min at tt, which makes the sweep over 21 reference currents affordable.

## Model upper corner

The model bench fits the model's two poles from the upper corners of the lna bench, with 4 pF to ground on the LNA, and of the pga bench, driven through 100 kohm. Its upper corner reads 10 to 16% above the channel's (26.8 against 23.6 kHz at tt). Near 30 kHz the PGA input is C3 in series with about 1.3 Mohm rather than a capacitor to ground. The LNA's closed-loop output resistance, 1/(beta gm), is 430 to 525 kohm a side over the corners, and with C3 and that input it makes the pole that sets the channel's corner. The 4 pF load put C3 at an ideal virtual ground (72 kHz) and the 100 kohm source was a fifth of the real one (30.9 kHz), so the benches hid it. The lna bench now loads the LNA with the real PGA and its 2 pF, and the pga bench drives the PGA through 470 kohm. The model's upper corner is then within 2.4, 4.0 and 0.7% of the channel's at tt, ss_cold and ff_hot (model bench).

A first try put the load PGA on the lna bench's own supply. The bench's vbn search sets the total supply current to 6 uA, so the LNA ran at 1.7 uA a side and its corner read 35 kHz. The PGA now has a supply of its own. Its gates hang on up to 1e15 ohm, and the cal-state solves at ss_cold fell back to transient ones until the bench seeded them with `.nodeset` and raised itl1 to 1000.

## Model lower corner read low

The pga bench ran its ac at the configured gmin of 1e-18 S, while the channel's small-signal benches solve at 1e-14 S, which parallels the pseudo-resistors and sets the lower corner at 27 C and below. The fitted lower corner read 20% under the channel's at tt. The pga bench now runs its band at 1e-14 S too, after the operating-point prints, and the model's lower corner is within 3.5% at every corner (model bench).

## Model soft limit

The model limits its output with a tanh at the PGA's differential swing from the pga bench. A tanh bends well before its limit, so the distortion record overstates the transistor PGA's distortion below about half the swing (`doc/records.md`).

## Flow runs

The flow's `make lvs` stops in KLayout on `rI12 VGND LO short` of the platform's CDL ("Can't find a value for a R, C or L device"), so the flow script ends after `make drc` and says so. A second run into the same folder skipped stages that make took as up to date, so the script empties the run folder's logs, objects, reports and results first.

## Fast settle samples the test tone

The first artifact runs read -25.6 mV of output offset 1 ms after fast settle at tt, with the channel otherwise recovered. The offset was the test tone itself: fast settle stores the input present as it ends, and the 100 uVpp tone stood at -0.64 of its peak there, which the channel then showed as 944 times that value. The bench now ends fast settle as the tone crosses zero (`tonephase` in `benches/artifact.sp`), and the offset read afterwards is the channel's own, 8.1 mV at tt (artifact bench). The datasheet states the effect.

## Electrode charge after fast settle

With every switch on `short`, the artifact bench read -397 mV at ss_cold after the 50 mV pulse, and +291 mV at tt after the 10 mV step, where the other cases read under 10 mV. Closing the LNA's switches moves its pumped gates back, and C1 passes that charge to the input node, which the electrode's 10 kohm and 1 nF return over about 10 us. After 10 us of fast settle some 0.1 to 0.2 mV was still left on the inputs, and the released channel amplified its return by 944. The PGA's switches now open 16 us after the LNA's, through a 25 nA ramp into 0.6 pF in `spice/pga.spice`, so the PGA's reset takes up what the LNA moves while the inputs settle (16.3 us at tt, pga_release bench, 2026-12-24). The two cases now read 9.7 mV and -12.3 mV (artifact bench).

## PGA release delay

The release delay was first written down as 45 us, from a 25th of the PGA's 0.5 uA into 1 pF up to half the supply. The ramp source, w=2 l=2 against the reference diode's w=50 l=2, carried 45 nA instead of 20 nA, because a 2 um wide low-threshold PMOS has a threshold about 50 mV under the wide diode's. The inverter also switches near 0.68 V rather than at half the supply, and the delay was 15.3 us at tt in the pga_release bench. A w=2 l=4 source gave the intended 18 nA and 37 us, but the artifact bench's offset after the pulse rose from 8.1 to 13.8 mV at tt. Nearly all of that was the test tone, which the PGA stores at 0.3 mV a microsecond at 60 dB, while the electrode's return moved it by under 1 mV. With a third run at 8.6 us, the return seen at the output decays with about 5 us, so the delay stays at 16 us. The source is now w=5 l=5, whose threshold sits 28 mV under the diode's at every corner, and it carries 25.0 to 25.4 nA into three capacitor units (0.6 pF). The delay reads 16.3 us at tt, 16.8 us at ss_cold and 15.6 us at ff_hot (pga_release bench, 2026-12-24), and 12.8 to 20.3 us over 1.6 to 2.0 V, because the inverter's threshold follows the supply.

## Reference diode on vcn

On a slow supply ramp the reference sat at vdd until vcn came up, because the reference diode's cascode took its gate from vcn, which itself needs current from iref. Every NMOS mirror on iref then ran in strong inversion. The reference is now a plain diode on iref, and on a 1 ms ramp the supply peaks at 1.24 times its cal-state current at most, where it reached 416 uA before, and vbn overshoots by under 1 mV (startup bench, every corner).

The comparator's copy of the reference then read 1.2 to 1.6% low, because its drain sat at 0.35 V against the plain diode's 0.52 V, about 0.8% per 100 mV at l=8. Its cascode now takes a local bias from a tenth-scale copy of the reference diode under a copy of the cascode, so its drain sits at the diode's voltage again (comp bench, 2.48% against the 2.50% designed). Fed from a replica unit, that bias followed every code step and kicked iref through the mirror's overlap, which raised the vbn error, and a capacitor to calm it slowed start-up past 19 us at ss_cold. It is fed from a tenth of iref, switched off with cal.

## Follower lines at start-up

Follower lines gated from copies of the DAC unit woke with the DAC output already up. vbn then overshot by 61 to 113 mV and the supply reached 320 to 480 uA as all the line switches closed together. The lines now wait until iref has its headroom, sensed by a wide low-threshold PMOS on iref against a 19 nA copy of it, which comes before the DAC line at every corner (0.78 V at tt and 0.95 V at ss_cold on a 10 ms ramp, against 1.07 and 1.27 V for the DAC's detector). A standard-threshold PMOS there woke only at 1.47 V at ss_cold, with 164 mV of overshoot.

## When the bias counts as valid

The DAC's start-up detector trips long before a slow ramp ends, and on a 10 ms ramp it trips near 1.1 V. vcp follows the supply by design, and vdd minus vcp still creeps by 3 to 4.5 mV per 100 mV of supply through the vcp sink's output conductance, so no supply level marks the bias as settled. It lies within 1% only above 1.50 to 1.53 V, and at ss_cold the vcp branch's knee sits 70 mV below 1.6 V. ready therefore needs the detector, vcp some 50 mV off the rail, a fixed wait of about 8 us, and a hold-off that charges 2.5 pF while vcp is starved and drains it at about a fifth of that rate, so that ready waits on a slow ramp until the bias has settled. The slips on the way:

| Attempt | Result |
|---|---|
| hold-off timed from the detector | the detector trips late on a 1 ms ramp (1.33 V), and ready came 35 to 200 us early |
| hold detector pulling up the memory node | it lifted the node to its own threshold, and ready never rose; its pull-up is now 0.4 nA against a 0.85 nA sink |
| charge mirror of a tenth | the detector's 130 mV threshold lay above the memory's 0.1 V swing on a 1 ms ramp; a quarter serves |
| logic gates on the slow nodes | the supply reached 3.0 times its cal-state current at ff_hot as ready switched; series switches, a Schmitt trigger and long output inverters cure it |
| positive feedback on the output stage | it latched ready high at power-up, and is removed |
| w=0.42 l=20 timer devices | a fatal BSIM parameter error at ss; w=1 l=20 is used |

On the 5 us ramp ready rises 2.5 us after the bias has settled at the least (ss_cold), and on the 10 ms ramp 1.7 ms after it at the least (ff_hot), with iref already up as the supply ramps (startup bench). The bias block draws about 32 nA more for it.

## Cal bench at ss_cold stops on a clock edge

With the switch that feeds the comparator's cascode bias sized w=1 l=1, the cal bench at ss_cold stopped with "timestep too small" at a clock edge, in a pseudo-resistor well diode of the LNA. At w=0.42 l=0.5 it runs. The switch's size matters little to the circuit, so this is the simulator's margin, and a small change elsewhere may bring it back.

## Four-state reset with no clock

In Icarus, with en high and ready low from time zero and ready rising before the clock's first edge, every output stays unknown, in the RTL and in the gate netlist alike. The search flops never see a falling reset, because a four-state simulator applies an asynchronous reset only on an edge. In silicon the reset is held from power-up, and Verilator's two-state model starts every flop at zero, so the channel benches do not show it. The reset test's instance with en high from time zero keeps its clock running while ready is low, and reads no unknown output.

## Gain steps

The PGA's C4 is eight 200 fF units a side. One is fixed, and groups of 1, 2 and 4 units have their output plates switched between the output and vocm by transmission gates of low-threshold devices, so the gate always carries all eight units with C3. At 60 dB the seven unselected units add 1.4 pF to the gate and lower the PGA's feedback factor from 1/21 to 1/28. The PGA's own upper corner fell from 24.1 to 20.2 kHz and its input noise rose from 20.5 to 27.2 uVrms (pga bench, tt), and the channel's upper corner at ss_cold fell from 21.9 to 18.3 kHz (ac bench, schematic core). The channel's noise barely moves, because the PGA's noise is divided by the LNA's 34 dB. Every step carries the same gate capacitance, so the PGA's input noise is the same at each step. At 42 dB the feedback factor is 0.29, and the PGA loop keeps 106 to 110 degrees (loop bench, schematic core).

The pga bench's swing test drove a fixed 0.2 V tone. At 42 dB that is only 0.5 V at the output, so it read the tone's linear amplitude as the swing (0.50 V against 1.16 V) and the model's soft limit would have been fitted from it. The drive now doubles for each step below 60 dB.

## vocm at power-up

With the unselected units' plates on vocm at all times, the first sign-off run with the gain steps missed the startup row at every corner, 28.5 to 34.5 us against 20 us, and ready rose 23 us before the bias had settled at ff_hot. vocm comes from 0.1 uA into a diode, and at power-up the outputs rose under the 2.8 pF of the unselected units at 60 dB and dragged it about, so that it settled only 30 to 39 us after the ramp began. Five times the current in that branch brought it to 19.8 us at ss_cold, but ready still rose before it, and the supply peaked at 1.98 times its cal-state current on the 10 ms ramp at ff_hot. The decoder now selects every group while short is high instead. The plates then follow the outputs while the gates are tied to them, vocm carries no unit at power-up, and the unselected plates move to vocm as short falls, while the PGA's own switches are still closed. Start-up reads 17.5 us at ss_cold again, ready rises 2.6 us after the bias at the least, the artifact bench reads 7.1 mV and -11.3 mV at ss_cold, and the gain change 3.1 mV (startup, artifact and gain_change benches, schematic core).

## Gain change with a tone

The gain_change bench first read 30.6 mV of output offset 1 ms after the fast settle that takes the 42 dB step. The tone rose to its 42 dB amplitude as settle fell, at a zero crossing, but the PGA's switches open about 16 us later and store the input present then as the new zero. The LNA's output had moved by 18 mV by then. The bench now raises the tone at the next zero crossing after the PGA's release, and reads 3.0 mV (gain_change bench, schematic core, with the tones of 0.625 and 6.8 mVpp that the input-range run set). The artifact bench's offsets carry the same effect at about 5 mV, since its tone has moved for 17 us when the PGA releases. Half a period on, the second tone source started with the wrong sign and cancelled the first, which read 38.96 dB at 42 dB until the sign was turned.

## Gain change raised en too early

The gain_change bench raised en 0.3 ms after the supply, where the power-up sequence asks for 50 ms, so the LNA was released while the electrodes were still returning the charge that the C1 arrays drew at power-up. The tone before the change read 59.44 dB at tt and 59.05 dB at ff_hot, against 59.50 and 59.49 dB in the ac bench. Rerun at ff_hot with the LNA outputs saved, the old bench read 59.07 dB: the inputs' common mode still stood at 12.8 mV at the start of the fit and 8.7 mV at its end, the pseudo-differential LNA carried it to its outputs, whose common mode rose from 1.48 to 1.60 V, and the gain fitted over each millisecond fell from 59.54 to 58.96 dB as the outputs neared the supply. The bench now raises en 50 ms after the supply and reads 59.49, 59.49 and 59.48 dB before the change at tt, ss_cold and ff_hot (`signoff sim signoff/channel.toml gain_change` on 2026-12-24).

Held to 5 us steps throughout, the 61.3 ms run took 224 s at tt, against 131 s for the old 11.6 ms. Nothing but the electrode charge moves before en, so the deck starts the transient with no maximum step and `nostepsizelimit` set, which lets ngspice take steps up to a fiftieth of the run, and stops 0.1 ms before en. It then unsets the variable and resumes, and ngspice, which sets the step limit up again on resume, holds the steps to tstep (5 us) from there. The run takes 107 s at tt and reads within 0.0002 dB and 0.02 mV of the run at 5 us throughout.

## Gain latch in the logic

A latch on `short` alone left gain unknown in the Yosys gate netlist (268 unknown outputs in the reset test), because short is high from time zero and the simulator's latch cell updates only when a pin changes. gain now shows gain_in itself while reset is held, and the latch opens on short only once reset is released, an event every instance sees. The select moves only as reset is asserted or released, so gain cannot glitch when short falls. Verilator stopped the build three times on the way. It rejected `<=` in `always_latch`, it reported no latch where the latch drove a slice of an output vector, and it read a comment line beginning with its own name as a pragma.


## Follower with two LNAs on vbn

dual puts four LNA sides with their C1 and C2 arrays on vbn while cal is high. The follower takes a parameter, `lnas`, that multiplies the widths of its first stage, its Miller capacitor and its output segments, and divides its zero resistor, so that the zero and the internal pole at g stay where they are with one LNA. With every segment doubled but the two that stay on after release, the dual cal bench read 0.43 mV of vbn error at ss_cold against 0.4 mV, and 0.25 mV of shift at release. Run by hand on that deck at ss_cold, 1.3 and 0.75 times the scaled zero resistor read 0.98 and 0.87 mV, 1.5 times the Miller capacitor 3.6 mV, and 1.5 times the first-stage tail 0.49 mV. Doubling the two permanent segments as well read 0.35 mV and no shift at release (0.34, 0.21 and 0.05 mV at ss_cold, tt and ff_hot in the dual cal bench), for about 0.9 uA more after release. With `lnas` at 1 the single channel's follower is the one it had.

## Both PGAs on one bias line

The planted fault that feeds both PGAs from channel a's bias line halves each PGA's current. Neither the crosstalk rows nor the gain rows can see it: each channel's sides move the shared node in opposite directions, so the ac bench read -211 dB of crosstalk both ways with the fault and without it, and 59.47 dB of gain at ss_cold. The upper corner fell from 19.6 to 11.9 kHz at tt and to 11.1 kHz at ss_cold, still inside its row. The ac bench therefore reads each PGA's reference current against a third of iref, the share that its own line carries, and rows `pga_bias_a` and `pga_bias_b` hold it within 10%.

At iref of 1.2 uA, the lowest point of the calibration sweep, the dual cal bench reads 0.83 mV of vbn error at tt and 1.14 mV at ss_cold, against 0.86 and 1.31 mV for channel in the sweep, with the calibration error at 1.72% and 0.38% (`signoff sim signoff/dual.toml cal --corner tt,ss_cold --at iref=1.2e-6` on 2026-12-23). The follower's current follows iref, so a low reference slows it in both tops alike. The rows hold at 1.5 uA.

## Crosstalk at the simulator's floor

Each channel's two sides move vbn, vcn and vcp in opposite directions, so with no mismatch the ac bench reads -209.5 to -211.6 dB of crosstalk, which is the floor of the solve, not a coupling. Over 20 mismatch samples at tt the worst is -196.1 dB (mismatch bench). The function bench's figure, -110.3 dB, is the floor of a sine fit over 4.5 ms of a transient with 5 us steps.

## vbn error over mismatch in dual

The 20 seeds of dual's search with the logic at tt (`make dual-seeds`, `doc/calibration.md`) read 0.61 and 0.71 mV of vbn error in the two seeds that ended at code 129, against 0.4 mV, and 0.14 to 0.30 mV in the other 18, which ended at codes 109 to 125. Every seed's calibration error and channel currents stay within 4.2%. Channel's calibration sweep shows the same step at tt: 0.31 mV at code 127 and 0.62 to 0.86 mV at codes 129 to 146. The row `vbn_settle` holds at the nominal reference at every corner; codes above 128 at tt, reached by a low reference or by mismatch, are where the follower's settling is short of the limit.

## One LNA side against the replica over mismatch

One LNA side's ten w=100 l=1 input NMOS carry 3 uA as a diode, and the replica's five units share their gate at the same drain voltage, 0.397 V at tt. Over 80 mismatch samples the replica's current against half the side's reads -1.23 to +1.11%, sigma 0.50% (`make device-mismatch`, `signoff sim sweeps/device_mismatch.toml device --corner tt --samples 80` on 2026-12-23). The kit's mismatch at this density, in weak to moderate inversion, adds about as much as the review's area estimate of 1.5%, not the ten per cent that a large voff term would give. The review's budget puts the comparator's spread and the search's step under the rest of the 3% that dual's per-channel rows read over 20 samples; that split was not run.

## Operating points in the sign-off benches

The sign-off took over an hour on 8 cores, and most of it went into `op`. In the ac bench's search at tt one operating point took about 1700 Newton steps of dynamic gmin stepping, 3.7 s, after a direct Newton attempt that spent its whole itl1 (500 in the search, 10000 in the loop and pga benches) without converging. Each `reset` also set the circuit up again, about 1 s.

- The search sets the eight code sources by `alter` between its trials and keeps the code in the `code` parameter for later resets. The search leaves the sources at the final code, where the release solves its cal state.
- The small-signal harness (`benches/static_drive.inc`) goes straight to gmin stepping (`option noopiter`) in every solve, search, release, analyses and transients alike.
- KLU solves that operating point in 1.9 s instead of 3.7 s, to within 2 nV. It breaks `.noise`, so the search selects it in its control block and the release's `reset` brings the default solver back, and only the decks that run no noise analysis (ac, cmrr, artifact, hold, step_tone, supply_step and dual's ac, mismatch and power) select it for the whole deck.
- The cmrr bench sets its common-mode drive by `alter` on the electrode sources instead of by a reset.

Three of these failed where the benches are hardest:

- With `option noopiter` for the whole deck, the lna, pga and loop block benches at ss_cold fell back to source stepping and a transient op. The pga bench then read 213 mV of released gate offset, a false solution. Gmin stepping from the nodesets alone does not converge there, while after a failed direct attempt it starts from that attempt's last point and does. The lna bench now keeps a direct attempt of 300 steps before gmin stepping (100 left one solve to the transient fall-back at ss_cold), the pga bench keeps its settings, and the loop bench's vbn search goes straight to gmin stepping with KLU while its `reset` restores the direct attempt for the cal-state and released solves. Rerun alone from the 9b13694 run's decks, the lna bench took 52 s of CPU instead of 109 s at tt, and the loop bench at ss_cold 60 s instead of the 212 s that its run folder shows.
- KLU in the lna bench's vbn search at ss_cold left 14 solves to the transient fall-back and a cal-state supply of 5.95 uA against 6.00 uA, so that bench keeps the default solver.
- KLU in the logic harness (cal bench at tt) warned of a singular matrix at vbn and ran longer than the default solver, so the logic benches keep the default solver.

Every released solution now also writes the drain current of every device (`show all : id`), and `clinicfront/measure.py balance` compares the PMOS and NMOS cascode currents at each LNA and PGA output, read from the netlist that was simulated, so that the extracted core's renamed and swapped devices count. `show` prints six digits, so an imbalance under about 3e-4 % reads as zero. The false solution in the review, with pw2dn junctions in the PGA, would read 65% (148.9 nA in through the PMOS cascode against 75.8 nA out through the NMOS).

## Model bench runs

The model bench ran twelve times, once for each corner and gain step, and each run simulated its own lna bench, although the LNA does not change with the PGA's step. It now runs once a corner. The lna bench runs once, without its open-loop copy of the core, which only the lna bench's own open-loop gain row reads and which doubled the core's devices in each of its 16 search solves. The pga bench, the fitted model and the channel's ac bench then run at each of the four steps, and the noise bench at 60 dB. Row `model_steps` holds the worst of the three lower steps' gain errors (`steps_gain_error_db`), with each step's own error printed beside it. Without the copy, the fitted LNA upper corner reads 123.062 kHz against 123.051 kHz at tt, because the copy shared the cascode and vbn lines.

## Figures that moved with the faster solves

Every row of CI's run on a fresh clone of c793601 was compared with a run of the same rows on 9b13694 on this machine (`signoff run --only spec` of the channel and dual), and every figure that the benches print was compared the same way in a fresh-clone run of 1de8b7a, which had the same solves before the model bench changed. CI's run on 45a6d80, after the search took over setting the final code, read every row as on c793601. The control codes, the logic, start-up, power, cal, function, step tone and gain change figures did not move, and nothing moved by more than these:

| Figures | Largest move | Reason |
|---|---|---|
| Released gate offsets, core shift and LNA side current (ac, noise and cmrr benches, dual's ac, noise and mismatch benches) | 0.040 mV against 3 mV, 0.041 points against 1%, 0.031 points against 10% | The released gates hang on up to 1e15 ohm, and the solve stops anywhere within its tolerance there, so gmin stepping from the cal state and KLU land a few microvolts from where the direct attempt did. The baseline's own runs at other gain steps differ by as much. |
| CMRR of each mismatch sample | 0.53 dB on a sample at 85 dB, 62.109 to 62.111 dB on the worst | The common-mode gain follows the released gate offsets above. |
| Gain, upper and lower corners (channel and dual) | 0.003 dB (dual, ff_hot), 0.006 kHz, 0.0013 Hz | Rounding of the released solution, in the last printed digit. |
| Crosstalk rows of dual | 1.0 dB at -230 dB, 0.4 dB at -210 dB | The simulator's numerical floor, with KLU in the ac bench. |
| artifact_offset at ss_cold, settle_vbn, artifact_gain | 7.265 to 7.350 mV against 20 mV, 0.0008 mV, 0.0001 dB | The artifact bench's transient solves with KLU, whose steps fall slightly differently. |
| supply_step_lna, hold_ss70 | 0.0007 points against 2%, 0.00002 points | Its search and cal state solve with KLU and gmin stepping. |
| Model rows | 0.0002 dB of gain error at tt and ss_cold, 0.0022 points of upper-corner error at tt, 0.0015 points of noise error at tt | The lna bench without its open-loop copy, and the channel's released solution above. `model_steps` is now one figure a corner, the worst of the three lower steps: 0.0059 to 0.0102 dB against 0.0043 to 0.0104 dB per step before. |

## Faults on shorter benches

A fault reruns its row at every corner, so each one now points at the shortest bench that catches it. The missing C2 unit moved from the model bench's `model_midband` to the lna bench's new `lna_gain` row. The PGA switches on cal stay on `artifact_offset`: the gain_change bench, one run at tt with fast settle, read -0.8 mV of offset with that fault in place (`signoff sim signoff/channel.toml gain_change --corner tt` on a patched copy) and does not catch it. The PGA switch body on vss stays on the pga bench at ss 70 C, the two logic faults on the logic bench, and dual's shared PGA bias on dual's ac bench. Dual's power bench prints the same PGA reference current in about a third less time (34 s against 50 s a run in CI's run on c793601), but holds no row on it. The channel's five faults took 189 s in CI's run on c793601, against 712 s before.

## Junctions of the isolated p-wells

Every NMOS with its body off vss sits in a p-well over deep n-well: the PGA's gain switches (bodies on an output or vocm) and shorting switches, and the LNA's four switches (bodies on vbn or an output). Each p-well now carries diode_pw2dn to the deep n-well at vdd, and each deep n-well diode_ps2dn to the substrate. The LNA's areas come from the drawing (a 7.5 by 3.5 um p-well per switch in a 9.9 by 11.4 um deep n-well a side), and the PGA's are estimates until its layout exists. The LNA's diode_pd2nw lines from vss to vbn and the outputs are gone.

The combined library's diode_pw2dn gave the false solution again. It carries a series resistance of 9e-10 ohm, which puts a conductance near 1e10 S beside nodes whose own conductance is 1e-9 S or less, far beyond double precision. A node of 1 Gohm with this diode alone is a singular matrix in ngspice, and in the pga bench at tt the cal-state solve converged with the outputs 678 mV above vocm and the released gates 594 mV off, where the circuit without the diode reads 1.5 mV and 0.01 mV. The same diode with the resistance at zero gives the true point, and the kit ships that form as diode_pw2dn_noresistor. `benches/junctions.inc` sets its two capacitance factors from the combined corner's own parameters, so that it matches the combined diode in everything but the resistance, and each configuration includes the kit's model file after it. The diode_ps2dn and diode_pd2nw lines keep the combined form, because their anode sits on vss, where the same resistance does no harm.

With the junctions, the pga, lna and ac benches read as before to printed precision at every corner and temperature, and every current-balance row passes (`signoff sim signoff/channel.toml pga lna ac`, 2026-12-24). The one move is the lna bench's vbn search at ss_cold, which now ends at 6.000 uA of calibrated supply against 6.013 uA, the nearer to its 6 uA target.

## Feedback paths at low frequency

The lf_thd bench drives the LNA through matched electrodes with the PGA as its load, as in the channel, and reads the THD of a 30 Hz tone at each step's stated input range (10.2, 4.41, 1.97 and 0.92 mVpp) at the PGA's outputs and the LNA's. At tt the four steps read 0.75, 0.68, 0.71 and 0.81%, and at ss_cold 0.21% at most. At 70 C they read 6.9 to 8.2% at every corner (2026-12-24), the LNA's own share 1.35 to 1.72% at 42 dB and under 0.25% at the other steps.

At 70 C the feedback resistance of the PGA is not the pseudo-resistor's channels but the zero-bias junctions on each gate node: the p+ of the gate-side pseudo-resistor in its well on the output, and the shorting switch's drain in its p-well on the output. With both junction areas set to zero, the pga bench's lower corner at ff_hot fell from 4.24 to 0.55 Hz, so what remains, the gate-side device's channel into the junctions of the chain's inner nodes, is about 1.4e12 ohm. A junction is linear over about nVt, 34 mV at 70 C, while each output swings 0.23 V from its gate at the 60 dB step and 0.32 V at 42 dB. At 30 Hz the 60 dB step's C4 of 200 fF passes 8.7 pA at 0.23 V, and a junction of 2e-12 S at zero bias conducts some 60 pA when that swing biases it forward.

Three attempts, each on the PGA alone at 60 dB and ff_hot with 0.46 V differential peak out (pga bench and its 30 Hz copy):

| Attempt | THD at 30 Hz | Why it fails |
|---|---|---|
| Wells of the feedback pseudo-resistors and the switch bodies on vocm | 0.12% | The junctions then tie each gate to vocm with about a thousand times the conductance left to its output (the lower corner fell to 1.2 mHz), so the amplifier loses its DC feedback. Three mismatch samples at tt 70 C read released gate offsets of -369 to +372 mV. |
| No junction area on the gate node, a bound that cannot be drawn | 3.4% | The pseudo-resistor's inner nodes still sit on the output through their own junctions, so the device next to the gate sees the whole swing. |
| Gate-side pseudo-resistor's well on the chain's midpoint | 5.4% | The well's leakage through the chain sets the released gate offset to -9.2 mV at 70 C, against the 3 mV row. |

A well on any node other than the output leaks into a gate that hangs on 1e12 ohm or more, and a well on the output carries the swing. What the gate needs is a reference that follows its own output's DC exactly and not its signal, which only an active loop gives, such as a DC servo on each amplifier or an auto-zeroed well driver. That is a new block, not built here. The 70 C rows stand unmet in `signoff/pending` with these attempts, and the datasheet gives the figures.

## End of the search in the cal benches

The cal benches take the end of the search as the fall of cal through half the supply. With the junctions in place, dual's cal bench at ss_cold read the search's end at 2.9 us, during the 5 us supply ramp, where cal rippled through 0.8 V as the standard-cell buffers came up with the supply. Every figure after it was then read at the wrong time (replica current zero, LNA sides 151% high), though the logic found its usual code of 104 and cal fell at 63.0 us. The benches now take the last fall of cal, which is the search's end in every cal bench.

## Mismatch draws

The release ramp lost two of its capacitor units, and every MIM capacitor draws its own mismatch, so every device after them in the netlist draws other numbers in each of the 20 samples. The cmrr bench's samples at tt read 59.4 to 87.8 dB against 62.1 to 98.1 dB before, and no sample kept its figure, and dual's LNA side error over its samples spans -3.48 to +6.06% against -3.00 to +1.77% (CI's run on 94b9f4f). The spreads are alike, so we read both as new draws rather than a change in the circuit. This was not checked by rerunning the old netlist with the new draws. Both stay well inside their limits of 50 dB and 10%.

## Direct Newton steps in the lna bench

With the switch-well junctions in place, the lna bench of `signoff/lna_core.toml` at ss_cold, where the pseudo-resistors are extracted too, left four of its vbn search's trial solves to the transient fall-back with 300 direct Newton steps. The search then ended at 5.58 uA of calibrated supply against 6.00 uA, though every row of that configuration still passed. The channel's own lna bench had no fall-back. With 1000 steps, as before the faster solves, no solve falls back and the search ends at 6.00037 uA, as on the commit before the junctions (`signoff sim signoff/lna_core.toml lna --corner ss_cold`, 2026-12-24). The bench takes about 3 min 50 s at ss_cold.

