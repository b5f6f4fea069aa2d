clinicfront cal bench: trim search with the logic, replica against the reference
.option num_threads=1
.include benches/channel_logic.inc
.include benches/channel_static.inc
.include benches/search.ctl

.control
save v(lgcal) v(lgcmp) v(xlg.vbn) v(lgd0) v(lgd1) v(lgd2) v(lgd3) v(lgd4) v(lgd5) v(lgd6) v(lgd7) v(vlg) @m.xlg.xcmp.xnc.msky130_fd_pr__nfet_01v8[id]
tran 10n 70u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calrise when v(lgcal)=half rise=1
meas tran calfall when v(lgcal)=half fall=1
.endc
.end
