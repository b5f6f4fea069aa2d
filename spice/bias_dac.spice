* bias_dac
.subckt bias_dac d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac iref vbn vdd vss params: lnas=1
* lnas is the number of LNAs whose gates vbn drives while cal is high: 1 in channel, 2 in dual.
* It scales the follower with its load (first stage, Miller capacitor, zero resistor and every
* output segment), so that its poles and zero stay where they are with one LNA.

* code inverters
XPinv0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv5 db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv5 db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv6 db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv6 db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPinv7 db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNinv7 db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* binary sources of 4 nA units, copies of the idac diode units
* Each bit has a cascode with its gate on vss, which holds the units at the diode's Vsd and
* keeps the steering steps off the idac line.
* Each bit is steered to top or straight to dio, so the diode always carries all 255 units
* (1.02 uA) and its voltage does not move with the code.
* bit 0
XPu0_1 u0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc0 c0 vss u0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNon0 top d0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff0 dio db0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1
XPu1_1 u1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu1_2 u1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc1 c1 vss u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNon1 top d1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff1 dio db1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2
XPu2_1 u2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu2_2 u2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu2_3 u2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu2_4 u2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc2 c2 vss u2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNon2 top d2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff2 dio db2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3
XPu3_1 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_2 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_3 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_4 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_5 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_6 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_7 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu3_8 u3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc3 c3 vss u3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=2 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XNon3 top d3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff3 dio db3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4
XPu4_1 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_2 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_3 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_4 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_5 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_6 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_7 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_8 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_9 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_10 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_11 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_12 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_13 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_14 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_15 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu4_16 u4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc4 c4 vss u4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=2 as=1.949 ad=1.949 ps=14.02 pd=14.02
XNon4 top d4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff4 dio db4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 5
XPu5_1 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_2 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_3 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_4 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_5 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_6 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_7 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_8 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_9 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_10 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_11 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_12 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_13 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_14 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_15 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_16 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_17 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_18 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_19 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_20 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_21 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_22 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_23 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_24 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_25 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_26 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_27 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_28 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_29 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_30 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_31 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu5_32 u5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc5 c5 vss u5 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=2 as=3.898 ad=3.898 ps=27.46 pd=27.46
XNon5 top d5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff5 dio db5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 6
XPu6_1 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_2 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_3 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_4 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_5 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_6 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_7 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_8 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_9 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_10 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_11 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_12 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_13 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_14 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_15 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_16 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_17 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_18 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_19 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_20 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_21 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_22 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_23 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_24 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_25 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_26 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_27 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_28 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_29 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_30 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_31 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_32 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_33 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_34 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_35 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_36 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_37 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_38 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_39 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_40 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_41 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_42 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_43 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_44 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_45 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_46 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_47 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_48 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_49 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_50 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_51 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_52 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_53 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_54 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_55 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_56 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_57 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_58 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_59 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_60 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_61 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_62 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_63 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu6_64 u6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc6 c6 vss u6 vdd sky130_fd_pr__pfet_01v8 w=26.88 l=2 as=7.795 ad=7.795 ps=54.34 pd=54.34
XNon6 top d6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff6 dio db6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 7
XPu7_1 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_2 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_3 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_4 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_5 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_6 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_7 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_8 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_9 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_10 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_11 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_12 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_13 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_14 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_15 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_16 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_17 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_18 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_19 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_20 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_21 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_22 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_23 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_24 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_25 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_26 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_27 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_28 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_29 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_30 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_31 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_32 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_33 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_34 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_35 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_36 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_37 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_38 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_39 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_40 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_41 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_42 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_43 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_44 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_45 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_46 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_47 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_48 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_49 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_50 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_51 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_52 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_53 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_54 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_55 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_56 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_57 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_58 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_59 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_60 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_61 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_62 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_63 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_64 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_65 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_66 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_67 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_68 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_69 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_70 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_71 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_72 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_73 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_74 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_75 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_76 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_77 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_78 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_79 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_80 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_81 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_82 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_83 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_84 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_85 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_86 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_87 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_88 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_89 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_90 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_91 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_92 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_93 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_94 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_95 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_96 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_97 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_98 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_99 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_100 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_101 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_102 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_103 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_104 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_105 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_106 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_107 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_108 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_109 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_110 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_111 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_112 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_113 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_114 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_115 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_116 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_117 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_118 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_119 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_120 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_121 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_122 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_123 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_124 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_125 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_126 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_127 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPu7_128 u7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPc7 c7 vss u7 vdd sky130_fd_pr__pfet_01v8 w=53.76 l=2 as=15.59 ad=15.59 ps=108.1 pd=108.1
XNon7 top d7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNoff7 dio db7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* code resistor, about 310 kohm for 1.2 mV steps at tt
XR1 top r1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38
XR8 r7 dio vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=38

