clinicfront startup bench: biases, output common mode, supply current and ready after a supply ramp from 0 V
.option num_threads=1
.include benches/channel_logic.inc
* en held low: the logic holds code 128 and cal high, as at every power-up
.param tramp=5u ten=1 tclock=1
* The run goes on 100 us and a whole ramp past its end, so that ready, which after a slow ramp
* waits out a hold-off of up to some 5 ms, rises within it.
.tran 10n {2*tramp + 100u} 0 {max(0.2u, tramp/2000)}

.control
save v(vlg) i(vlg) v(lgready) v(xlg.vbn) v(xlg.vcn) v(xlg.vcp) v(xlg.vocm) v(lgoutp) v(lgoutn)
run
let output_cm = (v(lgoutp) + v(lgoutn))/2
let vbn = v(xlg.vbn)
let vcn = v(xlg.vcn)
let vcp = v(xlg.vcp)
let vocm = v(xlg.vocm)
wrdata startup.dat vbn vcn vcp vocm output_cm
let last = length(vbn) - 1

* vbn peak over its final value
let overshoot = (vecmax(vbn) - vbn[last])*1000
echo "vbn_overshoot_mv = $&overshoot"

* peak supply current against the cal-state current, the mean over the last 10 us
let supply = -i(vlg)
let tend = time[last]
let tcal = tend - 10u
meas tran supply_cal avg supply from=tcal to=tend
let supply_peak_ua = vecmax(supply)*1e6
let supply_cal_ua = supply_cal*1e6
let supply_peak_ratio = vecmax(supply)/supply_cal
echo "supply_peak_ua = $&supply_peak_ua"
echo "supply_cal_ua = $&supply_cal_ua"
echo "supply_peak_ratio = $&supply_peak_ratio"

* biases settled: the last instant any of them lies outside 1% of its final value, vcp taken from
* vdd as the pmos cascodes see it
let outside = abs(vbn - vbn[last]) gt 0.01*abs(vbn[last])
let outside = outside + (abs(vcn - vcn[last]) gt 0.01*abs(vcn[last]))
let vsgp = v(vlg) - vcp
let outside = outside + (abs(vsgp - vsgp[last]) gt 0.01*abs(vsgp[last]))
let outside = outside + (abs(vocm - vocm[last]) gt 0.01*abs(vocm[last]))
let bias_settled = vecmax(time*(outside gt 0))
let bias_settled_us = bias_settled*1e6
echo "bias_settled_us = $&bias_settled_us"

* ready: the first instant it stands above half the supply, once the supply has reached half its final value
* A ready that never rises, or is low again at the end, counts as rising at time zero, so its margin fails.
let vdd_final = v(vlg)[last]
let high = (v(lgready) gt 0.5*v(vlg))*(v(vlg) gt 0.5*vdd_final)
let ready_rise = vecmin(time*high + 1*(1 - high))
if high[last] < 0.5
  let ready_rise = 0
end
let ready_rise_us = ready_rise*1e6
let ready_margin_us = (ready_rise - bias_settled)*1e6
echo "ready_rise_us = $&ready_rise_us"
echo "ready_margin_us = $&ready_margin_us"
.endc
.end
