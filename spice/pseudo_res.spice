* pseudo-resistor, two back-to-back pairs of diode-connected PMOS
.subckt pseudo_res a b well
* The well goes to the driven end (vbn or an output), so the p+ junctions on a released gate see no bias.
* Standard-threshold devices: low-threshold ones fall to 3e9 ohm at ff_hot. Width 1.2 puts ff_hot near 5e11.
XP1 k1 a a well sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP2 k1 m m well sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP3 k2 m m well sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
XP4 k2 b b well sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
.ends pseudo_res
