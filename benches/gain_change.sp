clinicfront gain change bench: power-up and calibration at 60 dB, then 42 dB taken in fast settle
.option num_threads=1
.include benches/channel_logic.inc
* The tone is half of each step's input range at 1% THD at tt, 0.625 mVpp at 60 dB and 6.8 mVpp
* at 42 dB. gain_in falls to 42 dB at 4.5 ms and settle is high for 10 us up to 5.5 ms, a zero crossing.
* The PGA's switches open some 16 us later and store the input present then as the new zero, so the
* second source lifts the tone to its 42 dB amplitude only at 6 ms, the next zero crossing after that.
* That is half a period on from the first source's start, so the second starts with the opposite sign.
.param tramp=10u ten=0.3m tclock={0.3m-2u} ttone=0.5m vtone=0.3125m
.param gainfirst=3 gainsecond=0 tgain=4.5m tsettle=5.49m wsettle=10u vtonesecond={0.3125m-3.4m} ttonesecond=6m

.control
save v(vlg) v(lgshort) v(lggain0) v(lggain1) v(lgoutp) v(lgoutn)
tran 1u 11.6m 0 5u
meas tran gain0settled find v(lggain0) at=5.6m
meas tran gain1settled find v(lggain1) at=5.6m
let output = v(lgoutp) - v(lgoutn)
linearize output
wrdata gain_change.dat output
.endc
.end
