clinicfront step tone bench: gain and distortion of a 1 kHz tone in transient at the gain step
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl
* released 1 us in at the searched code, a 1 mVpp tone from the start
.param trelease=1u vtone=0.5m

.control
alterparam code = $&code
reset
save v(outp) v(outn)
tran 1u 5m 0 2u
let output = v(outp) - v(outn)
linearize output
wrdata tone.dat output
.endc
.end
