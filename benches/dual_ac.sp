clinicfront dual ac bench: each channel's calibrated gain and band edges, and crosstalk at 1 kHz both ways
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/dual_static.inc
.include benches/search.ctl
.include benches/dual_release.ctl

.control
* channel a driven, b idle, then b driven
ac dec 20 1e-5 1meg
let gain = db(v(outpa) - v(outna))
wrdata ac_a.dat gain
alter vina acmag=0
alter vinb acmag=1
ac dec 20 1e-5 1meg
let gain = db(v(outpb) - v(outnb))
wrdata ac_b.dat gain
.endc
.include benches/dual_crosstalk.ctl
.end
