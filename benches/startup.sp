clinicfront startup bench: biases and output common mode after a supply ramp from 0 V
.option num_threads=1
.include benches/channel_logic.inc
* en held low: the logic holds code 128 and cal high, as at every power-up
.param tramp=5u ten=1 tclock=1

.control
save v(xlg.vbn) v(xlg.vcn) v(xlg.vcp) v(xlg.vocm) v(lgoutp) v(lgoutn)
tran 10n 100u 0 0.2u
let output_cm = (v(lgoutp) + v(lgoutn))/2
let vbn = v(xlg.vbn)
let vcn = v(xlg.vcn)
let vcp = v(xlg.vcp)
let vocm = v(xlg.vocm)
linearize vbn vcn vcp vocm output_cm
wrdata startup.dat vbn vcn vcp vocm output_cm

* vbn peak over its final value
let vbnlast = vbn[length(vbn)-1]
let overshoot = (vecmax(vbn) - vbnlast)*1000
echo "vbn_overshoot_mv = $&overshoot"
.endc
.end
