clinicfront hold bench: LNA current 10 ms after release against its calibrated value
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl

.control
* cal state at the searched code
alterparam code = $&code
alterparam trelease = 1u
reset
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lna:lna_core:xch.xlna.xcore
source lna_probe.ctl
save $lna_devices
save v(cal) v(xch.vbn) v(xch.xlna.gnp) v(xch.xlna.gnn)

* The released gates drift only through leakage, so the steps may grow to 100 us.
tran 1u 10.001m 0 100u
let lna = $lna_current
meas tran calibrated find lna at=0.9u
meas tran held find lna at=10.001m
meas tran gate_p find v(xch.xlna.gnp) at=10.001m
meas tran gate_n find v(xch.xlna.gnn) at=10.001m
meas tran bias find v(xch.vbn) at=10.001m
let lna_cal_ua = calibrated*1e6
let lna_held_ua = held*1e6
let lna_shift_pct = (held/calibrated - 1)*100
let gn_drift_p_mv = (gate_p - bias)*1e3
let gn_drift_n_mv = (gate_n - bias)*1e3
echo "lna_cal_ua = $&lna_cal_ua"
echo "lna_held_ua = $&lna_held_ua"
echo "lna_shift_pct = $&lna_shift_pct"
echo "gn_drift_p_mv = $&gn_drift_p_mv"
echo "gn_drift_n_mv = $&gn_drift_n_mv"
.endc
.end
