zz logic only
.option num_threads=1
.include benches/channel_logic.inc
.control
save v(lgcal) v(lgcmp) v(xlg.vbn) v(lgd7) v(vlg) v(xlg.vcn) v(xlg.vcp) v(xlg.idac)
tran 10n 70u
let half = v(vlg)[length(v(vlg))-1]/2
meas tran calfall when v(lgcal)=half fall=1
wrdata /work/scratch/t3/zz.dat v(xlg.vbn) v(xlg.vcn) v(xlg.vcp) v(lgcal) v(lgcmp) v(lgd7)
.endc
.end
