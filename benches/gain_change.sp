clinicfront gain change bench: power-up and calibration at 60 dB, then 42 dB taken in fast settle
.option num_threads=1
.include benches/channel_logic.inc
* en rises 50 ms after the supply, as the power-up sequence asks. The tone is half of each step's input
* range at 1% THD at tt, 0.625 mVpp at 60 dB and 6.8 mVpp at 42 dB. gain_in falls to 42 dB 4.2 ms after en
* and settle is high for 10 us up to 5.2 ms after en, a zero crossing of the tone.
* The PGA's switches open some 16 us later and store the input present then as the new zero, so the
* second source lifts the tone to its 42 dB amplitude only 0.5 ms later, the next zero crossing after that.
* That is half a period on from the first source's start, so the second starts with the opposite sign.
.param tramp=10u ten=50m tclock={ten-2u} ttone={ten+0.2m} vtone=0.3125m
.param gainfirst=3 gainsecond=0 tgain={ten+4.2m} tsettle={ten+5.19m} wsettle=10u vtonesecond={0.3125m-3.4m} ttonesecond={ten+5.7m}

.control
save v(vlg) v(lgshort) v(lggain0) v(lggain1) v(lgoutp) v(lgoutn)

* Nothing moves in the 50 ms before en but the electrode charge, so the steps may grow there to a fiftieth
* of the run (nostepsizelimit). The run stops 0.1 ms before en and resumes with its steps held to tstep.
set nostepsizelimit
stop when time = 49.9m
tran 5u 61.3m
unset nostepsizelimit
resume

meas tran gain0settled find v(lggain0) at=55.3m
meas tran gain1settled find v(lggain1) at=55.3m
let output = v(lgoutp) - v(lgoutn)
linearize output
wrdata gain_change.dat output
.endc
.end
