bias block bench
.option num_threads=1

* supplies, reference and code sources
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Iref vdd iref pwl(0 1.5u 1 1.5u)
Vpga vdd ipga 0
Vd0 d0 0 pwl(0 0 1 0)
Vd1 d1 0 pwl(0 0 1 0)
Vd2 d2 0 pwl(0 0 1 0)
Vd3 d3 0 pwl(0 0 1 0)
Vd4 d4 0 pwl(0 0 1 0)
Vd5 d5 0 pwl(0 0 1 0)
Vd6 d6 0 pwl(0 0 1 0)
Vd7 d7 0 pwl(0 {vdd} 1 {vdd})
Vcal cal 0 pwl(0 {vdd} 1 {vdd})
Vcalb calb 0 0

* devices under test
Xcasc iref vcn vcp ipga vocm idac ready vdd 0 bias_casc
Xdac d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac iref vbn vdd 0 bias_dac

* lna gates, their C1, C2 and gate capacitance at the high end
Cload vbn 0 27p

.control
set num_threads=1
save vdd vbn vcn vcp vocm idac iref vdd#branch xdac.top xdac.dio
op
let vh0 = v(vdd)
set vh = $&vh0
let vcnv = v(vcn)
let vcpv = v(vcp)
let vocmv = v(vocm)
let idacv = v(idac)
let diov = v(xdac.dio)
echo "bias_vcn_v = $&vcnv"
echo "bias_vcp_v = $&vcpv"
echo "bias_vocm_v = $&vocmv"
echo "bias_idac_v = $&idacv"
echo "bias_dio_v = $&diov"
let cal_ua = -i(vdd)*1e6
echo "bias_cal_ua = $&cal_ua"

* dac range and step
let b0 = v(vbn)*1000
set vb128 = $&b0
alter vd7 pwl = [ 0 0 1 0 ]
op
let a0 = v(vbn)*1000
set vb0 = $&a0
foreach k vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  alter $k pwl = [ 0 $vh 1 $vh ]
end
op
let c0 = v(vbn)*1000
set vb255 = $&c0
let stepmv = ($vb255 - $vb0)/255
set step = $&stepmv
echo "bias_vbn0_mv = $vb0"
echo "bias_vbn128_mv = $vb128"
echo "bias_vbn255_mv = $vb255"
echo "bias_step_mv = $step"
let q0 = stepmv/4000
set quarter = $&q0

* settling to a quarter step after a code change at 1 us, 27 pF
* 128 to 192
foreach k vd0 vd1 vd2 vd3 vd4 vd5
  alter $k pwl = [ 0 0 1 0 ]
end
alter vd6 pwl = [ 0 0 1u 0 1.005u $vh ]
tran 2n 5u
let vb = v(vbn)
let tm = time
let n = length(vb)
let fin = vb[n-1]
let k = n - 1
while k > 0
  if abs(vb[k] - fin) > $quarter
    break
  end
  let k = k - 1
end
let su = (tm[k] - 1u)*1e6
echo "bias_settle_us = $&su"
* 128 to 64
alter vd7 pwl = [ 0 $vh 1u $vh 1.005u 0 ]
alter vd6 pwl = [ 0 0 1u 0 1.005u $vh ]
tran 2n 5u
let vb = v(vbn)
let tm = time
let n = length(vb)
let fin = vb[n-1]
let k = n - 1
while k > 0
  if abs(vb[k] - fin) > $quarter
    break
  end
  let k = k - 1
end
let sd = (tm[k] - 1u)*1e6
echo "bias_settle_us = $&sd"
echo "bias_settle_down_us = $&sd"
* 0 to 255
foreach k vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  alter $k pwl = [ 0 0 1u 0 1.005u $vh ]
end
tran 2n 5u
let vb = v(vbn)
let tm = time
let n = length(vb)
let fin = vb[n-1]
let k = n - 1
while k > 0
  if abs(vb[k] - fin) > $quarter
    break
  end
  let k = k - 1
end
let sf = (tm[k] - 1u)*1e6
echo "bias_settle_full_us = $&sf"

* release at codes 64, 128 and 192
set worst = 0
foreach code 64 128 192
  foreach k vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
    alter $k pwl = [ 0 0 1 0 ]
  end
  if $code = 64
    alter vd6 pwl = [ 0 $vh 1 $vh ]
  end
  if $code = 128
    alter vd7 pwl = [ 0 $vh 1 $vh ]
  end
  if $code = 192
    alter vd6 pwl = [ 0 $vh 1 $vh ]
    alter vd7 pwl = [ 0 $vh 1 $vh ]
  end
  alter vcal pwl = [ 0 $vh 1 $vh ]
  alter vcalb dc = 0
  op
  let vh1 = v(vbn)
  set vcalhi = $&vh1
  alter vcal pwl = [ 0 0 1 0 ]
  alter vcalb dc = $vh
  op
  let sh = (v(vbn) - $vcalhi)*1000
  if abs(sh) > abs($worst)
    set worst = $&sh
  end
  if $code = 128
    let idle0 = -i(vdd)*1e6
    set idle = $&idle0
  end
end
echo "bias_release_shift_mv = $worst"
echo "bias_idle_ua = $idle"

* start-up from 0 V, supply and reference ramped over 5 us, code 128, cal high, 25 pF
alter cload c = 25p
alter vcalb dc = 0
foreach k vd0 vd1 vd2 vd3 vd4 vd5 vd6
  alter $k pwl = [ 0 0 1 0 ]
end
alter vdd pwl = [ 0 0 5u $vh ]
alter vd7 pwl = [ 0 0 5u $vh ]
alter vcal pwl = [ 0 0 5u $vh ]
alter iref pwl = [ 0 0 5u 1.5u ]
tran 10n 60u uic
let tm = time
set tlast = 0
foreach node vbn vcn vcp vocm
  let vb = v($node)
  let n = length(vb)
  let fin = vb[n-1]
  let k = n - 1
  while k > 0
    if abs(vb[k] - fin) > 0.01*fin
      break
    end
    let k = k - 1
  end
  let tk = tm[k]
  if tk > $tlast
    set tlast = $&tk
  end
end
let su = $tlast*1e6
echo "bias_startup_us = $&su"
let vb = v(vbn)
let pk = (vecmax(vb) - vb[length(vb)-1])*1000
echo "bias_startup_overshoot_mv = $&pk"
.endc
.end