* diode, at low density so that the lna gate voltage falls near mid-range
XMd1 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd2 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd3 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd4 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd5 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd6 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd7 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd8 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd9 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd10 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd11 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd12 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd13 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd14 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd15 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMd16 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6

* follower, two stages
* The first stage and output segments 0 and 1 run the same in both modes, so the offset that the
* calibration trims is the one left after release. Segments 2 to 15 add drive while cal is high.
* Every segment carries the same current, so g does not move when they drop out.
* Both lines mirror iref rather than the DAC diode. The diode charges about 1 us after top has
* risen at start-up, and a follower woken that late slewed past top by some 80 mV.

* line enable
* Both lines stay off until iref sits a low-threshold Vsg below vdd, that is until the reference diode
* takes the reference current, which comes before the DAC line at every corner. live drives the line
* switches straight and rises with the supply. A gate from copies of the dac unit woke the lines with
* top already up, and vbn overshot by 61 to 113 mV.
XPlv live iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ low threshold and wide, so live comes before det at ss_cold
XNlv live iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 19 nA

* tail line, on in both modes
XPtw0 pd0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches the series switch of every source
XPtd0 ptail ptail pd0 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNtm0 pn0 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58   $ 80 nA at tt, the reference diode's length
XNtl0 pl0 live pn0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNtw0 ptail vdd pl0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* line of segments 2 to 15, off after release
* The switch sits between the diodes and their sinks, so after release the diodes leave the line
* near vdd and every node still has a conducting device: the released solve needs no seed here.
XPcw0 qd0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd0 pcal pcal qd0 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm0 qn0 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl0 ql0 live qn0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw0 pcal cal ql0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw1 qd1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd1 pcal pcal qd1 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm1 qn1 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl1 ql1 live qn1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw1 pcal cal ql1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw2 qd2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd2 pcal pcal qd2 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm2 qn2 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl2 ql2 live qn2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw2 pcal cal ql2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw3 qd3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd3 pcal pcal qd3 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm3 qn3 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl3 ql3 live qn3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw3 pcal cal ql3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw4 qd4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd4 pcal pcal qd4 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm4 qn4 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl4 ql4 live qn4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw4 pcal cal ql4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw5 qd5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd5 pcal pcal qd5 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm5 qn5 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl5 ql5 live qn5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw5 pcal cal ql5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw6 qd6 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd6 pcal pcal qd6 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm6 qn6 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl6 ql6 live qn6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw6 pcal cal ql6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcw7 qd7 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPcd7 pcal pcal qd7 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 as=0.638 ad=0.638 ps=4.98 pd=4.98
XNcm7 qn7 iref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58
XNcl7 ql7 live qn7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcw7 pcal cal ql7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first stage, lnas times these widths
* vbn drives the diode side, so that the inverting output stage closes the loop.
XPs0 ts0 vss vdd vdd sky130_fd_pr__pfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPt0 tail ptail ts0 vdd sky130_fd_pr__pfet_01v8 w={11*lnas} l=0.5 as={3.19*lnas} ad={3.19*lnas} ps={22*lnas+0.58} pd={22*lnas+0.58}   $ two units, 0.44 uA at tt
XPs1 ts1 vss vdd vdd sky130_fd_pr__pfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPt1 tail ptail ts1 vdd sky130_fd_pr__pfet_01v8 w={11*lnas} l=0.5 as={3.19*lnas} ad={3.19*lnas} ps={22*lnas+0.58} pd={22*lnas+0.58}
XPa da vbn tail vdd sky130_fd_pr__pfet_01v8_lvt w={4*lnas} l=1 as={1.16*lnas} ad={1.16*lnas} ps={8*lnas+0.58} pd={8*lnas+0.58}   $ low threshold leaves the tail headroom at code 255, ss_cold
XPb g top tail vdd sky130_fd_pr__pfet_01v8_lvt w={4*lnas} l=1 as={1.16*lnas} ad={1.16*lnas} ps={8*lnas+0.58} pd={8*lnas+0.58}
XNa da da vss vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}   $ the output segments' density, so da sits at g
XNb g da vss vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}

