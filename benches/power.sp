clinicfront power bench: supply current after calibration with the logic
.option num_threads=1
.include benches/channel_logic.inc

.control
save v(vlg) v(lgcal) i(vlg)
tran 10n 1.3m 0 2u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=1

* mean over 1 ms, late enough for a floating comparator node to drift
let start = calfall + 0.2m
let stop = calfall + 1.2m
meas tran supply avg i(vlg) from=start to=stop
let power_uw = -supply*half*2e6
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc
.end
