clinicfront function bench: power-up, calibration with the logic, and a 1 kHz tone
.option num_threads=1
.include benches/channel_logic.inc
* en rises 50 ms after the supply, five electrode time constants, with the clock off until then
.param tramp=10u ten=50m tclock={50m-2u} ttone=50m vtone=50u

.control
save v(vlg) v(lgcal) v(lgoutp) v(lgoutn) v(lginp) v(lginn) v(xlg.lnap) v(xlg.lnan)
save v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7)
tran 100n 53.5m 0 20u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=1

* input common mode at release and LNA output common-mode drift over the tone
meas tran inputp find v(lginp) at=calfall
meas tran inputn find v(lginn) at=calfall
let input_cm_mv = (inputp + inputn)/2*1e3
echo "input_cm_mv = $&input_cm_mv"
let early = calfall + 0.5m
meas tran lnapearly find v(xlg.lnap) at=early
meas tran lnanearly find v(xlg.lnan) at=early
meas tran lnaplate find v(xlg.lnap) at=53.4m
meas tran lnanlate find v(xlg.lnan) at=53.4m
let lna_cm_drift_mv = ((lnaplate + lnanlate) - (lnapearly + lnanearly))/2*1e3
echo "lna_cm_drift_mv = $&lna_cm_drift_mv"

let output = v(lgoutp) - v(lgoutn)
* supply, cal, code bits and output for the demo's picture
wrdata demo.dat v(vlg) v(lgcal) v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7) output
linearize output
wrdata tone.dat output
.endc
.end
