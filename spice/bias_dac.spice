* bias_dac
.subckt bias_dac d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac vbn vdd vss
* binary current sources, 4 nA per um at l=8
XPb0 c0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNs0 c0 d0 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb1 c1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNs1 c1 d1 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb2 c2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNs2 c2 d2 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb3 c3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNs3 c3 d3 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb4 c4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XNs4 c4 d4 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb5 c5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
XNs5 c5 d5 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb6 c6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
XNs6 c6 d6 top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPb7a c7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
XPb7b c7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
XNs7 c7 d7 top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* standing current into the diode
XPstand dio idac vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=8 as=29.0 ad=29.0 ps=200.58 pd=200.58   $ 0.4 uA
* 375 kohm res_high_po in ten segments
XR1 top r1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
XR10 r9 dio vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=42
* diode places code 128 near the lna gate voltage
XMd1 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29.0 ad=29.0 ps=200.58 pd=200.58
XMd2 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29.0 ad=29.0 ps=200.58 pd=200.58
XMd3 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29.0 ad=29.0 ps=200.58 pd=200.58
XMd4 dio dio vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 as=29.0 ad=29.0 ps=200.58 pd=200.58
* follower, one segment always on and 64 more while cal is high
* Equal density in both modes keeps the systematic offset, so vbn barely moves at release.
XPt0 tail idac ts0 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 0.3 uA
XPts0 ts0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPa0 da top tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPb0 vbn vbn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNa0 da da ns0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNb0 vbn da ns0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNf0 ns0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPt11 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt12 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt13 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt14 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt15 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt16 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt17 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPt18 tail idac ts1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XPts1 ts1 calb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPa1a da top tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58
XPa1b da top tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58
XPb1a vbn vbn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58
XPb1b vbn vbn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58
XNa1 da da ns1 vss sky130_fd_pr__nfet_01v8 w=64 l=2 as=18.56 ad=18.56 ps=128.58 pd=128.58
XNb1 vbn da ns1 vss sky130_fd_pr__nfet_01v8 w=64 l=2 as=18.56 ad=18.56 ps=128.58 pd=128.58
XNf1 ns1 cal vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
* wire loads, 2 fF per net from estimated route length
Cw_top top vss 2f
Cw_dio dio vss 2f
Cw_da da vss 2f
Cw_tail tail vss 2f
Cw_vbn vbn vss 2f
.ends