* miller capacitor and zero resistor
* About 230 kohm puts the zero near the output pole in both modes: 16 segments into the LNA gates
* while cal is high, 2 segments into the replica gates after release. With 190 kohm vbn still rang
* by 0.59 mV at the ss_cold sampling instant.
* With two LNAs the capacitor doubles and the resistor halves: the zero stays put, and the internal pole
* at g, which the doubled segment gates load, stays put as well.
XCc1 g cz sky130_fd_pr__cap_mim_m3_1 w={9.85*lnas} l=9.85
XCc2 g cz sky130_fd_pr__cap_mim_m3_1 w={9.85*lnas} l=9.85
XCc3 g cz sky130_fd_pr__cap_mim_m3_1 w={9.85*lnas} l=9.85
XCc4 g cz sky130_fd_pr__cap_mim_m3_1 w={9.85*lnas} l=9.85
XCc5 g cz sky130_fd_pr__cap_mim_m3_1 w={9.85*lnas} l=9.85
XRz1 cz z1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}
XRz2 z1 z2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}
XRz3 z2 z3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}
XRz4 z3 z4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}
XRz5 z4 z5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}
XRz6 z5 vbn vss sky130_fd_pr__res_high_po_0p35 w=0.35 l={38/lnas}

* output segments, 0.45 uA each at tt
* Every segment is lnas times these widths, as many segments again for each LNA on vbn. With two LNAs,
* doubling only segments 2 to 15 read 0.43 mV of vbn error at ss_cold, and doubling all 0.35 mV.
* An idle segment is cut from vbn at its drain, and its sink pulls the drain to vss.
XPos0 os0 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo0 o0 ptail os0 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}   $ ten times the line diode
XNo0 o0 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}   $ short, so 16 gates load g lightly
XNos0 vbn vdd o0 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos1 os1 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo1 o1 ptail os1 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo1 o1 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos1 vbn vdd o1 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos2 os2 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo2 o2 pcal os2 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo2 o2 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos2 vbn cal o2 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos3 os3 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo3 o3 pcal os3 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo3 o3 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos3 vbn cal o3 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos4 os4 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo4 o4 pcal os4 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo4 o4 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos4 vbn cal o4 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos5 os5 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo5 o5 pcal os5 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo5 o5 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos5 vbn cal o5 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos6 os6 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo6 o6 pcal os6 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo6 o6 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos6 vbn cal o6 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos7 os7 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo7 o7 pcal os7 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo7 o7 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos7 vbn cal o7 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos8 os8 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo8 o8 pcal os8 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo8 o8 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos8 vbn cal o8 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos9 os9 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo9 o9 pcal os9 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo9 o9 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos9 vbn cal o9 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos10 os10 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo10 o10 pcal os10 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo10 o10 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos10 vbn cal o10 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos11 os11 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo11 o11 pcal os11 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo11 o11 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos11 vbn cal o11 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos12 os12 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo12 o12 pcal os12 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo12 o12 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos12 vbn cal o12 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos13 os13 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo13 o13 pcal os13 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo13 o13 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos13 vbn cal o13 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos14 os14 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo14 o14 pcal os14 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo14 o14 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos14 vbn cal o14 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}
XPos15 os15 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*lnas} l=1 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XPo15 o15 pcal os15 vdd sky130_fd_pr__pfet_01v8 w={22*lnas} l=0.5 as={6.38*lnas} ad={6.38*lnas} ps={44*lnas+0.58} pd={44*lnas+0.58}
XNo15 o15 g vss vss sky130_fd_pr__nfet_01v8 w={2*lnas} l=0.5 as={0.58*lnas} ad={0.58*lnas} ps={4*lnas+0.58} pd={4*lnas+0.58}
XNos15 vbn cal o15 vss sky130_fd_pr__nfet_01v8 w={1*lnas} l=1 as={0.29*lnas} ad={0.29*lnas} ps={2*lnas+0.58} pd={2*lnas+0.58}

* wire loads, 2 fF per net from estimated route length
Cw_top top vss 2f
Cw_dio dio vss 2f
Cw_da da vss 2f
Cw_g g vss 2f
Cw_cz cz vss 2f
Cw_vbn vbn vss 2f
Cw_idac idac vss 2f
Cw_iref iref vss 2f
Cw_ptail ptail vss 2f
Cw_pcal pcal vss 2f
Cw_tail tail vss 2f
Cw_live live vss 2f
.ends
