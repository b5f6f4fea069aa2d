clinicfront dual startup bench: shared biases, each PGA's vocm and each channel's output common mode after a 5 us supply ramp
.option num_threads=1
.include benches/dual_logic.inc
* en held low: the logic holds code 128 and cal high, as at every power-up
.param tramp=5u ten=1 tclock=1
.tran 10n {2*tramp + 100u} 0 {max(0.2u, tramp/2000)}

.control
save v(vlg) v(lgready) v(xlg.vbn) v(xlg.vcn) v(xlg.vcp) v(xlg.vocma) v(xlg.vocmb)
save v(lgoutpa) v(lgoutna) v(lgoutpb) v(lgoutnb)
run
* vcp is taken from vdd, as the pmos cascodes see it; the settle time is the latest of the seven
let vbn = v(xlg.vbn)
let vcn = v(xlg.vcn)
let vsgp = v(vlg) - v(xlg.vcp)
let vocma = v(xlg.vocma)
let vocmb = v(xlg.vocmb)
let output_cm_a = (v(lgoutpa) + v(lgoutna))/2
let output_cm_b = (v(lgoutpb) + v(lgoutnb))/2
wrdata startup.dat vbn vcn vsgp vocma vocmb output_cm_a output_cm_b
let last = length(vbn) - 1
let overshoot = (vecmax(vbn) - vbn[last])*1000
echo "vbn_overshoot_mv = $&overshoot"
.endc
.end
