* pseudo_res
.subckt pseudo_res a b w
XP1 a a w w sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP2 b b w w sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
