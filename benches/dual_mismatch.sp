clinicfront dual mismatch bench: each channel's LNA current after the control-block search, and crosstalk, one sample a run
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/dual_static.inc
.include benches/search.ctl
.include benches/dual_release.ctl
.include benches/dual_crosstalk.ctl
.end
