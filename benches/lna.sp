LNA block bench
.option num_threads=1
* With the PGA as the load, the cal-state solves at ss_cold need a direct Newton attempt before gmin stepping.
* 100 steps of it left one solve to the transient fall-back there. With the switch-well junctions, 300 left
* four search trials of the lna_core configuration to it, which then ended 7% low, and 1000 leave none.
.option itl1=1000
.include spice/lna.spice
.include spice/pga.spice

.include benches/lna_load.inc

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

.include benches/vbn_search.ctl

.control
set num_threads=1
save all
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

