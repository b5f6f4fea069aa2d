* bias_casc
.subckt bias_casc iref vcn vcp ipga vocm idac vdd vss
* reference, low-voltage cascode so every mirror output sees the same drain
XMref ref iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58   $ 1.5 uA, 50 nA/um
XMrefc iref vcn ref vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
* pga bias sink
XMpga pga1 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 0.5 uA
XMpgac ipga vcn pga1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* pmos cascode bias
XMvcp vcp1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 0.1 uA
XMvcpc vcp vcn vcp1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ Vsg of the lna cascode plus 0.25 V
* dac reference, uncascoded so the loop through vcn starts on its own
XMdac idac iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ 0.1 uA, 25 dac units
XPdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 as=7.25 ad=7.25 ps=50.58 pd=50.58   $ same density as the 4 nA dac unit
* nmos cascode bias
XPvcn vcn idac vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 as=7.25 ad=7.25 ps=50.58 pd=50.58   $ 0.1 uA
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ Vgs of the lna cascode plus 0.25 V
* output common mode
XPocm vocm idac vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 as=7.25 ad=7.25 ps=50.58 pd=50.58   $ 0.1 uA
XMocm vocm vocm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ about 0.7 V
* wire loads, 2 fF per net from estimated route length
Cw_vcn vcn vss 2f
Cw_vcp vcp vss 2f
Cw_ipga ipga vss 2f
Cw_vocm vocm vss 2f
Cw_idac idac vss 2f
Cw_iref iref vss 2f
.ends
