# Design notes

Failures met during design, each with its cause and fix.

## Verilator warnings stop vlnggen

`ngspice vlnggen` runs Verilator with warnings as errors. Integer local parameters compared against the 6-bit cycle counter raised WIDTHEXPAND and stopped the build. The parameters are now 6-bit constants.

## cal_sar under d_cosim reads all zero

A digital-only deck that drives `build/vl/cal_sar_cosim.so` through adc_bridge and dac_bridge read every output at 0 V, cal included, for 50 us with en raised at 3 us and the clock running. Verilator starts every flop at zero, and en low at time zero gives the asynchronous reset no edge, so a first guess was a missing reset. An en pulse at 10 ns did not change the result, so the cause is still open. The port order of the vector wrapper and the model's library name are the next things to check.

## Released LNA gates pulled 34 mV low by the switch junctions

With the shorting switches' bodies on vss, the n+ junction of each switch on a released gate leaked enough to pull every gate 34 mV low at all three corners. The NMOS current then fell to about 45% after release. The leakage scales with temperature like the pseudo-resistor's current, so no resistor size fixes it. Each switch now sits in an isolated p-well tied to its driven end (vbn or the side's output). A p-well on a gate node needs a deep n-well in layout. The p-well to deep n-well diode model was tried and conducted in the operating point, which cut the open-loop gain from 74 to 49 dB. It is left out of the schematic because that well sits only on driven nodes. Figures from `signoff sim signoff/channel.toml lna` at each corner.

## Pseudo-resistor spread

The four-device pseudo_res reads 4.0e13 ohm at tt, 1.6e15 at ss_cold and 3.7e11 at ff_hot (lna bench). That is about 100 times a corner, so ff_hot has only 25% margin over the 3e11 floor. At ss_cold the resistance is only 600 times below 1/gmin, short of the 1000 times wanted. The released nodes there take hours to settle, which matters only for a gate that is never switched.

## LNA open-loop gain at ff_hot

The lna bench reads 73.1 dB at ff_hot against the 74 dB target (74.1 at tt). At 1 kHz the gain is gm over the output load, not the output resistance (the DC gain is about 88 dB), with the 4.4 pF that the PGA input and both C2 units make. The closed-loop gain is 33.7 dB at every corner.

## Follower shift at release

The bias_dac follower moves vbn by 0.45 mV at tt and 0.59 mV at ss_cold when cal falls, against 0.5 mV (bias bench). The follower switches from 65 equal segments to one, and the segments do not keep exactly equal current density because of the tail ratio and unequal switch drops. Matching the tail switches or cascoding the load is the next step.

## Comparator replica and DAC centre

cal_comp's replica was sized as half of a 250/4 NMOS input. The LNA's input is 10 x 100/1 and needs vbn of 0.399 V at tt, 0.447 V at ss_cold and 0.332 V at ff_hot for 3.0 uA a side (lna bench). The DAC puts code 128 at 0.479 V at tt (bias bench), so the LNA's own code would sit near 80 at every corner. That is inside the 16 to 239 window but far from 128. The replica must become a half-size copy of the LNA side, and the DAC's diode moved down, before the channel is assembled. The replica's NMOS input also has only 0.140 V of drain at tt and 0.128 V at ss_cold, below 0.15 V.

## PGA operating point at ss_cold

With cal low, the pga bench's operating point at ss_cold does not solve. Gmin and source stepping both fail, and ngspice keeps a false state (gate at 1.0 V, supply -7 uA), so every ss_cold figure of that bench is invalid. A nodeset near vocm, rshunt=1e20 and more stepping did not help. The likely cause is the two series pseudo-resistors, which are extremely high at ss_cold. That is not confirmed. The next tries are one pseudo_res a side, or reaching the released state with a short transient.

## PGA released gate offset

After release, each PGA input gate sits 80 mV (tt) to 123 mV (ff_hot) from its output (pga bench), against the 3 mV wanted. The gate and midpoint nodes sit mid-rail and the series pseudo-resistors are near 2e14 ohm at tt, so junction and well-diode leakage drops a large voltage. The loop still works because both gates move together. The bench sets abstol=1e-17, because the default 1 pA current tolerance is larger than the pseudo-resistor currents.
