# Design notes

Failures met during design, each with its cause and fix. Figures name the bench that printed them (`signoff sim signoff/channel.toml BENCH --corner CORNER`).

## Verilator warnings stop vlnggen

`ngspice vlnggen` runs Verilator with warnings as errors. Integer local parameters compared against the 6-bit cycle counter raised WIDTHEXPAND and stopped the build. The parameters are now 6-bit constants. ngspice also read the Verilator flags after `vlnggen` as its own options and logged them as invalid, so the Makefile passes them after `--`.

## cal_sar under d_cosim read all zero

A digital-only deck read every output of the logic at 0 V. d_cosim fills a vector port from its most significant bit, and the instance listed clk, en and cmp least significant first, so the clock reached the cmp port and the reset synchroniser never released. The benches now list `[dcmp den dclock]` and `[ddone dcal dd7 ... dd0]`. The cal bench at tt shows cal falling 41 us after en.

## Supply ramp stops on the reference source

The transient benches stopped at about 0.36 us into the supply ramp with a timestep too small on a node of bias_casc. An ideal 1.5 uA source into iref drives the reference diode's node far above the ramping supply while vcn is still near 0 V and the cascode is off. A real reference cannot leave its compliance, so the benches feed iref from a source whose current falls to zero as its headroom goes (`Blgref` in `benches/channel_logic.inc`). The ramp then completes at every corner.

## What the default gmin does to the ac bench

The ac bench at tt was run once by hand with `gmin=1e-18` taken out of its deck, so that ngspice's default of 1e-12 S sat across every junction. The gain read 59.55 dB either way and the released gates stayed within 0.02 mV of their cal-state voltages, because the released solve starts from them. The lower corner read 1.80 Hz against 0.042 Hz, since gmin then conducts far more than the pseudo-resistors. Every configuration and deck keeps `gmin=1e-18`.

## Released current against the cal state

A false released operating point shows as a wrong supply current, but the total supply is no test, because cal switches off the comparator and most of the follower current (42 uA with cal high against 11 uA released at tt, ac bench). The small-signal benches therefore compare the current of the LNA sides, the PGA sinks and the CMFB loads, which cal does not switch, between the cal state and the released solve (`core_shift_pct`).

## Clock edges dominate the long transients

With the clock running through the whole function bench, its edges set the timestep and 3.5 ms of tone would take about 20 minutes a corner. The logic holds its code with the clock stopped, so the transient benches give the clock 60 cycles, enough for the 40-cycle calibration after en is synchronised. The function bench then takes about 20 s at tt.

## PGA switch bodies and wells

With the switch bodies on vss, the drain junction of each switch on a released gate pulled the PGA gates low, and the second pseudo-resistor's well on the floating midpoint leaked into it (81 mV at tt, 123 mV at ff_hot, 149 mV at ss 70 C, pga bench). Every well of a feedback path and each switch body now sit on the driven output, and the gates sit within 0.3 mV of the outputs at every corner. The kit's p-well to deep n-well diode from the output to vdd was tried and gave a false cal-state solution with no warning (outputs at 0.28 V), so it is left out. Its current flows into the driven output.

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

## Operating points at 0 C

At tt and ff 0 C the small-signal benches fail their gmin and source stepping, and the transient op that ngspice falls back on lands on a false point. At tt 0 C even the cal-state solve went wrong (vcn 0.56 V, vbn 0.11 V, 195 uA from the supply), with a singular iref node: with vcn at zero the reference cascode is off and the node has no conductance but the junctions at 1e-18 S. A 1 Gohm output resistance on the bench's reference source (0.09% of its current) let that cal-state solve converge by gmin stepping, but the released solve at ss_cold then failed where it had converged before, so the small-signal harness keeps the plain source and the transient harness, where it helps the ramp, keeps the resistor. A tighter current tolerance set from the control block changed nothing. The released solve at 0 C on tt and ff models is open, and rows f_low and core_shift_ac_cold list it.

## Follower offset at release under mismatch

The follower runs 64 small segments while cal is high and keeps one after release. Nominally vbn moves by under 0.01 mV (bias bench), but under mismatch vbn moves by the offset of that one segment against the mean of 64, and the cmrr bench's 20 samples show the LNA current moving by -30% to +53% at release. Keeping every segment in the loop and scaling the tail gate line down by 64 at release was tried: the systematic offset then changed between moderate and weak inversion and vbn moved by 11.6 mV at tt with no mismatch (bias bench), so that change was reverted. A follower whose offset is set by large matched devices in both modes, or a sampled correction of vbn at release, is the next step. This is open.

