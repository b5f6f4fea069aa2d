clinicfront cal bench: trim search with the logic, replica against the reference
.option num_threads=1
.include benches/channel_logic.inc

.control
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lna:lna_core:xlg.xlna.xcore
source lna_probe.ctl
save i(vlgsense) v(vlg) v(lgcal) v(xlg.vbn) v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7)
save @m.xlg.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id] $lna_devices
tran 10n 90u
.endc
.include benches/cal_search.ctl

.control
* the LNA sides against twice the reference, once vbn has settled after release
let lna = $lna_current
meas tran sides find lna at=late
let lna_side_error_pct = (sides/(4*reference) - 1)*100
echo "lna_side_error_pct = $&lna_side_error_pct"
.endc
.end
