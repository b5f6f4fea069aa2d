* bias_casc_dual: bias_casc with a second PGA bias sink and output common-mode source, for dual
* Each PGA has its own reference diode on its own line, so neither PGA's bias node carries the other's signal.
.subckt bias_casc_dual iref vcn vcp ipga vocm ipgab vocmb idac ready vdd vss
Xcore iref vcn vcp ipga vocm idac ready vdd vss bias_casc

* second pga bias sink, as the first
XMpgab pgab1 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58   $ 0.5 uA
XMpgacb ipgab vcn pgab1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* second output common mode, as the first
XPocmb vocmb idac vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58   $ 0.1 uA
XMocmb vocmb vocmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ about 0.7 V

* wire loads, 2 fF per net from estimated route length
Cw_ipgab ipgab vss 2f
Cw_vocmb vocmb vss 2f
Cw_pgab1 pgab1 vss 2f
.ends
