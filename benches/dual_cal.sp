clinicfront dual cal bench: trim search with the logic, vbn settling with both channels, each channel's LNA current
.option num_threads=1
.include benches/dual_logic.inc
* fast settle from 90 us, some 27 us after release at every corner, with both LNAs' gates joining vbn
.param tsettle=90u wsettle=10u

.control
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lnaa:lna_core:xlg.xlnaa.xcore lnab:lna_core:xlg.xlnab.xcore
source lna_probe.ctl
save i(vlgsense) v(vlg) v(lgcal) v(xlg.vbn) v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7)
save @m.xlg.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id] $lnaa_devices $lnab_devices
tran 10n 105u
.endc
.include benches/cal_search.ctl

.control
* each channel's LNA sides against twice the reference, once vbn has settled after release
let lnaa = $lnaa_current
let lnab = $lnab_current
meas tran sidesa find lnaa at=late
meas tran sidesb find lnab at=late
let a_lna_side_error_pct = (sidesa/(4*reference) - 1)*100
let b_lna_side_error_pct = (sidesb/(4*reference) - 1)*100
echo "a_lna_side_error_pct = $&a_lna_side_error_pct"
echo "b_lna_side_error_pct = $&b_lna_side_error_pct"

* vbn at the end of fast settle against its value before it
meas tran vbnsettlebefore find v(xlg.vbn) at=89.9u
meas tran vbnsettled find v(xlg.vbn) at=99.9u
let settle_vbn_shift_mv = (vbnsettled - vbnsettlebefore)*1e3
echo "settle_vbn_shift_mv = $&settle_vbn_shift_mv"
.endc
.end
