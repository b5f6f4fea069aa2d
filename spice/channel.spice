* clinicfront channel, analog top level
.subckt channel inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 d7 cal short gain0 gain1 cmp ready vdd vss

* cal complement for the follower and the comparator
XPcalb calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNcalb calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* signal path
XLNA inp inn lnap lnan vbn vcn vcp short vdd vss lna
XPGA lnap lnan outp outn vocm ipga short gain0 gain1 vdd vss pga

* bias and calibration
XCASC iref vcn vcp ipga vocm idac ready vdd vss bias_casc
XDAC d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac iref vbn vdd vss bias_dac
XCMP vbn vcn vcp iref cal calb cmp vdd vss cal_comp

* wire loads between blocks, about 0.2 fF per um over the estimated floorplan
* vbn runs 300 um to both LNA sides and the replica, lnap and lnan 150 um to the C3 arrays,
* short 200 um along both signal paths.
CWvbn vbn vss 60f
CWvcn vcn vss 40f
CWvcp vcp vss 40f
CWlnap lnap vss 30f
CWlnan lnan vss 30f
CWcal cal vss 40f
CWcalb calb vss 40f
CWshort short vss 40f
CWgain0 gain0 vss 20f
CWgain1 gain1 vss 20f
CWready ready vss 10f
CWiref iref vss 20f
CWipga ipga vss 20f
CWvocm vocm vss 20f
.ends channel
