clinicfront loop bench: LNA, PGA differential and common-mode loop gains
.option num_threads=1
* The default 1 pA current tolerance exceeds the pseudo-resistor currents and leaves the released gates anywhere.
* At ss_cold the released solve never meets 1e-17 A and falls back to a transient op. At 1e-16 A it converges
* with the released gates within 0.3 mV of their cal-state voltages.
.option abstol=1e-16
* The released solve near 1e15 ohm needs far more Newton steps than the default 100 before it gives up.
.option itl1=10000
.param calhigh=1 vbias=0.45
.include spice/pga.spice

* C1, 50 units of 200 fF
.subckt c1_array a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC7 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC8 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC10 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC11 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC12 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC13 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC14 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC15 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC16 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC17 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC18 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC19 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC20 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC21 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC22 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC23 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC24 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC25 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC26 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC27 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC28 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC29 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC30 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC31 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC32 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC33 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC34 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC35 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC36 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC37 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC38 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC39 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC40 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC41 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC42 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC43 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC44 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC45 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC46 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC47 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC48 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC49 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC50 a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends c1_array

* LNA with side p's output split from its C2 units
* The core keeps the PMOS gate's pseudo-resistor and switch on outp, so that path stays closed. It is
* 3e11 ohm or more against the 200 fF of C2 and only bends the loop gain below a few hertz.
.subckt lna_probed inp inn outp outn fbp vbn vcn vcp cal calb vdd vss
XCORE gnp gpp outp gnn gpn outn vbn vcn vcp cal vdd vss lna_core
XC1gnp inp gnp c1_array
XC1gpp inp gpp c1_array
XC2gnp fbp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2gpp fbp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn inn gnn c1_array
XC1gpn inn gpn c1_array
XC2gnn outn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2gpn outn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends lna_probed

* PGA with its outputs split from the feedback network and cmfb split between the CMFB and the sinks
* fbp and fbn carry C4, the pseudo-resistors and the switches; outp and outn carry the OTA, the CMFB inputs and the load.
.subckt pga_probed inp inn outp outn fbp fbn sinks cmfb vocm ibias cal gain0 gain1 vdd vss
XOTA gp gn outp outn sinks ibias vdd vss pga_ota
XCMFB outp outn vocm cmfb ibias vdd vss pga_cmfb
XNET inp inn gp gn fbp fbn vocm ibias cal gain0 gain1 vdd vss pga_network
.ends pga_probed

* supplies, the LNA on its own so that its current reads apart
Vdd vdd 0 {vdd}
Vddlna vddlna 0 {vdd}
Vss vss 0 0
Vcal cal 0 {vdd*calhigh}
Vcalb calb 0 {vdd*(1-calhigh)}

* biases
Iref vdd iref 1.5u
XCASC iref vcn vcp ipga vocm idac ready vdd vss bias_casc
Vbn vbn 0 {vbias}

* matched electrodes, input at ground
R1p 0 e1p 10k
R2p e1p inp 10meg
C1p e1p inp 1n
R1n 0 e1n 10k
R2n e1n inn 10meg
C1n e1n inn 1n

* LNA into the PGA, 2 pF on each output
XLNA inp inn lnap lnan lnafb vbn vcn vcp cal calb vddlna vss lna_probed
Vgain0 gain0 0 {vdd*(gain_step-2*floor(gain_step/2))}
Vgain1 gain1 0 {vdd*floor(gain_step/2)}
XPGA lnap lnan outp outn fbp fbn sinks cmfb vocm ipga cal gain0 gain1 vdd vss pga_probed
Clp outp 0 2p
Cln outn 0 2p

* wire loads between blocks, about 0.2 fF per um over the channel's floorplan
CWvbn vbn vss 60f
CWvcn vcn vss 40f
CWvcp vcp vss 40f
CWlnap lnap vss 30f
CWlnan lnan vss 30f
CWipga ipga vss 20f
CWvocm vocm vss 20f
CWiref iref vss 20f

