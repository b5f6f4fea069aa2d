pga loop gain bench
.option num_threads=1
* The default 1 pA current tolerance exceeds the pseudo-resistor currents and leaves the released gates anywhere.
.option abstol=1e-17
* The released solve near 1e15 ohm needs far more Newton steps than the default 100 before it gives up.
.option itl1=10000
.param calhigh=1

* biases
Vvss vss 0 0
Vvocm vocm 0 0.7
Vcal cal 0 {vdd*calhigh}
Vcm cm 0 1.0

* open-loop copy of the PGA with two break points
* fbp and fbn feed C4 and the pseudo-resistors, sensep and sensen the CMFB inputs, and the OTA and CMFB
* have their own supplies so that their currents can be read apart.
.subckt pga_loop inp inn outp outn fbp fbn sensep sensen vocm ibias cal vddota vddcmfb vss
XOTA gp gn outp outn cmfb ibias vddota vss pga_ota
XCMFB sensep sensen vocm cmfb ibias vddcmfb vss pga_cmfb
XC3P inp gp c3_array
XC3N inn gn c3_array
XC4P gp fbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4N gn fbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRP1 fbn midp fbn pseudo_res
XRP2 midp gp fbn pseudo_res
XRN1 fbp midn fbp pseudo_res
XRN2 midn gn fbp pseudo_res
XSWP gp cal fbn fbn sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWN gn cal fbp fbp sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
C1 gp vss 5f
C2 gn vss 5f
.ends

.subckt c3_array a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC10 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC11 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC13 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC14 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC15 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC16 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC17 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC19 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC20 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

* differential loop, broken at the output with 1e9 H and 1 F
* The outputs carry 190 fF for C4 in series with C3, which the break takes off them.
Vdlota dlvddota 0 {vdd}
Vdlcmfb dlvddcmfb 0 {vdd}
Idl dlibias 0 0.5u
XDL cm cm dlp dln dlfbp dlfbn dlp dln vocm dlibias cal dlvddota dlvddcmfb vss pga_loop
Cdlp dlp 0 2p
Cdln dln 0 2p
Cdlfp dlp 0 190f
Cdlfn dln 0 190f
Ldlp dlp dlfbp 1e9
Ldln dln dlfbn 1e9
Vdlt dlt 0 dc 0 ac 1
Edlp dltp 0 dlt 0 0.5
Edln dltn 0 dlt 0 -0.5
Cdltp dltp dlfbp 1
Cdltn dltn dlfbn 1

* common-mode loop, broken at the CMFB inputs
Vclota clvddota 0 {vdd}
Vclcmfb clvddcmfb 0 {vdd}
Icl clibias 0 0.5u
XCL cm cm clp cln clp cln clsp clsn vocm clibias cal clvddota clvddcmfb vss pga_loop
Cclp clp 0 2p
Ccln cln 0 2p
Lclp clp clsp 1e9
Lcln cln clsn 1e9
Vclt clt 0 dc 0 ac 1
Ccltp clt clsp 1
Ccltn clt clsn 1

* seeds for the released solve, copied from the cal state
.param seedop=0.7 seedon=0.7 seedgp=0.7 seedgn=0.7 seedmp=0.7 seedmn=0.7
.nodeset v(dlp)={seedop} v(dln)={seedon} v(xdl.gp)={seedgp} v(xdl.gn)={seedgn} v(xdl.midp)={seedmp} v(xdl.midn)={seedmn}
.nodeset v(clp)={seedop} v(cln)={seedon} v(xcl.gp)={seedgp} v(xcl.gn)={seedgn} v(xcl.midp)={seedmp} v(xcl.midn)={seedmn}
* The pseudo-resistors' inner nodes float as high as their ends and sit at the output they hang from.
.nodeset v(xdl.xrp1.k1)={seedon} v(xdl.xrp1.m)={seedon} v(xdl.xrp1.k2)={seedon} v(xdl.xrp2.k1)={seedon} v(xdl.xrp2.m)={seedon} v(xdl.xrp2.k2)={seedon}
.nodeset v(xdl.xrn1.k1)={seedop} v(xdl.xrn1.m)={seedop} v(xdl.xrn1.k2)={seedop} v(xdl.xrn2.k1)={seedop} v(xdl.xrn2.m)={seedop} v(xdl.xrn2.k2)={seedop}
.nodeset v(xcl.xrp1.k1)={seedon} v(xcl.xrp1.m)={seedon} v(xcl.xrp1.k2)={seedon} v(xcl.xrp2.k1)={seedon} v(xcl.xrp2.m)={seedon} v(xcl.xrp2.k2)={seedon}
.nodeset v(xcl.xrn1.k1)={seedop} v(xcl.xrn1.m)={seedop} v(xcl.xrn1.k2)={seedop} v(xcl.xrn2.k1)={seedop} v(xcl.xrn2.m)={seedop} v(xcl.xrn2.k2)={seedop}

.control
set num_threads=1

* cal state
op
let calsupply = -(i(vdlota)+i(vdlcmfb))*1e6
set calsupply = "$&calsupply"
let vop = v(dlp)
let von = v(dln)
let vgp = v(xdl.gp)
let vgn = v(xdl.gn)
let vmp = v(xdl.midp)
let vmn = v(xdl.midn)
alterparam seedop = $&vop
alterparam seedon = $&von
alterparam seedgp = $&vgp
alterparam seedgn = $&vgn
alterparam seedmp = $&vmp
alterparam seedmn = $&vmn

* released
alterparam calhigh=0
reset
op
let iota = -i(vdlota)*1e6
let icmfb = -i(vdlcmfb)*1e6
let supplyerr = ((iota+icmfb)/$calsupply - 1)*100
echo "pga_ota_ua = $&iota"
echo "pga_cmfb_ua = $&icmfb"
echo "pga_loop_supply_error_pct = $&supplyerr"

* loop gains, from 10 Hz where the 1e9 H break is open
ac dec 20 10 100meg
let tdm = -(v(dlp)-v(dln))/(v(dlfbp)-v(dlfbn))
let tcm = -(v(clp)+v(cln))/(v(clsp)+v(clsn))
let tdmdb = db(tdm)
let tcmdb = db(tcm)
let tdmph = 180/pi*cph(tdm)
let tcmph = 180/pi*cph(tcm)
meas ac pga_loop_gain_db find tdmdb at=1e3
meas ac pga_loop_gain_10hz_db find tdmdb at=10
meas ac fudm when tdmdb=0 fall=1
meas ac fucm when tcmdb=0 fall=1
meas ac phdm find tdmph at=fudm
meas ac phcm find tcmph at=fucm
let pga_pm_deg = 180 + phdm
let pga_cmfb_pm_deg = 180 + phcm
let pga_ugf_khz = fudm/1e3
let pga_cmfb_ugf_khz = fucm/1e3
echo "pga_pm_deg = $&pga_pm_deg"
echo "pga_ugf_khz = $&pga_ugf_khz"
echo "pga_cmfb_pm_deg = $&pga_cmfb_pm_deg"
echo "pga_cmfb_ugf_khz = $&pga_cmfb_ugf_khz"
.endc
.end
