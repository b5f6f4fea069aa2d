bias block bench
.option num_threads=1
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref vdd iref 1.5u
Xcasc iref vcn vcp ipga vocm idac icomp vdd 0 bias_casc
Vpga vdd ipga 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 pwl(0 0 1u 0 1.005u {vdd})
Vd7 d7 0 {vdd}
Vcal cal 0 {vdd}
Vcalb calb 0 0
Xdac d0 d1 d2 d3 d4 d5 d6 d7 cal calb idac vbn vdd 0 bias_dac
Cload vbn 0 25p
Xcmp vbn vcn vcp icomp cal calb cmp vdd 0 cal_comp
* comparator driven from an ideal gate source
Vsweep vbs 0 0.45
Vcalt calt 0 {vdd}
Vcalbt calbt 0 0
Xcmpt vbs vcn vcp icomp calt calbt cmpt vddc 0 cal_comp
.control
set num_threads=1
save vbn cmpt vcn vcp vocm idac iref vdd ipga vddc#branch vdd#branch vpga#branch xdac.dio xdac.top xcmpt.x1 xcmpt.x2 @m.xcmpt.xnsw.msky130_fd_pr__nfet_01v8[id]
op
let vh0 = v(vdd)
set vh = $&vh0
print v(vcn) v(vcp) v(vocm) v(idac) v(iref) i(vpga) v(xdac.dio) v(xdac.top)
let b0 = v(vbn)*1000
set b = $&b0
alter vd7 dc=0
op
let a0 = v(vbn)*1000
set a = $&a0
foreach k vd0 vd1 vd2 vd3 vd4 vd5 vd7
  alter $k dc=$vh
end
alter vd6 pwl=[ 0 $vh 1 $vh ]
op
let c0 = v(vbn)*1000
set c = $&c0
let st = ( $c - $a )/255
echo "bias_vbn0_mv = $a"
echo "bias_vbn128_mv = $b"
echo "bias_vbn255_mv = $c"
echo "bias_step_mv = $&st"
* settle 128 to 192
foreach k vd0 vd1 vd2 vd3 vd4 vd5
  alter $k dc=0
end
alter vd6 pwl=[ 0 0 1u 0 1.005u $vh ]
tran 10n 5u
let fin = v(vbn)[length(v(vbn))-1]
let lo = fin-0.375m
meas tran tset when v(vbn)=lo cross=last
let su = (tset-1u)*1e6
echo "bias_settle_us = $&su"
* release at code 192
alter vd6 pwl=[ 0 $vh 1 $vh ]
op
let vhi0 = v(vbn)
set vhi = $&vhi0
alter vcal dc=0
alter vcalb dc=$vh
op
let sh = (v(vbn)-$vhi)*1000
let idle = -i(vdd)*1e6
echo "bias_release_shift_mv = $&sh"
echo "bias_idle_ua = $&idle"
* comparator trip
dc vsweep 0.3 0.7 0.5m
let half = $vh/2
meas dc vtrip when v(cmpt)=half cross=1
let vt = vtrip*1000
echo "comp_trip_mv = $&vt"
let irep = @m.xcmpt.xnsw.msky130_fd_pr__nfet_01v8[id]
meas dc itrip find irep when v(cmpt)=half cross=1
let err = (itrip/1.5u-1)*100
echo "comp_error_pct = $&err"
meas dc vdsn find v(xcmpt.x1) when v(cmpt)=half cross=1
meas dc vsdp find v(xcmpt.x2) when v(cmpt)=half cross=1
let vsdp2 = $vh - vsdp
echo "comp_replica_vds_n = $&vdsn"
echo "comp_replica_vsd_p = $&vsdp2"
.endc
.end
