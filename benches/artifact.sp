clinicfront artifact bench: recovery from an electrode event with fast settle
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl
* 100 uVpp tone, a 50 mV differential pulse of 0.5 ms at 5 ms, and fast settle for 10 us 0.1 ms after it
* Fast settle stores the input present as it ends, so the tone crosses zero there: the offset read
* afterwards is then the channel's own and not a sample of the tone.
.param trelease=1u vtone=50u tevent=5m wevent=0.5m vevent=50m vafter=0 tsettle=5.6m wsettle=10u
.param tonephase={-360e3*(tsettle+wsettle)}

.control
* released at the searched code
alterparam code = $&code
reset
save v(outp) v(outn) v(xch.vbn) v(short)
tran 2u 11.7m 0 5u

* vbn through fast settle
let settle_end = 5.61m - 0.1u
meas tran vbnbefore find v(xch.vbn) at=4.99m
meas tran vbnsettled find v(xch.vbn) at=settle_end
let settle_vbn_shift_mv = (vbnsettled - vbnbefore)*1e3
echo "settle_vbn_shift_mv = $&settle_vbn_shift_mv"

let output = v(outp) - v(outn)
linearize output
wrdata artifact.dat output
.endc
.end
