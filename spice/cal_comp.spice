* cal_comp
.subckt cal_comp vbn vcn vcp iref cal calb cmp vdd vss
* half-size replica of one lna side
XNin1 x1 vbn s1 vss sky130_fd_pr__nfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XNin2 x1 vbn s1 vss sky130_fd_pr__nfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XNsw s1 cal vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58   $ 30 uV drop at 1.5 uA
XNc rout vcn x1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPc rout vcp x2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPin1 x2 rout vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XPin2 x2 rout vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XPoff rout cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos mirror, copy of the replica pmos
XPm1 x3 rout vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XPm2 x3 rout vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=4 as=18.125 ad=18.125 ps=125.58 pd=125.58
XPmc node vcp x3 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* nmos mirror, copy of the reference in bias_casc
XNm x4 iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58
XNmc node vcn x4 vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
* clamp, node held low while cal is low
XNclamp node calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* inverter chain
XPi1 n1 node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNi1 n1 node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPi2 cmp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNi2 cmp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* wire loads, 2 fF per net from estimated route length
Cw_rout rout vss 2f
Cw_node node vss 2f
Cw_x3 x3 vss 2f
Cw_x4 x4 vss 2f
Cw_n1 n1 vss 2f
Cw_cmp cmp vss 2f
.ends
