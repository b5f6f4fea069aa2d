clinicfront cmrr bench: differential and common-mode gain at 1 kHz, calibrated
.option num_threads=1
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
set differential = "$&differential"

alterparam vdiff = 0
alterparam vcommon = 1
reset
ac lin 1 1k 1k
let common = mag(v(outp) - v(outn))
let differential = $differential + 0*common
wrdata cmrr.dat differential common
.endc
.end
