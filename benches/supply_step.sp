clinicfront supply_step bench: LNA current after a supply step and fast settle
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl
* 100 mV in 10 us at 1 ms, toward the middle of the supply range, then fast settle for 10 us 0.1 ms later
.param trelease=1u tstep=1m dvdd={vdd > 1.65 ? -0.1 : 0.1} tsettle=1.11m wsettle=10u

.control
* released at the searched code
alterparam code = $&code
reset
* LNA supply current through its PMOS cascodes, named from the simulated netlist
shell python3 $ROOT/clinicfront/measure.py probe cells.spice lna_probe.ctl lna:lna_core:xch.xlna.xcore
source lna_probe.ctl
save $lna_devices v(xch.vbn) v(vdd)
tran 1u 2.2m 0 10u

let lna = $lna_current
meas tran before find lna at=0.99m
meas tran stepped find lna at=1.105m
meas tran recovered find lna at=2.12m
let lna_before_ua = before*1e6
let lna_stepped_pct = (stepped/before - 1)*100
let lna_shift_pct = (recovered/before - 1)*100
echo "lna_before_ua = $&lna_before_ua"
echo "lna_stepped_pct = $&lna_stepped_pct"
echo "lna_shift_pct = $&lna_shift_pct"
meas tran vbnbefore find v(xch.vbn) at=0.99m
meas tran vbnafter find v(xch.vbn) at=2.12m
let vbn_shift_mv = (vbnafter - vbnbefore)*1e3
echo "vbn_shift_mv = $&vbn_shift_mv"
.endc
.end
