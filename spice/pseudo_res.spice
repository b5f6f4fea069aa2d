* pseudo-resistor, two back-to-back pairs of diode-connected PMOS
.subckt pseudo_res a b
* Every well sits on a, the low-impedance end (vbn or an output), so the p+ junctions on b see no bias.
* Standard-threshold devices: low-threshold ones fall to 3e9 ohm at ff_hot. Width 1.2 puts ff_hot near 5e11.
XP1 k1 a a a sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP2 k1 m m a sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP3 k2 m m a sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP4 k2 b b a sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
.ends pseudo_res
