* the search with the logic, read from the cal benches' transient: the logic's code, the replica against
* the reference just before cal falls, vbn at each decision, and vbn's shift at release
.control
* cal can ripple through half the supply as the buffers come up with the ramp, so the search's end is its
* last fall
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=last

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
let signed_error_pct = (replica/reference - 1)*100
let error_pct = abs(signed_error_pct)
echo "signed_error_pct = $&signed_error_pct"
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

* follower shift at release
* The switches and the cal-only segments kick vbn down by about 10 mV at release, and it takes
* some 12 us to recover, so the shift is read once vbn has settled, at late.
let late = calfall + 20u
meas tran vbnbefore find v(xlg.vbn) at=before
meas tran vbnafter find v(xlg.vbn) at=late
let follower_shift_mv = (vbnafter - vbnbefore)*1e3
echo "follower_shift_mv = $&follower_shift_mv"
.endc
