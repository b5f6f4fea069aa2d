clinicfront noise bench: calibrated input-referred noise
.option num_threads=1
.include benches/channel_static.inc
.include benches/search.ctl
.include benches/release.ctl

.control
noise v(outp,outn) vin dec 20 1 100k 1
setplot previous

* flicker and thermal parts of the four input arrays, referred to the input
let gain_squared = (onoise_spectrum/inoise_spectrum)^2
set nflicker = ".msky130_fd_pr__nfet_01v8.1overf"
set nthermal = ".msky130_fd_pr__nfet_01v8.id"
set pflicker = ".msky130_fd_pr__pfet_01v8.1overf"
set pthermal = ".msky130_fd_pr__pfet_01v8.id"
let flicker = 0*frequency
let thermal = 0*frequency
foreach side p n
  foreach unit 1 2 3 4 5 6 7 8 9 10
    set source = "onoise.m.xch.xlna.xcore.xmn$side$unit$nflicker"
    let part = $source
    let flicker = flicker + part^2
    set source = "onoise.m.xch.xlna.xcore.xmn$side$unit$nthermal"
    let part = $source
    let thermal = thermal + part^2
  end
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    set source = "onoise.m.xch.xlna.xcore.xmp$side$unit$pflicker"
    let part = $source
    let flicker = flicker + part^2
    set source = "onoise.m.xch.xlna.xcore.xmp$side$unit$pthermal"
    let part = $source
    let thermal = thermal + part^2
  end
end
let input_flicker = sqrt(flicker/gain_squared)
let input_thermal = sqrt(thermal/gain_squared)
wrdata noise.dat inoise_spectrum input_flicker input_thermal
.endc
.end