* Tian probes, the series source and the injected current both on the driving side of each break
Vlna lnap lnafb dc 0 ac 1
Ilna 0 lnap dc 0 ac 0
Vpgap outp fbp dc 0 ac 0
Vpgan outn fbn dc 0 ac 0 180
Ipgap 0 outp dc 0 ac 0
Ipgan 0 outn dc 0 ac 0 180
Vcm cmfb sinks dc 0 ac 0
Icm 0 cmfb dc 0 ac 0

* seeds for the released solve, copied from the cal state
.param ns_gnp=0.4 ns_gpp=1 ns_gnn=0.4 ns_gpn=1 ns_lnap=1 ns_lnan=1
.param ns_gp=0.7 ns_gn=0.7 ns_midp=0.7 ns_midn=0.7 ns_outp=0.7 ns_outn=0.7
.nodeset v(xlna.gnp)={ns_gnp} v(xlna.gpp)={ns_gpp} v(xlna.gnn)={ns_gnn} v(xlna.gpn)={ns_gpn} v(lnap)={ns_lnap} v(lnan)={ns_lnan}
.nodeset v(xpga.gp)={ns_gp} v(xpga.gn)={ns_gn} v(xpga.xnet.midp)={ns_midp} v(xpga.xnet.midn)={ns_midn} v(outp)={ns_outp} v(outn)={ns_outn}
* The pseudo-resistors' inner nodes take the voltage of their released end.
.nodeset v(xlna.xcore.xrnp_k1)={ns_gnp} v(xlna.xcore.xrnp_m)={ns_gnp} v(xlna.xcore.xrnp_k2)={ns_gnp}
.nodeset v(xlna.xcore.xrnn_k1)={ns_gnn} v(xlna.xcore.xrnn_m)={ns_gnn} v(xlna.xcore.xrnn_k2)={ns_gnn}
.nodeset v(xlna.xcore.xrpp_k1)={ns_gpp} v(xlna.xcore.xrpp_m)={ns_gpp} v(xlna.xcore.xrpp_k2)={ns_gpp}
.nodeset v(xlna.xcore.xrpn_k1)={ns_gpn} v(xlna.xcore.xrpn_m)={ns_gpn} v(xlna.xcore.xrpn_k2)={ns_gpn}
.nodeset v(xpga.xnet.xrp1.k1)={ns_midp} v(xpga.xnet.xrp1.m)={ns_midp} v(xpga.xnet.xrp1.k2)={ns_midp}
.nodeset v(xpga.xnet.xrp2.k1)={ns_gp} v(xpga.xnet.xrp2.m)={ns_gp} v(xpga.xnet.xrp2.k2)={ns_gp}
.nodeset v(xpga.xnet.xrn1.k1)={ns_midn} v(xpga.xnet.xrn1.m)={ns_midn} v(xpga.xnet.xrn1.k2)={ns_midn}
.nodeset v(xpga.xnet.xrn2.k1)={ns_gn} v(xpga.xnet.xrn2.m)={ns_gn} v(xpga.xnet.xrn2.k2)={ns_gn}

.control
set num_threads=1

* vbn search for 3.0 uA a side, switches closed
* Its solves go straight to gmin stepping, where the direct solve spent its 10000 steps for nothing, and use KLU.
* reset restores the deck's options, so the cal-state and released solves below try the direct solve first,
* which the released circuit at ss_cold needs, with the default solver.
option noopiter
option klu
set lo = 0.2
set hi = 0.7
let k = 0
while k < 16
  let mid = ($lo + $hi)/2
  alter vbn dc = $&mid
  op
  let side = -i(vddlna)/2
  if side > 3e-6
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let k = k + 1
end
let vbnset = ($lo + $hi)/2
echo "loop_vbn_v = $&vbnset"