## Wide devices are not copies of the unit

In bias_casc a w=1 l=8 PMOS mirrored from a w=100 l=8 diode carried 17.6 nA instead of 4 nA, through the narrow-width effect. The idac diode and every DAC bit are built from w=1 l=8 units. The branch sources use wide l=2 devices, whose ratio held within 3% over corners.

## DAC diode too high

A single low-threshold 100/1 diode put the LNA's trim code near 35. Sixteen of them at 1.02 uA, with the resistor cut from 375 to about 310 kohm, put it at 109 (tt), 102 (ss_cold) and 115 (ff_hot), with steps of 1.07 to 1.31 mV (bias bench). Each bit is steered either to the resistor or straight to the diode, so the diode always carries all 255 units and the steps stay linear.

## DAC steering and follower tails kicked idac

Bits switched off let their nodes jump toward vdd, and the overlap capacitance of the follower tails coupled their common-mode step onto idac, which took about 2 us to recover and left a 1 mV creep on the resistor. A cascode per bit with its gate on vss, steering instead of switching, and a separate tail gate line cured it. The separate line charged slowly at 60 nA and its PMOS switches did not turn on at ss_cold, so its diode is segmented with cal and switched at the vdd side.

## Idle follower segments leaked into vbn

The follower runs 64 equal segments while cal is high and one after release. With only the idle tails switched off, da leaked into vbn through the 63 idle pairs and moved vbn by 29 mV at release at ff_hot. Each idle segment is now cut off at both drains with its tail pulled to vss, and the release shift is under 0.01 mV at every corner (bias bench). After release vbn carries the offset of one segment instead of the mean of 64, which no mismatch run has sized yet.

## vbn overshoot at start-up

Start-up meets the 20 us row (9.3 us at tt, 10.1 us at ss_cold, bias bench), but vbn overshoots its final value by 221 to 417 mV on the way, and the closed switches carry that to the LNA gates. A cascoded idac sink removed the overshoot but slowed start-up to 22 to 24 us, so it was reverted. A start-up pull-down on idac that stops once idac sits a Vsg below vdd, with the cascoded sink, is the likely cure. This is open.

## LNA open-loop gain at ff_hot

The lna bench reads 73.4 dB at ff_hot against the 74 dB target (74.1 at tt) with vcn and vcp from bias_casc. At 1 kHz the gain is gm over the output load, not the output resistance, with the 4.4 pF that the PGA input and both C2 units make. The closed-loop gain is 33.7 dB at every corner.

## Pseudo-resistor spread

The four-device pseudo_res reads 4.0e13 ohm at tt, 1.6e15 at ss_cold and 3.7e11 at ff_hot (lna bench). That is about 100 times a corner, so ff_hot has only 25% margin over the 3e11 floor. At ss_cold the released nodes take hours to settle, which matters only for a gate that is never switched.

## Comparator mismatch

Over 20 seeds at tt the comparator's replica error has a mean of 2.55% and a standard deviation of 1.33% (comp bench, run outside CI), about 4% at three sigma against the 3% budget. About 1.0% comes from its NMOS mirror against the reference diode in bias_casc and 0.9% from the PMOS arrays, whose size the LNA unit fixes. A reference diode and mirror of more area and lower gm/ID would halve the first part. This is open.

## vbn in the channel during and after the search

Joined to the LNA, vbn misses two rows that the bias bench alone meets. At the sampling instant, 2 us after a code change, it is still 1.3 to 3.0 mV from the value it reaches 2 us later (cal bench, 0.4 mV wanted), and at release it moves -0.50 mV at tt and -0.94 mV at ss_cold (0.5 mV wanted). Alone into 27 pF the follower settles to a quarter step in 1.1 to 1.4 us and moves under 0.01 mV at release. The likely causes are the LNA gates charging through the long closed switches, which keeps drawing on vbn after the follower has settled, and the switches' channel charge at release. Neither is confirmed, and both rows stand in `signoff/pending`. The calibration error itself is 0.8 to 2.6%, and the logic's code equals the control block's at tt.

## Common-mode loop margin

The PGA's common-mode loop has 57 to 61 degrees of phase margin over the corners (loop bench), above the 45 degree limit but short of the 60 degree target.
