* cal_comp
.subckt cal_comp vbn vcn vcp iref cal calb cmp vdd vss

* replica, half of one lna side from its own unit devices
XNr1 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XNr2 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XNr3 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XNr4 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XNr5 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XNrc rout vcni xn vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58   $ half the lna cascode
XPrc rout vcpi xp vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ half the lna cascode
XPr1 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr2 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr3 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr4 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr5 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr6 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr7 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr8 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr9 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPr10 xp rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6

* turn-off
* The replica and mirrors turn off at their cascode gates and at the PMOS gate, which carry no current,
* so no switch sits in the source path that copies the lna side.
XNsn vcni cal vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ no dc current, size for leakage
XPsn vcni calb vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNon vcni calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNsp vcpi cal vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPsp vcpi calb vcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPop vcpi cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPor rout cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pmos mirror, a copy of the replica pmos
XPm1 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm2 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm3 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm4 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm5 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm6 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm7 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm8 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm9 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPm10 xm rout vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XPmc node vcpi xm vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ xm sits at the replica's xp

* nmos mirror, a copy of the bias reference
XNm xs iref vss vss sky130_fd_pr__nfet_01v8 w=61.5 l=8 as=17.835 ad=17.835 ps=123.58 pd=123.58   $ 2.5% above iref, half a trim step; the reference's 60/8 for area
XNmc node vcr xs vss sky130_fd_pr__nfet_01v8 w=61.5 l=1 as=17.835 ad=17.835 ps=123.58 pd=123.58   $ xs sits at the reference's drain

* cascode bias of the nmos mirror
* A tenth-scale copy of the reference diode under a copy of the cascode puts xs at the reference's
* drain voltage, so XNm copies the plain diode at its own Vds. A tenth of iref feeds it, which is the
* mirror's own density, and vcr holds still through the search. Fed from a replica unit, vcr followed
* each code step and xs kicked iref through XNm's overlap.
XNx nx iref vss vss sky130_fd_pr__nfet_01v8 w=6.15 l=8 as=1.7835 ad=1.7835 ps=12.88 pd=12.88   $ 0.15 uA
XNxs px cal nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ both cut after release
XPx px px vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ one to one
XPxo px cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPy vcr px vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNs2 vcr vcr s1 vss sky130_fd_pr__nfet_01v8 w=6.15 l=1 as=1.7835 ad=1.7835 ps=12.88 pd=12.88   $ XNmc's density
XNs1 s1 s1 vss vss sky130_fd_pr__nfet_01v8 w=6.15 l=8 as=1.7835 ad=1.7835 ps=12.88 pd=12.88   $ the reference's density

* node followers
* The followers hold the node within about 0.3 V of the first gate's threshold, so neither mirror cascode
* leaves saturation and the mirror drains never have to recharge after a large step.
XNf vdd n1 node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum size, its gate overlap is a Miller load
XPf vss n1 node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ low threshold keeps the high node near the threshold at ss_cold

* first gate, nor with calb
XP1a p1 calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP1b n1 node p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ long channel, the gate sits at its threshold while cal is high
XN1a n1 node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN1b n1 calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* second gate, nor with calb
XP2a p2 calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ l=0.5, minimum length leaks 10 nA at ff_hot with cal low
XP2b cmp n1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN2a cmp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN2b cmp calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* clamp, node low while cal is low
XNcl node calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads, about 0.2 fF per um of route; rout runs along both pmos arrays
Cw_rout rout vss 12f
Cw_vcni vcni vss 1f
Cw_vcpi vcpi vss 2f
Cw_xn xn vss 2f
Cw_xp xp vss 2f
Cw_xm xm vss 2f
Cw_xs xs vss 2f
Cw_vcr vcr vss 2f
Cw_px px vss 1f
Cw_nx nx vss 1f
Cw_s1 s1 vss 1f
Cw_node node vss 2f
Cw_n1 n1 vss 1f
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
Cw_cmp cmp vss 2f
.ends cal_comp
