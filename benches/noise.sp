clinicfront noise bench: calibrated input-referred noise
.option num_threads=1
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
noise v(outp,outn) vin dec 20 1 100k 1
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
