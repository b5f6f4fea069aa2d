clinicfront dual noise bench: each channel's calibrated input-referred noise, with the other channel in place
.option num_threads=1
.include benches/dual_static.inc
.include benches/search.ctl
.include benches/dual_release.ctl

.control
noise v(outpa,outna) vina dec 20 1 100k 1
setplot previous
wrdata noise_a.dat inoise_spectrum
noise v(outpb,outnb) vinb dec 20 1 100k 1
setplot previous
wrdata noise_b.dat inoise_spectrum
.endc
.end
