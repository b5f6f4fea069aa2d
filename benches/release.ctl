* release from the seeded cal state at the searched code
.control
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lna:lna_core:xch.xlna.xcore
source lna_probe.ctl

* cal state at the final code, which the search left on the code sources
op
let cal_supply = -i(vdd)
set cal_supply = "$&cal_supply"

* LNA and PGA current, which cal does not switch: a false released solution shows here
let core = $lna_current
let core = core + @m.xch.xpga.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xch.xpga.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xch.xpga.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xch.xpga.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
set cal_core = "$&core"

let node = v(xch.xlna.gnp)
alterparam ns_gnp = $&node
let node = v(xch.xlna.gpp)
alterparam ns_gpp = $&node
let node = v(xch.xlna.gnn)
alterparam ns_gnn = $&node
let node = v(xch.xlna.gpn)
alterparam ns_gpn = $&node
let node = v(xch.lnap)
alterparam ns_lnap = $&node
let node = v(xch.lnan)
alterparam ns_lnan = $&node
let node = v(xch.xpga.gp)
alterparam ns_gp = $&node
let node = v(xch.xpga.gn)
alterparam ns_gn = $&node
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
let supply_ua = -i(vdd)*1e6
let cal_supply_ua = $cal_supply*1e6
let core = $lna_current
let core = core + @m.xch.xpga.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xch.xpga.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xch.xpga.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xch.xpga.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
let core_ua = core*1e6
let cal_core_ua = $cal_core*1e6
let core_shift_pct = (core/$cal_core - 1)*100
let lna_sides_ua = ($lna_current)*1e6/2
let lna_side_error_pct = (lna_sides_ua/(2e6*i(virefsense)) - 1)*100
let gn_offset_p_mv = (v(xch.xlna.gnp) - v(xch.vbn))*1e3
let gn_offset_n_mv = (v(xch.xlna.gnn) - v(xch.vbn))*1e3
let gp_offset_p_mv = (v(xch.xlna.gpp) - v(xch.lnap))*1e3
let gp_offset_n_mv = (v(xch.xlna.gpn) - v(xch.lnan))*1e3
let pga_offset_p_mv = (v(xch.xpga.gp) - v(outn))*1e3
let pga_offset_n_mv = (v(xch.xpga.gn) - v(outp))*1e3
let out_cm_mv = ((v(outp) + v(outn))/2 - v(xch.vocm))*1e3
echo "cal_supply_ua = $&cal_supply_ua"
echo "supply_ua = $&supply_ua"
echo "cal_core_ua = $&cal_core_ua"
echo "core_ua = $&core_ua"
echo "core_shift_pct = $&core_shift_pct"
echo "lna_sides_ua = $&lna_sides_ua"
echo "lna_side_error_pct = $&lna_side_error_pct"
echo "gn_offset_p_mv = $&gn_offset_p_mv"
echo "gn_offset_n_mv = $&gn_offset_n_mv"
echo "gp_offset_p_mv = $&gp_offset_p_mv"
echo "gp_offset_n_mv = $&gp_offset_n_mv"
echo "pga_offset_p_mv = $&pga_offset_p_mv"
echo "pga_offset_n_mv = $&pga_offset_n_mv"
echo "out_cm_mv = $&out_cm_mv"
.endc
