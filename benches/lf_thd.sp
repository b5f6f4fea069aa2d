clinicfront low-frequency distortion bench: a 30 Hz tone at each step's input range, LNA and PGA on the electrodes
.option num_threads=1
.option itl1=300
.include spice/lna.spice
.include spice/pga.spice
.include benches/lna_load.inc
.include benches/vbn_search.ctl

* Each step's tone is its input range at 1 kHz, 1.6 V and 70 C, times fraction. The first six periods let the
* lower corners' start-up decay, and the distortion is read over the four that follow.
.param ftone=30 fraction=1
.csparam tonefrequency={ftone}
.csparam tonefraction={fraction}
.control
set num_threads=1
let vddv = v(vdd)
set vddval = "$&vddv"
option klu
alter vcal dc = 0
option gmin=1e-14
save v(pgap) v(pgan) v(outp) v(outn) v(vx)
set frequency = "$&tonefrequency"
set fraction = "$&tonefraction"
let stop = 10/tonefrequency
let stepmax = 1/(600*tonefrequency)
set stop = "$&stop"
set stepmax = "$&stepmax"
foreach step 0 1 2 3
  let amplitude = 5.1m
  if $step = 1
    let amplitude = 2.205m
  end
  if $step = 2
    let amplitude = 0.985m
  end
  if $step = 3
    let amplitude = 0.46m
  end
  let bit0 = $step - 2*floor($step/2)
  let bit1 = floor($step/2)
  let level0 = $vddval*bit0
  let level1 = $vddval*bit1
  alter vgain0 dc = $&level0
  alter vgain1 dc = $&level1
  let amplitude = amplitude*$fraction
  alter @vin[sin] = [ 0 $&amplitude $frequency ]
  tran $stepmax $stop 0 $stepmax
  let pga = v(pgap) - v(pgan)
  let lna = v(outp) - v(outn)
  let source = v(vx)
  linearize pga lna source
  set datafile = "lf_thd_$step"
  wrdata $datafile pga lna source
end
.endc
.end
