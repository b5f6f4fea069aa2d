pga block bench
.option num_threads=1
* The default 1 pA current tolerance exceeds the pseudo-resistor currents and leaves the released gates anywhere.
.option abstol=1e-17
* The released solve near 1e15 ohm needs more Newton steps than the default 100 before it gives up.
.option itl1=10000
.include spice/pga.spice
.param calhigh=1

* supplies and biases
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvocm vocm 0 0.7
Ibias ibias 0 0.5u
Vcal cal 0 {vdd*calhigh}

* differential drive at 1.0 V through the LNA's output resistance
* The LNA's closed-loop output resistance, 1/(beta gm), is 430 to 525 kohm a side over the corners.
* With C3 it sets a pole that lowers the channel's upper corner, so the drive carries it.
Vcm cm 0 1.0
Vin d swing dc 0 ac 1
* The swing tone drives the output about four times past its limit at every gain step, and only the transient sees it.
Vswing swing 0 sin(0 {0.2*pow(2, 3-gain_step)} 1k)
Ep srcp cm d 0 0.5
En srcn cm d 0 -0.5
Rp srcp inp 470k noisy=0
Rn srcn inn 470k noisy=0

Vgain0 gain0 0 {vdd*(gain_step-2*floor(gain_step/2))}
Vgain1 gain1 0 {vdd*floor(gain_step/2)}

XPGA inp inn outp outn vocm ibias cal gain0 gain1 vdd vss pga

* sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* switch leakage against two pseudo-resistors, 10 mV across each
* The switch source has its own supply, so the channel current reads apart from the drain junction's.
Vra ra 0 0.7
Vrr ra rr 10m
Vrs ra rs 10m
Vrc rc 0 0.7
XTR1 ra rm ra pseudo_res
XTR2 rm rr ra pseudo_res
XTS rs 0 rc ra sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* seeds for the released solve, copied from the cal state
.param seedop=0.7 seedon=0.7 seedgp=0.7 seedgn=0.7 seedmp=0.7 seedmn=0.7
.nodeset v(outp)={seedop} v(outn)={seedon} v(xpga.gp)={seedgp} v(xpga.gn)={seedgn} v(xpga.xnet.midp)={seedmp} v(xpga.xnet.midn)={seedmn}
* The pseudo-resistors' inner nodes float as high as their ends and sit at the output they hang from.
.nodeset v(xpga.xnet.xrp1.k1)={seedon} v(xpga.xnet.xrp1.m)={seedon} v(xpga.xnet.xrp1.k2)={seedon} v(xpga.xnet.xrp2.k1)={seedon} v(xpga.xnet.xrp2.m)={seedon} v(xpga.xnet.xrp2.k2)={seedon}
.nodeset v(xpga.xnet.xrn1.k1)={seedop} v(xpga.xnet.xrn1.m)={seedop} v(xpga.xnet.xrn1.k2)={seedop} v(xpga.xnet.xrn2.k1)={seedop} v(xpga.xnet.xrn2.m)={seedop} v(xpga.xnet.xrn2.k2)={seedop}
.nodeset v(rm)=0.695 v(xtr1.k1)=0.7 v(xtr1.m)=0.7 v(xtr1.k2)=0.7 v(xtr2.k1)=0.69 v(xtr2.m)=0.69 v(xtr2.k2)=0.69

.control
set num_threads=1

* cal state
op
let calocm = ((v(outp)+v(outn))/2-v(vocm))*1e3
let calsupply = -i(vvdd)*1e6
echo "pga_cal_ocm_mv = $&calocm"
echo "pga_cal_supply_ua = $&calsupply"
set calsupply = "$&calsupply"
let vop = v(outp)
let von = v(outn)
let vgp = v(xpga.gp)
let vgn = v(xpga.gn)
let vmp = v(xpga.xnet.midp)
let vmn = v(xpga.xnet.midn)
alterparam seedop = $&vop
alterparam seedon = $&von
alterparam seedgp = $&vgp
alterparam seedgn = $&vgn
alterparam seedmp = $&vmp
alterparam seedmn = $&vmn

* released
alterparam calhigh=0
reset
op
let ocm = ((v(outp)+v(outn))/2-v(vocm))*1e3
let supply = -i(vvdd)*1e6
let supplyerr = (supply/$calsupply - 1)*100
echo "pga_ocm_mv = $&ocm"
echo "pga_supply_ua = $&supply"
echo "pga_supply_error_pct = $&supplyerr"
let offsetp = (v(xpga.gp)-v(outn))*1e3
let offsetn = (v(xpga.gn)-v(outp))*1e3
echo "pga_gate_offset_p_mv = $&offsetp"
echo "pga_gate_offset_n_mv = $&offsetn"
let leak = i(vrc)/i(vrr)*100
let junction = (i(vrs)-i(vrc))/i(vrr)*100
echo "pga_switch_leak_pct = $&leak"
echo "pga_switch_junction_pct = $&junction"

* gain and band, with gmin as in the channel benches, which sets the lower corner at 27 C and below
option gmin=1e-14
ac dec 20 1e-5 10meg
let gdb = db(v(outp)-v(outn))
meas ac pga_gain_db find gdb at=1e3
let g3 = pga_gain_db - 3
meas ac fl when gdb=$&g3 rise=1
meas ac fh when gdb=$&g3 fall=last
let pga_f_low_hz = fl
let pga_f_high_khz = fh/1e3
echo "pga_f_high_khz = $&pga_f_high_khz"
echo "pga_f_low_hz = $&pga_f_low_hz"

* input-referred noise, 10 Hz to 10 kHz
noise v(outp,outn) vin dec 20 10 10k
let pga_irn_uvrms = inoise_total*1e6
echo "pga_irn_uvrms = $&pga_irn_uvrms"
setplot previous
wrdata pga_noise.dat inoise_spectrum

* differential output swing
tran 5u 3m
let vout = v(outp) - v(outn)
meas tran swing_high max vout from=1m to=3m
meas tran swing_low min vout from=1m to=3m
let pga_swing_v = (swing_high - swing_low)/2
echo "pga_swing_v = $&pga_swing_v"
.endc
.end
