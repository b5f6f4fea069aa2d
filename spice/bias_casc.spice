* bias_casc
.subckt bias_casc iref vcn vcp ipga vocm idac ready vdd vss

* reference, copied one to one by the comparator
* A plain diode, so iref never rises above its operating point while the cascode bias is still down.
* Cascoded on vcn, iref rode at vdd until vcn came up, near 1.4 V on a slow ramp at ss_cold, and every
* mirror on it ran in strong inversion.
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=8 as=17.4 ad=17.4 ps=120.58 pd=120.58   $ 1.5 uA, 25 nA/um; 480 um2 for the comparator's match

* pga bias sink
XMpga pga1 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58   $ 0.5 uA
XMpgac ipga vcn pga1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* dac gate line, 0.42 uA into 100 dac units
* The sink is cascoded. Uncascoded, it followed iref's overshoot during the supply ramp, pulled idac
* far below its operating point and drove vbn 200 to 600 mV over its final value.
XMdac dacs iref vss vss sky130_fd_pr__nfet_01v8 w=17 l=8 as=4.93 ad=4.93 ps=34.58 pd=34.58   $ 0.42 uA, 4.2 nA a unit
XMdacc idac vcn dacs vss sky130_fd_pr__nfet_01v8 w=17 l=1 as=4.93 ad=4.93 ps=34.58 pd=34.58
XPdac1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ the dac unit, 4.2 nA
XPdac2 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac3 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac4 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac5 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac6 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac7 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac8 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac9 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac10 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac11 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac12 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac13 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac14 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac15 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac16 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac17 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac18 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac19 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac20 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac21 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac22 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac23 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac24 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac25 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac26 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac27 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac28 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac29 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac30 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac31 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac32 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac33 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac34 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac35 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac36 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac37 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac38 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac39 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac40 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac41 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac42 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac43 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac44 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac45 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac46 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac47 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac48 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac49 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac50 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac51 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac52 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac53 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac54 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac55 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac56 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac57 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac58 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac59 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac60 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac61 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac62 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac63 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac64 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac65 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac66 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac67 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac68 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac69 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac70 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac71 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac72 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac73 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac74 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac75 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac76 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac77 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac78 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac79 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac80 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac81 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac82 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac83 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac84 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac85 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac86 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac87 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac88 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac89 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac90 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac91 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac92 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac93 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac94 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac95 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac96 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac97 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac98 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac99 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdac100 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nmos cascode bias
XPvcn vcn idac vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 as=16.24 ad=16.24 ps=112.6 pd=112.6   $ 0.25 uA
* Twelve copies of the lna cascode in series at a twelfth of its 3 uA give its own Vgs.
XMvcn1 vcn vcn vcn1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn2 vcn1 vcn vcn2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn3 vcn2 vcn vcn3 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn4 vcn3 vcn vcn4 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn5 vcn4 vcn vcn5 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn6 vcn5 vcn vcn6 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn7 vcn6 vcn vcn7 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn8 vcn7 vcn vcn8 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn9 vcn8 vcn vcn9 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn10 vcn9 vcn vcn10 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn11 vcn10 vcn vcn11 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvcn12 vcn11 vcn vcnr vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 1 Mohm, 0.25 V under the stack
XRvcn1 vcnr rn1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn6 rn5 rn6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn7 rn6 rn7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn8 rn7 rn8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn9 rn8 rn9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn10 rn9 rn10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn11 rn10 rn11 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn12 rn11 rn12 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn13 rn12 rn13 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn14 rn13 rn14 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn15 rn14 rn15 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn16 rn15 rn16 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn17 rn16 rn17 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn18 rn17 rn18 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn19 rn18 rn19 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcn20 rn19 vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
* start-up, lifts vcn while idac is still at vdd, off once idac sits a Vsg below vdd
XMst vdd idac vcn vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* idac start-up pull-down
* While the dac units at idac carry less than about 1 nA each, det is low and kick pulls idac down
* through a sink of about 0.65 uA, and the 0.4 uA sink finishes. det takes a few hundred ns to trip,
* so the sink is kept weak. At 2 uA idac ran 30 mV past its operating point, and the DAC units
* carried half as much again as their final current while top rose. This one stops within 7 mV.
XPdet1 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ copies of the dac unit
XPdet2 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet3 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet4 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet5 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet6 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet7 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet8 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet9 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet10 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet11 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet12 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet13 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet14 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet15 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet16 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet17 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet18 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet19 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPdet20 det idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMdet det iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 19 nA, 1 nA a detector unit
XPkick kick det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNkick kick det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMpd idac kick pdc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkc pdc vcn pds vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58   $ cascoded as the dac sink
XMk pds iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ about 0.65 uA at tt

