clinicfront ac bench: calibrated gain and band edges
.option num_threads=1
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
ac dec 20 1e-5 1meg
let gain = db(v(outp) - v(outn))
wrdata ac.dat gain
.endc
.end
