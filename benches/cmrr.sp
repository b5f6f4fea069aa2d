clinicfront cmrr bench: differential and common-mode gain at 1 kHz, calibrated
.option num_threads=1
* KLU solves this circuit about twice as fast as the default solver, and this deck runs no noise analysis.
.option klu
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
set differential = "$&differential"

* common-mode drive: each electrode's source gain becomes vcommon, set by alter so the circuit is not set up again
alter ep gain = 1
alter en gain = 1
ac lin 1 1k 1k
let common = mag(v(outp) - v(outn))
let differential = $differential + 0*common
wrdata cmrr.dat differential common
.endc
.end
