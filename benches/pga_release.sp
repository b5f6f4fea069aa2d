pga release delay bench
.option num_threads=1
.include spice/pga.spice

* supplies and biases, as the channel gives them
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvocm vocm 0 0.7
Ibias ibias 0 0.5u
Vgain0 gain0 0 {vdd}
Vgain1 gain1 0 {vdd}

* inputs at the LNA's output common mode, through its output resistance
Vcm cm 0 1.0
Rp cm inp 470k
Rn cm inn 470k

* short high from the start, falling at 5 us as cal_sar drives it
Vshort short 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
CWshort short 0 40f

XPGA inp inn outp outn vocm ibias short gain0 gain1 vdd vss pga
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save v(short) v(xpga.xnet.ramp) v(xpga.xnet.pshort) v(outp) v(outn) @m.xpga.xnet.xprs.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpga.xnet.xswp.msky130_fd_pr__nfet_01v8[gds]
tran 20n 80u 0 50n

* delay from short through half the supply to pshort, and to the switch opening
* The switch counts as open once its conductance is a hundredth of what it was closed.
let half = v(short)[0]/2
meas tran tshort when v(short)=$&half fall=1
meas tran tpshort when v(xpga.xnet.pshort)=$&half fall=1
let gclosed = @m.xpga.xnet.xswp.msky130_fd_pr__nfet_01v8[gds][0]
let gopen = gclosed/100
meas tran topen when @m.xpga.xnet.xswp.msky130_fd_pr__nfet_01v8[gds]=$&gopen fall=1
let pga_release_delay_us = (topen - tshort)*1e6
let pga_pshort_delay_us = (tpshort - tshort)*1e6
echo "pga_release_delay_us = $&pga_release_delay_us"
echo "pga_pshort_delay_us = $&pga_pshort_delay_us"

* ramp current, averaged up to the opening
meas tran ramp_a avg @m.xpga.xnet.xprs.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tshort to=$&topen
let pga_ramp_na = abs(ramp_a)*1e9
echo "pga_ramp_na = $&pga_ramp_na"
.endc
.end
