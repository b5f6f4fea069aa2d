* pga: capacitive-feedback programmable gain stage, 26 dB
.subckt pga inp inn outp outn vocm ibias short vdd vss

XOTA gp gn outp outn cmfb ibias vdd vss pga_ota
XCMFB outp outn vocm cmfb ibias vdd vss pga_cmfb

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

* C4, one 200 fF unit each side
XC4P gp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N gn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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

* shorting switches, closed from the rise of short until about 45 us after its fall
* Each switch sits in its own p-well over deep n-well with its body on the driven output, so its
* junction on the gate has no bias. Long channel keeps the channel leakage under 1% of the pseudo-resistor
* current, but the zero-bias drain junction conducts about as much as the pseudo-resistors at 70 C.
XSWP gp pshort outn outn sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWN gn pshort outp outp sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* switch release delay
* Closing the LNA's switches after an artifact moves its gates, and C1 passes that charge to the electrode,
* which gives it back through its own 10 kohm and 1 nF over tens of microseconds. The PGA stays shorted
* about 45 us longer, a ramp of 20 nA into 1 pF to half the supply, and so takes up what the LNA's output
* moves meanwhile. A rising short closes the switches at once.
XPrs rs ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 20 nA, a 25th of the reference diode
XPrw ramp short rs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNrr ramp short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCr1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCr2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCr3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCr4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCr5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XPsh pshort ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ long channel, the ramp crosses it slowly
XNsh pshort ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads, about 1 fF per 10 um of route across the arrays
C1 gp vss 5f
C2 gn vss 5f
C3 midp vss 1f
C4 midn vss 1f
C5 pshort vss 2f
.ends
