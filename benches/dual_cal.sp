clinicfront dual cal bench: trim search with the logic, vbn settling with both channels, each channel's LNA current
.option num_threads=1
.include benches/dual_logic.inc
* fast settle from 90 us, some 27 us after release at every corner, with both LNAs' gates joining vbn
.param tsettle=90u wsettle=10u

.control
save i(vlgsense) v(vlg) v(lgcal) v(xlg.vbn) v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7)
save @m.xlg.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id] i(v.xlg.xlnaa.vcore) i(v.xlg.xlnab.vcore)
tran 10n 105u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=1

* logic's code and the replica at the end of the last search cycle
let code = 0
let weight = 1
foreach bit lgd0 lgd1 lgd2 lgd3 lgd4 lgd5 lgd6 lgd7
  meas tran level find v($bit) at=85u
  if level > half
    let code = code + weight
  end
  let weight = 2*weight
end
echo "logic_code = $&code"
let before = calfall - 0.1u
meas tran replica find @m.xlg.xcmp.xnrc.msky130_fd_pr__nfet_01v8[id] at=before
meas tran reference find i(vlgsense) at=before
let error_pct = (replica/reference - 1)*100
echo "error_pct = $&error_pct"

* vbn at each decision against its value just before the next code change
* Decisions read cmp 2 us after each code change, and the changes fall 4 us apart, the last 8 us before cal falls.
let worst = 0
let change = calfall - 40u
while change < calfall - 7u
  let sample = change + 2u
  let settled = change + 3.98u
  meas tran atsample find v(xlg.vbn) at=sample
  meas tran atsettled find v(xlg.vbn) at=settled
  if abs(atsample - atsettled) > worst
    let worst = abs(atsample - atsettled)
  end
  let change = change + 4u
end
let vbn_error_mv = worst*1e3
echo "vbn_error_mv = $&vbn_error_mv"

* follower shift at release, read once vbn has settled, and each channel's LNA sides against twice the reference
let late = calfall + 20u
meas tran vbnbefore find v(xlg.vbn) at=before
meas tran vbnafter find v(xlg.vbn) at=late
let follower_shift_mv = (vbnafter - vbnbefore)*1e3
echo "follower_shift_mv = $&follower_shift_mv"
meas tran sidesa find i(v.xlg.xlnaa.vcore) at=late
meas tran sidesb find i(v.xlg.xlnab.vcore) at=late
let a_lna_side_error_pct = (sidesa/(4*reference) - 1)*100
let b_lna_side_error_pct = (sidesb/(4*reference) - 1)*100
echo "a_lna_side_error_pct = $&a_lna_side_error_pct"
echo "b_lna_side_error_pct = $&b_lna_side_error_pct"

* vbn at the end of fast settle against its value before it
meas tran vbnsettlebefore find v(xlg.vbn) at=89.9u
meas tran vbnsettled find v(xlg.vbn) at=99.9u
let settle_vbn_shift_mv = (vbnsettled - vbnsettlebefore)*1e3
echo "settle_vbn_shift_mv = $&settle_vbn_shift_mv"
.endc
.end
