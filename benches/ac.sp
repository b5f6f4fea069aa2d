clinicfront ac bench: calibrated gain and band edges
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
ac dec 20 1e-5 1meg
let gain = db(v(outp) - v(outn))
wrdata ac.dat gain
.endc
.end
