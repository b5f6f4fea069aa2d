* pga_ota: PMOS-input folded cascode
.subckt pga_ota inp inn outp outn cmfb ibias vdd vss

* reference diode, 0.5 uA at 10 nA/um
XPREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58

* tail, 1.0 uA
XPTAIL tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58

* input pair, gm/ID near 20 at ff_hot
XPINP1 foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XPINP2 foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XPINN1 foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XPINN2 foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

* folding sinks, 0.65 uA each, set by the common-mode loop
XNSINKP foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=26 l=4 as=7.54 ad=7.54 ps=52.58 pd=52.58
XNSINKN foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=26 l=4 as=7.54 ad=7.54 ps=52.58 pd=52.58

* NMOS cascodes, length 2 for output resistance at 0.15 uA
XNCASP outp vcn foldp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNCASN outn vcn foldn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* PMOS loads, 0.15 uA each, with length-2 cascodes
XPLOADP topp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
XPLOADN topn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
XPCASP outp vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPCASN outn vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* cascode biases, 0.1 uA each
* The vcn diode is a weak standard-threshold device over a strong low-threshold cascode,
* so the folding nodes sit near the difference of the two gate voltages.
XPBIAS vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNVCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.15 ad=0.15 ps=1.58 pd=1.58
XNVCP vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.15 ad=0.15 ps=1.58 pd=1.58
* The vcp diode is a standard-threshold device over low-threshold cascodes,
* which leaves about 0.5 V across the PMOS loads.
XPVCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* wire loads, about 1 fF per 10 um of route
C1 foldp vss 2f
C2 foldn vss 2f
C3 topp vss 1f
C4 topn vss 1f
C5 tail vss 2f
C6 outp vss 3f
C7 outn vss 3f
C8 inp vss 2f
C9 inn vss 2f
.ends
