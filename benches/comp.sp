comparator block bench
.option num_threads=1

* supplies and biases
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}
Vcn vcn 0 0.85
Vcp vcp 0 {vdd-1.5}
Vcal cal 0 {vdd}
Vcalc calc 0 {vdd}
Vcalbc calbc 0 0

* reference branch, a copy of the one in bias_casc
Iref vdd iref 1.5u
XMref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=60 l=8 as=17.4 ad=17.4 ps=120.58 pd=120.58

* vbn source
* Rf is 1 ohm for an ideal step. At 12 kohm, into Cf and the gates, vbn settles with a time constant near 0.35 us,
* slower than the follower, which comes within a quarter step 1.5 us after any code change.
Vset vset 0 dc 0.4
Rf vset vbn 1
Cf vbn 0 25p

* lna with its switches closed, on its own supply
XLNA gnp gpp outp gnn gpn outn vbn vcn vcp cal vddl 0 lna_core

* device under test, cmp loaded by the synchroniser flop
Xcmp vbn vcn vcp iref calc calbc cmp vddc 0 cal_comp
Ccmp cmp 0 5f

.control
set num_threads=1
save vdd vbn cmp vddl#branch vddc#branch @m.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id]
op
let vh0 = v(vdd)
let half0 = vh0/2
set vh = "$&vh0"
set half = "$&half0"

* trip search
set lo = 0.15
set hi = 0.7
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vset dc = $mid
  op
  if v(cmp) > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let vtrip = ($lo + $hi)/2
set vtrip = "$&vtrip"
alter vset dc = $vtrip
op
let irep = @m.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id]
let iside = -i(vddl)/2
let ion = -i(vddc)*1e6
let tripmv = $vtrip*1000
let errpct = (irep/1.5u - 1)*100
let lnapct = (iside/3u - 1)*100
echo "comp_trip_mv = $&tripmv"
echo "comp_error_pct = $&errpct"
echo "comp_lna_error_pct = $&lnapct"
echo "comp_on_ua = $&ion"

* vbn for replica currents around the trip
let ia = irep*0.7
let ib = irep*1.02
let ic = irep*1.3
let id = irep*0.98
set ia = "$&ia"
set ib = "$&ib"
set ic = "$&ic"
set id = "$&id"
let from = $vtrip - 0.025
let to = $vtrip + 0.02
set from = "$&from"
set to = "$&to"
dc vset $from $to 0.5m
let ir = @m.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id]
meas dc vminus30 find v(vbn) when ir=$ia
meas dc vplus2 find v(vbn) when ir=$ib
meas dc vplus30 find v(vbn) when ir=$ic
meas dc vminus2 find v(vbn) when ir=$id
set va = "$&vminus30"
set vb = "$&vplus2"
set vc = "$&vplus30"
set vd = "$&vminus2"

* flip time for 2% after a 30% step, vbn ideal
alter vset pwl=[ 0 $va 4u $va 4.001u $vb 8u $vb 8.001u $vc 12u $vc 12.001u $vd 16u $vd ]
tran 5n 16u
meas tran tup when v(cmp)=$half rise=1 from=4u
meas tran tdown when v(cmp)=$half fall=1 from=12u
let dup = (tup - 4u)*1e6
let ddown = (tdown - 12u)*1e6
let dmax = dup
if ddown > dup
  let dmax = ddown
end
echo "comp_delay_up_us = $&dup"
echo "comp_delay_down_us = $&ddown"
echo "comp_delay_us = $&dmax"

* the same steps through the follower
alter rf = 12k
tran 5n 16u
meas tran tsup when v(cmp)=$half rise=1 from=4u
meas tran tsdown when v(cmp)=$half fall=1 from=12u
let sup = (tsup - 4u)*1e6
let sdown = (tsdown - 12u)*1e6
let smax = sup
if sdown > sup
  let smax = sdown
end
echo "comp_settled_delay_us = $&smax"

* supply with cal low, from a transient
alter rf = 1
alter vset pwl=[ 0 $vb 1 $vb ]
alter vcalc dc = 0
alter vcalbc dc = $vh
tran 10n 10u
meas tran ioff avg vddc#branch from=8u to=10u
let offna = -ioff*1e9
echo "comp_off_na = $&offna"
.endc
.end
