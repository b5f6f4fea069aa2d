* pga: capacitive-feedback programmable gain stage, 8 to 26 dB in 6 dB steps
.subckt pga inp inn outp outn vocm ibias short gain0 gain1 vdd vss
XOTA gp gn outp outn cmfb ibias vdd vss pga_ota
XCMFB outp outn vocm cmfb ibias vdd vss pga_cmfb
XNET inp inn gp gn outp outn vocm ibias short gain0 gain1 vdd vss pga_network
.ends

* pga_network: C3, the C4 array with its gain switches, the feedback resistors and the shorting switches
* gp and gn are the amplifier's gates, outp and outn its outputs.
.subckt pga_network inp inn gp gn outp outn vocm ibias short gain0 gain1 vdd vss

* C3, 20 units of 200 fF each side
XC3P1 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P2 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P3 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P4 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P5 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P6 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P7 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P8 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P9 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P10 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P11 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P12 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P13 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P14 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P15 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P16 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P17 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P18 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P19 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3P20 inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N1 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N2 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N3 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N4 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N5 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N6 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N7 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N8 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N9 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N10 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N11 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N12 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N13 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N14 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N15 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N16 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N17 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N18 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N19 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3N20 inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C4, eight 200 fF units each side: one fixed, and groups of 1, 2 and 4 switched at their output plates
* An unselected unit keeps its gate plate and has its output plate on vocm once the gates are released, so
* the gate always carries all eight units and C3, and no switch touches a released gate.
XC4P0 gp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P1 gp x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P2a gp x2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P2b gp x2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P4a gp x4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P4b gp x4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P4c gp x4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4P4d gp x4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N0 gn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N1 gn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N2a gn x2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N2b gn x2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N4a gn x4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N4b gn x4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N4c gn x4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N4d gn x4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gain switches, transmission gates of low-threshold devices
* The output swings 0.12 to 1.28 V at ss_cold, where standard devices barely conduct near mid-supply.
* Each device sits in its own well with its body on the node it connects to the plates (the output or
* vocm), so its threshold never carries body effect. Widths follow the group, 1 um a unit, for about
* 3 kohm and 1 ns a unit at ss_cold mid-supply.
XNP1o x1p sel1 outn outn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPP1o x1p sel1b outn outn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNP1m x1p sel1b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPP1m x1p sel1 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNP2o x2p sel2 outn outn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPP2o x2p sel2b outn outn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNP2m x2p sel2b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPP2m x2p sel2 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNP4o x4p sel4 outn outn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPP4o x4p sel4b outn outn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNP4m x4p sel4b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPP4m x4p sel4 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNN1o x1n sel1 outp outp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPN1o x1n sel1b outp outp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNN1m x1n sel1b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPN1m x1n sel1 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNN2o x2n sel2 outp outp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPN2o x2n sel2b outp outp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNN2m x2n sel2b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPN2m x2n sel2 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNN4o x4n sel4 outp outp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPN4o x4n sel4b outp outp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNN4m x4n sel4b vocm vocm sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPN4m x4n sel4 vocm vocm sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* n-wells of the gain switches, one on each output and one on vocm
XDWSP vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14
XDWSN vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14
XDWSM vss vocm sky130_fd_pr__model__parasitic__diode_pd2nw area=20 perim=18

* isolated p-wells of the NMOS switches, over one deep n-well at vdd
* Areas are estimates for a layout not yet drawn: on each output the three gain switches and the
* shorting switch, on vocm the six gain switches, and a deep n-well 1.2 um beyond them.
DPWSP outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=16 pj=16
DPWSN outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=16 pj=16
DPWSM vocm vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=20 pj=18
XDNW vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=110 perim=44

* gain decoder: group 1 is on below 60 dB, group 2 below 54 dB, group 4 at 42 dB, and every group while short is high
* With the gates tied to their outputs, every free plate then follows the output, and vocm carries none of the
* unselected units' 2.8 pF as the outputs come up at power-up. The unselected plates move to vocm as short falls,
* while the PGA's own switches are still closed.
XPds shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNds shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd1a sel1 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd1b sel1 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd1c sel1 shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd1a sel1 gain0 nand1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd1b nand1 gain1 nand2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd1c nand2 shortb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd2a sel2 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd2b sel2 shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd2a sel2 gain1 nand3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd2b nand3 shortb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd4a nor gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd4b sel4 gain1 nor vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPd4c sel4 shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd4a sel4 gain0 oai vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd4b sel4 gain1 oai vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNd4c oai shortb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPi1 sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNi1 sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPi2 sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNi2 sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPi4 sel4b sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNi4 sel4b sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* feedback resistors, two pseudo-resistors in series
* Both wells go to the driven output, never the floating midpoint, so no junction on the path is biased.
* The gate-side junctions then sit straight across C4, which sets the resistance at 70 C near 2e11 ohm.
XRP1 outn midp outn pseudo_res
XRP2 midp gp outn pseudo_res
XRN1 outp midn outp pseudo_res
XRN2 midn gn outp pseudo_res

* well diodes of the pseudo-resistors, about 24 um2 of well each
XDWP1 vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20
XDWP2 vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20
XDWN1 vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20
XDWN2 vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=20

* shorting switches, closed from the rise of short until 16 us after its fall
* Each switch sits in its own p-well over deep n-well with its body on the driven output, so its
* junction on the gate has no bias. Long channel keeps the channel leakage under 1% of the pseudo-resistor
* current. Its zero-bias drain junction and the pseudo-resistor's gate-side junction carry most of the feedback
* current at 70 C, and they distort a low-frequency swing there (lf_thd bench).
XSWP gp pshort outn outn sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWN gn pshort outp outp sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* switch release delay
* Closing the LNA's switches after an artifact moves its gates, and C1 passes that charge to the electrode,
* which gives it back through its 10 kohm and 1 nF. The PGA stays shorted 16 us longer, so it takes up what
* the LNA's output moves meanwhile. A rising short closes the switches at once.
* We keep the delay between 12 and 21 us. The return seen at the output decays with about 5 us, so about 1 mV
* of it is left at 12 us, and each microsecond of delay stores another 0.3 mV of a 100 uVpp 1 kHz input at 60 dB.
* The corners give 16.3 (tt), 16.8 (ss_cold) and 15.6 us (ff_hot). The inverter's threshold follows the
* supply, which takes the delay from 12.8 us at ff 1.6 V to 20.3 us at ss 2.0 V.
XPrs rs ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58   $ 25 nA within 2% at every corner, 28 mV under the diode's threshold where a w=2 device sat 50 mV under
XPrw ramp short rs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNrr ramp short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCr1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85   $ 0.6 pF, 0.52 to 0.68 pF over the corners
XCr2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCr3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XPsh pshort ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ long channel, the ramp crosses it slowly
XNsh pshort ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads, about 1 fF per 10 um of route across the arrays
C1 gp vss 5f
C2 gn vss 5f
C3 midp vss 1f
C4 midn vss 1f
C5 pshort vss 2f
C6 x1p vss 2f
C7 x2p vss 2f
C8 x4p vss 3f
C9 x1n vss 2f
C10 x2n vss 2f
C11 x4n vss 3f
C12 sel1 vss 3f
C13 sel2 vss 3f
C14 sel4 vss 3f
C15 sel1b vss 3f
C16 sel2b vss 3f
C17 sel4b vss 3f
.ends
