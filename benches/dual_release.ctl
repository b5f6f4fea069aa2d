* release of both channels from the seeded cal state at the searched code
.control
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lnaa:lna_core:xdu.xlnaa.xcore lnab:lna_core:xdu.xlnab.xcore
source lna_probe.ctl

* cal state at the final code, which the search left on the code sources
op
let cal_supply = -i(vdd)
set cal_supply = "$&cal_supply"

* each channel's LNA and PGA current, which cal does not switch: a false released solution shows here
let core = $lnaa_current
let core = core + @m.xdu.xpgaa.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgaa.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xdu.xpgaa.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgaa.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
set cal_core_a = "$&core"
let core = $lnab_current
let core = core + @m.xdu.xpgab.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgab.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xdu.xpgab.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgab.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
set cal_core_b = "$&core"

* seeds of the released solve, from the cal state
let node = v(xdu.xlnaa.gnp)
alterparam ns_gnpa = $&node
let node = v(xdu.xlnaa.gpp)
alterparam ns_gppa = $&node
let node = v(xdu.xlnaa.gnn)
alterparam ns_gnna = $&node
let node = v(xdu.xlnaa.gpn)
alterparam ns_gpna = $&node
let node = v(xdu.lnapa)
alterparam ns_lnapa = $&node
let node = v(xdu.lnana)
alterparam ns_lnana = $&node
let node = v(xdu.xpgaa.gp)
alterparam ns_gpa = $&node
let node = v(xdu.xpgaa.gn)
alterparam ns_gna = $&node
let node = v(outpa)
alterparam ns_outpa = $&node
let node = v(outna)
alterparam ns_outna = $&node
let node = v(xdu.xlnab.gnp)
alterparam ns_gnpb = $&node
let node = v(xdu.xlnab.gpp)
alterparam ns_gppb = $&node
let node = v(xdu.xlnab.gnn)
alterparam ns_gnnb = $&node
let node = v(xdu.xlnab.gpn)
alterparam ns_gpnb = $&node
let node = v(xdu.lnapb)
alterparam ns_lnapb = $&node
let node = v(xdu.lnanb)
alterparam ns_lnanb = $&node
let node = v(xdu.xpgab.gp)
alterparam ns_gpb = $&node
let node = v(xdu.xpgab.gn)
alterparam ns_gnb = $&node
let node = v(outpb)
alterparam ns_outpb = $&node
let node = v(outnb)
alterparam ns_outnb = $&node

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
echo "cal_supply_ua = $&cal_supply_ua"
echo "supply_ua = $&supply_ua"
let core = $lnaa_current
let core = core + @m.xdu.xpgaa.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgaa.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xdu.xpgaa.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgaa.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
let a_core_shift_pct = (core/$cal_core_a - 1)*100
let a_lna_sides_ua = ($lnaa_current)*1e6/2
let a_lna_side_error_pct = (a_lna_sides_ua/(2e6*i(virefsense)) - 1)*100
let a_gn_offset_p_mv = (v(xdu.xlnaa.gnp) - v(xdu.vbn))*1e3
let a_gn_offset_n_mv = (v(xdu.xlnaa.gnn) - v(xdu.vbn))*1e3
let a_pga_offset_p_mv = (v(xdu.xpgaa.gp) - v(outna))*1e3
let a_pga_offset_n_mv = (v(xdu.xpgaa.gn) - v(outpa))*1e3
echo "a_core_shift_pct = $&a_core_shift_pct"
echo "a_lna_sides_ua = $&a_lna_sides_ua"
echo "a_lna_side_error_pct = $&a_lna_side_error_pct"
echo "a_gn_offset_p_mv = $&a_gn_offset_p_mv"
echo "a_gn_offset_n_mv = $&a_gn_offset_n_mv"
echo "a_pga_offset_p_mv = $&a_pga_offset_p_mv"
echo "a_pga_offset_n_mv = $&a_pga_offset_n_mv"
let core = $lnab_current
let core = core + @m.xdu.xpgab.xota.xnsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgab.xota.xnsinkn.msky130_fd_pr__nfet_01v8[id]
let core = core + @m.xdu.xpgab.xcmfb.xncmfb.msky130_fd_pr__nfet_01v8[id] + @m.xdu.xpgab.xcmfb.xndump.msky130_fd_pr__nfet_01v8[id]
let b_core_shift_pct = (core/$cal_core_b - 1)*100
let b_lna_sides_ua = ($lnab_current)*1e6/2
let b_lna_side_error_pct = (b_lna_sides_ua/(2e6*i(virefsense)) - 1)*100
let b_gn_offset_p_mv = (v(xdu.xlnab.gnp) - v(xdu.vbn))*1e3
let b_gn_offset_n_mv = (v(xdu.xlnab.gnn) - v(xdu.vbn))*1e3
let b_pga_offset_p_mv = (v(xdu.xpgab.gp) - v(outnb))*1e3
let b_pga_offset_n_mv = (v(xdu.xpgab.gn) - v(outpb))*1e3
echo "b_core_shift_pct = $&b_core_shift_pct"
echo "b_lna_sides_ua = $&b_lna_sides_ua"
echo "b_lna_side_error_pct = $&b_lna_side_error_pct"
echo "b_gn_offset_p_mv = $&b_gn_offset_p_mv"
echo "b_gn_offset_n_mv = $&b_gn_offset_n_mv"
echo "b_pga_offset_p_mv = $&b_pga_offset_p_mv"
echo "b_pga_offset_n_mv = $&b_pga_offset_n_mv"
* channel a's PGA reference current against its share of iref, a third, which its own bias line carries
let a_pga_bias_error_pct = (abs(@m.xdu.xpgaa.xota.xpref.msky130_fd_pr__pfet_01v8_lvt[id])/(i(virefsense)/3) - 1)*100
echo "a_pga_bias_error_pct = $&a_pga_bias_error_pct"
* channel b's PGA reference current against its share of iref, a third, which its own bias line carries
let b_pga_bias_error_pct = (abs(@m.xdu.xpgab.xota.xpref.msky130_fd_pr__pfet_01v8_lvt[id])/(i(virefsense)/3) - 1)*100
echo "b_pga_bias_error_pct = $&b_pga_bias_error_pct"
.endc
