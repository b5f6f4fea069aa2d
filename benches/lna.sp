LNA block bench
.option num_threads=1
* With the PGA as the load, the cal-state solves at ss_cold need a direct Newton attempt before gmin stepping.
* 100 steps of it left one solve to the transient fall-back there, and 300 left none.
.option itl1=300
.include spice/lna.spice
.include spice/pga.spice

* supplies and biases
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0.45

* cascode biases from bias_casc, on a supply of its own so the lna current reads alone
Vddb vddb 0 {vdd}
Iref vddb iref 1.5u
Vipga vddb ipga 0
XBIAS iref vcn vcp ipga vocm idac ready vddb vss bias_casc
Vcal cal 0 {vdd}
Vpga pga 0 0.7

* differential input through matched electrodes
Vin vx 0 dc 0 ac 1
Ep ep 0 vx 0 0.5
En en 0 vx 0 -0.5
R1p ep e1p 10k noisy=0
R2p e1p inp 10meg noisy=0
C1p e1p inp 1n
R1n en e1n 10k noisy=0
R2n e1n inn 10meg noisy=0
C1n e1n inn 1n

* device under test, loaded by the PGA and its sampling capacitors
XLNA inp inn outp outn vbn vcn vcp cal vdd vss lna
* Near the upper corner the PGA input is C3 in series with about 1.3 Mohm, not 4 pF to ground,
* so the LNA drives the whole PGA. The PGA has a supply of its own, which keeps it out of the vbn search,
* and is biased as in the pga bench.
Vddpga vddpga 0 {vdd}
Vpgaocm pgaocm 0 0.7
Ipgabias pgabias 0 0.5u
Vgain0 gain0 0 {vdd*(gain_step-2*floor(gain_step/2))}
Vgain1 gain1 0 {vdd*floor(gain_step/2)}
XPGA outp outn pgap pgan pgaocm pgabias cal gain0 gain1 vddpga vss pga
CPGAp pgap 0 2p
CPGAn pgan 0 2p
* The PGA's gates hang on up to 1e15 ohm, and without seeds the solves at ss_cold fall back to transient ones.
.nodeset v(pgap)=0.7 v(pgan)=0.7 v(xpga.gp)=0.7 v(xpga.gn)=0.7 v(xpga.xnet.midp)=0.7 v(xpga.xnet.midn)=0.7
.nodeset v(xpga.xnet.xrp1.k1)=0.7 v(xpga.xnet.xrp1.m)=0.7 v(xpga.xnet.xrp1.k2)=0.7 v(xpga.xnet.xrp2.k1)=0.7 v(xpga.xnet.xrp2.m)=0.7 v(xpga.xnet.xrp2.k2)=0.7
.nodeset v(xpga.xnet.xrn1.k1)=0.7 v(xpga.xnet.xrn1.m)=0.7 v(xpga.xnet.xrn1.k2)=0.7 v(xpga.xnet.xrn2.k1)=0.7 v(xpga.xnet.xrn2.m)=0.7 v(xpga.xnet.xrn2.k2)=0.7

* open loop copy, gates driven through 1 F and held at DC by 1e9 H
Vddol vddol 0 {vdd}
XOL gnol gpol outol gnol2 gpol2 outol2 vbn vcn vcp cal vddol vss lna_core
Vt vt 0 dc 0 ac 1
CTn vt gnol 1
CTp vt gpol 1
LTn gnol vbn 1e9
LTp gpol outol 1e9
LTn2 gnol2 vbn 1e9
LTp2 gpol2 outol2 1e9
* 4 pF of PGA input plus the two C2 units
CLol outol pga 4.4p
CLol2 outol2 pga 4.4p

* pseudo-resistor with 10 mV across it
Vra ra 0 0.45
Vrb ra rb 10m
XR ra rb ra pseudo_res

.control
set num_threads=1
save all
* vbn search for 3.0 uA per side, switches closed
set lo = 0.25
set hi = 0.65
let k = 0
while k < 16
  let mid = ($lo + $hi)/2
  alter vbn dc = $&mid
  op
  let iside = -i(vdd)/2
  if iside > 3e-6
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let k = k + 1
end
let vbnset = ($lo + $hi)/2
echo "lna_vbn_v = $&vbnset"
alter vbn dc = $&vbnset
op
let vddv = v(vdd)
let ical = -i(vdd)*1e6
let rp = abs(10m/i(vrb))/1e9
echo "lna_cal_supply_ua = $&ical"
echo "lna_rpseudo_gohm = $&rp"
* input and cascode drain voltages, taken with the switches closed
let nvds = v(xlna.xcore.xnp)
let pvsd = v(vdd) - v(xlna.xcore.xpp)
let ncvds = v(outp) - v(xlna.xcore.xnp)
let pcvsd = v(xlna.xcore.xpp) - v(outp)
echo "lna_nmos_vds_v = $&nvds"
echo "lna_pmos_vsd_v = $&pvsd"
echo "lna_ncasc_vds_v = $&ncvds"
echo "lna_pcasc_vsd_v = $&pcvsd"
let vcnb = v(vcn)
let vcpb = v(vcp)
echo "lna_vcn_v = $&vcnb"
echo "lna_vcp_v = $&vcpb"
set vddval = "$&vddv"
* release, with gmin as in the channel benches (benches/channel_static.inc)
alter vcal dc = 0
option gmin=1e-14
op
let isupply = -i(vdd)*1e6
let gnoff = (v(xlna.gnp) - v(vbn))*1e3
let gpoff = (v(xlna.gpp) - v(outp))*1e3
let gnoffn = (v(xlna.gnn) - v(vbn))*1e3
let gpoffn = (v(xlna.gpn) - v(outn))*1e3
let vop = v(outp)
let vxn = v(xlna.xcore.xnp)
let vxp = v(xlna.xcore.xpp)
echo "lna_supply_ua = $&isupply"
echo "lna_gn_offset_mv = $&gnoff"
echo "lna_gp_offset_mv = $&gpoff"
echo "lna_gn_offset_n_mv = $&gnoffn"
echo "lna_gp_offset_n_mv = $&gpoffn"
echo "lna_out_v = $&vop"
echo "lna_nmos_drain_v = $&vxn"
echo "lna_pmos_drain_v = $&vxp"
let loadgp = (v(xpga.gp) - v(pgan))*1e3
let loadgn = (v(xpga.gn) - v(pgap))*1e3
echo "lna_load_gate_offset_p_mv = $&loadgp"
echo "lna_load_gate_offset_n_mv = $&loadgn"
ac dec 20 1e-4 1e7
let vd = db(v(outp) - v(outn))
let vol = db(v(outol))
meas ac lna_gain_db find vd at=1e3
meas ac lna_aol_db find vol at=1e3
let lvl = lna_gain_db - 3
meas ac flow when vd=lvl rise=1
meas ac fhigh when vd=lvl fall=last
let fhk = fhigh/1e3
echo "lna_f_low_hz = $&flow"
echo "lna_f_high_khz = $&fhk"
noise v(outp,outn) vin dec 20 10 10k
let irn = inoise_total*1e6
echo "lna_irn_uvrms = $&irn"
setplot previous
wrdata lna_noise.dat inoise_spectrum
.endc
.end

