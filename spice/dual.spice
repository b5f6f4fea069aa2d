* clinicfront dual, two signal paths on one bias generator, calibration comparator and logic
.subckt dual inpa inna outpa outna inpb innb outpb outnb iref d0 d1 d2 d3 d4 d5 d6 d7 cal short gain0 gain1
+ cmp ready vdd vss

* cal complement for the follower and the comparator
XPcalb calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcalb calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* signal path a
XLNAA inpa inna lnapa lnana vbn vcn vcp short vdd vss lna
XPGAA lnapa lnana outpa outna vocma ipgaa short gain0 gain1 vdd vss pga

* signal path b, on the same vbn, vcn, vcp, short and gain word
XLNAB inpb innb lnapb lnanb vbn vcn vcp short vdd vss lna
XPGAB lnapb lnanb outpb outnb vocmb ipgab short gain0 gain1 vdd vss pga

* bias and calibration, one of each
* The follower drives both LNAs' gates while cal is high, so it is scaled for two.
XCASC iref vcn vcp ipgaa vocma ipgab vocmb idac ready vdd vss bias_casc_dual
XDAC d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac iref vbn vdd vss bias_dac lnas=2
XCMP vbn vcn vcp iref cal calb cmp vdd vss cal_comp

* wire loads between blocks, about 0.2 fF per um over the estimated floorplan
* The two channels sit side by side with the bias generator between them: vbn, vcn and vcp run
* 600 um to both LNAs and the replica, short and the gain word 400 um along both signal paths,
* each PGA's bias current and vocm 100 um, and each LNA's outputs 150 um to its C3 arrays.
CWvbn vbn vss 120f
CWvcn vcn vss 80f
CWvcp vcp vss 80f
CWlnapa lnapa vss 30f
CWlnana lnana vss 30f
CWlnapb lnapb vss 30f
CWlnanb lnanb vss 30f
CWcal cal vss 40f
CWcalb calb vss 40f
CWshort short vss 80f
CWgain0 gain0 vss 40f
CWgain1 gain1 vss 40f
CWready ready vss 10f
CWiref iref vss 20f
CWipgaa ipgaa vss 20f
CWipgab ipgab vss 20f
CWvocma vocma vss 20f
CWvocmb vocmb vss 20f
.ends dual