* bias valid
* ready rises once the DAC units carry current, the supply covers the vcp stack and a fixed wait from
* det has passed. After a slow ramp it also waits out a hold-off of about twice the time that vcp lay
* starved with iref already up, at most some 5 ms. vcp follows vdd to the end of the ramp, so no
* supply level alone marks the bias as settled.
* Every condition switches a current-limited path, so no gate but the schmitt trigger sits on a
* slowly moving node.

* supply covers the vcp stack
XNrc roomy iref vcp vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a copy of the reference on vcp, 19 nA with vcp at vss
XPru roomy idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a dac unit, so roomy rises once vcp is some 50 mV up

* ramp memory
* A second copy on vcp charges mem through a quarter-scale mirror while vcp lies starved, and a sink
* of a fifth of that drains it all the time. XNh senses mem from its source, so it feeds mem its
* pull-up, which is kept well under the sink. A ramp of a few milliseconds or more takes mem close
* to vdd, which holds ready for about 5 ms.
XNrs ms iref vcp vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPmc1 ms ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPmc2 ms ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPmc3 ms ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPmc4 ms ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPma mem ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a quarter, about 4.7 nA
* sink and pull-up from a slow line of their own, which only has to be up by the end of a slow ramp
XNtl tl iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 7.6 nA
XPtl1 tl tl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPtl2 tl tl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPmd1 md1 tl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ two long units in series, about 0.85 nA
XPmd2 mdd tl md1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNmdd mdd mdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNmds mem mdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCm1 mem vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCm2 mem vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCm3 mem vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XNh holdn iref mem vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a copy of the reference on mem, so holdn rises while mem is over some 60 mV
XPhu1 hu1 tl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ four long units in series, about 0.4 nA
XPhu2 hu2 tl hu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPhu3 hu3 tl hu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPhu4 holdn tl hu3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNov over holdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPov over idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* fixed wait from det
XNwr wait kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPwc wc idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPwk wait kick wc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCw wait vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4   $ about 8 us to the crossing at tt

* output
* rdyb falls once det, roomy and over are high and wait has risen to about a Vgs. XPrw holds rdyb at
* vdd from power-up, where det still floats and the dac units are off, and XPrl limits the current
* that it and the stack share while wait crosses.
XPrl rl vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPrw rdyb wait rl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPru2 rdyb idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ a dac unit keeps rdyb high once wait is up
XNrd rdyb det r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNrr r1 roomy r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNrh r2 over r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNrw r3 wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* schmitt trigger, so ready snaps however slowly rdyb falls
XPs1 ps rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPs2 ready1 rdyb ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPs3 vss ready1 ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNs1 ns rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNs2 ready1 rdyb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNs3 vdd ready1 ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPo2 ready2 ready1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNo2 ready2 ready1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPo3 ready ready2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNo3 ready ready2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ long, edges of some 10 ns with no current spike

* pmos cascode bias
XMvcp vcp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 0.25 uA, saturated down to 0.16 V at ss_cold
* 1 Mohm, 0.25 V over the stack
XRvcp1 vdd rp1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp6 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp7 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp8 rp7 rp8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp9 rp8 rp9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp10 rp9 rp10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp11 rp10 rp11 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp12 rp11 rp12 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp13 rp12 rp13 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp14 rp13 rp14 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp15 rp14 rp15 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp16 rp15 rp16 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp17 rp16 rp17 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp18 rp17 rp18 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp19 rp18 rp19 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XRvcp20 rp19 vcpr vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=49
XPvcp1 vcp1 vcp vcpr vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp2 vcp2 vcp vcp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp3 vcp3 vcp vcp2 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp4 vcp4 vcp vcp3 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp5 vcp5 vcp vcp4 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp6 vcp6 vcp vcp5 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp7 vcp7 vcp vcp6 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp8 vcp8 vcp vcp7 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp9 vcp9 vcp vcp8 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp10 vcp10 vcp vcp9 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp11 vcp11 vcp vcp10 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPvcp12 vcp vcp vcp11 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* output common mode
XPocm vocm idac vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 as=6.38 ad=6.38 ps=44.58 pd=44.58   $ 0.1 uA
XMocm vocm vocm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ about 0.7 V

* wire loads, 2 fF per net from estimated route length
Cw_iref iref vss 2f
Cw_vcn vcn vss 2f
Cw_vcnr vcnr vss 2f
Cw_vcp vcp vss 2f
Cw_vcpr vcpr vss 2f
Cw_ipga ipga vss 2f
Cw_vocm vocm vss 2f
Cw_idac idac vss 2f
Cw_det det vss 2f
Cw_kick kick vss 2f
Cw_ready ready vss 2f
Cw_roomy roomy vss 2f
Cw_mem mem vss 2f
Cw_holdn holdn vss 2f
Cw_wait wait vss 2f
Cw_rdyb rdyb vss 2f
Cw_over over vss 2f
.ends
