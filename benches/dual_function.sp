clinicfront dual function bench: power-up, calibration with the logic, and a 1 kHz tone on channel a
.option num_threads=1
.include benches/dual_logic.inc
* a 1 mVpp tone on channel a from 0.5 ms, channel b idle; en at 0.3 ms, as in the gain change bench
.param tramp=10u ten=0.3m tclock={0.3m-2u} ttone=0.5m vtone=0.5m

.control
save v(vlg) v(lgcal) v(lgoutpa) v(lgoutna) v(lgoutpb) v(lgoutnb)
tran 1u 6m 0 5u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=1
let calfall_us = calfall*1e6
echo "calfall_us = $&calfall_us"
let output_a = v(lgoutpa) - v(lgoutna)
let output_b = v(lgoutpb) - v(lgoutnb)
linearize output_a output_b
wrdata tone_a.dat output_a
wrdata tone.dat output_a output_b
.endc
.end