* cal state
alterparam vbias = $&vbnset
reset
op
let calsupply = -(i(vdd) + i(vddlna))
set calsupply = "$&calsupply"
let node = v(xlna.gnp)
alterparam ns_gnp = $&node
let node = v(xlna.gpp)
alterparam ns_gpp = $&node
let node = v(xlna.gnn)
alterparam ns_gnn = $&node
let node = v(xlna.gpn)
alterparam ns_gpn = $&node
let node = v(lnap)
alterparam ns_lnap = $&node
let node = v(lnan)
alterparam ns_lnan = $&node
let node = v(xpga.gp)
alterparam ns_gp = $&node
let node = v(xpga.gn)
alterparam ns_gn = $&node
let node = v(xpga.xnet.midp)
alterparam ns_midp = $&node
let node = v(xpga.xnet.midn)
alterparam ns_midn = $&node
let node = v(outp)
alterparam ns_outp = $&node
let node = v(outn)
alterparam ns_outn = $&node

* released
alterparam calhigh = 0
reset
op
* every drain current of the released solution, for the current balance at the amplifier outputs
set altshow
show all : id > released_id.txt
unset altshow
let supply = -(i(vdd) + i(vddlna))
let loop_cal_supply_ua = $calsupply*1e6
let loop_supply_ua = supply*1e6
let loop_supply_shift_pct = (supply/$calsupply - 1)*100
let loop_lna_side_ua = -i(vddlna)/2*1e6
let loop_lna_out_v = v(lnap)
let loop_pga_ocm_mv = ((v(outp) + v(outn))/2 - v(vocm))*1e3
echo "loop_cal_supply_ua = $&loop_cal_supply_ua"
echo "loop_supply_ua = $&loop_supply_ua"
echo "loop_supply_shift_pct = $&loop_supply_shift_pct"
echo "loop_lna_side_ua = $&loop_lna_side_ua"
echo "loop_lna_out_v = $&loop_lna_out_v"
echo "loop_pga_ocm_mv = $&loop_pga_ocm_mv"

* LNA loop
ac dec 20 0.01 100meg
set lnav = $curplot
alter @vlna[acmag] = 0
alter @ilna[acmag] = 1
ac dec 20 0.01 100meg
set lnai = $curplot
alter @ilna[acmag] = 0

* PGA differential loop, half a unit on each side
alter @vpgap[acmag] = 0.5
alter @vpgan[acmag] = 0.5
ac dec 20 0.01 100meg
set pgav = $curplot
alter @vpgap[acmag] = 0
alter @vpgan[acmag] = 0
alter @ipgap[acmag] = 0.5
alter @ipgan[acmag] = 0.5
ac dec 20 0.01 100meg
set pgai = $curplot
alter @ipgap[acmag] = 0
alter @ipgan[acmag] = 0

* common-mode loop
alter @vcm[acmag] = 1
ac dec 20 0.01 100meg
set cmv = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 0.01 100meg
set cmi = $curplot

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 driven by the series source and run 2 by the current
let v1 = {$lnav}.v(lnap)
let i1 = {$lnav}.i(vlna)
let v2 = {$lnai}.v(lnap)
let i2 = {$lnai}.i(vlna)
let tlna = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = {$pgav}.v(outp) - {$pgav}.v(outn)
let i1 = {$pgav}.i(vpgap) - {$pgav}.i(vpgan)
let v2 = {$pgai}.v(outp) - {$pgai}.v(outn)
let i2 = {$pgai}.i(vpgap) - {$pgai}.i(vpgan)
let tpga = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = {$cmv}.v(cmfb)
let i1 = {$cmv}.i(vcm)
let v2 = {$cmi}.v(cmfb)
let i2 = {$cmi}.i(vcm)
let tcm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let lnare = real(tlna)
let lnaim = imag(tlna)
let pgare = real(tpga)
let pgaim = imag(tpga)
let cmre = real(tcm)
let cmim = imag(tcm)
wrdata loop.dat lnare lnaim pgare pgaim cmre cmim
.endc
.end
