pga block bench
.option num_threads=1
* The default 1 pA current tolerance exceeds the pseudo-resistor currents and leaves the released gates anywhere.
.option abstol=1e-17
.include spice/pga.spice
.param calhigh=1

* supplies and biases
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvocm vocm 0 0.7
Ibias ibias 0 0.5u
Vcal cal 0 {vdd*calhigh}
Vcalb calb 0 {vdd*(1-calhigh)}

* differential drive at 1.0 V through 100 kohm
Vcm cm 0 1.0
Vin d 0 dc 0 ac 1
Ep srcp cm d 0 0.5
En srcn cm d 0 -0.5
Rp srcp inp 100k noisy=0
Rn srcn inn 100k noisy=0

XPGA inp inn outp outn vocm ibias cal calb vdd vss pga

* The released gate nodes hang on 1e12 to 1e15 ohm, so the operating point needs a start near vocm.
.nodeset v(outp)=0.7 v(outn)=0.7 v(xpga.gp)=0.7 v(xpga.gn)=0.7 v(xpga.midp)=0.7 v(xpga.midn)=0.7

* sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
op
let calocm = ((v(outp)+v(outn))/2-v(vocm))*1e3
echo "pga_cal_ocm_mv = $&calocm"
let calsupply = -i(vvdd)*1e6
echo "pga_cal_supply_ua = $&calsupply"
alterparam calhigh=0
reset
op
let ocm = ((v(outp)+v(outn))/2-v(vocm))*1e3
let supply = -i(vvdd)*1e6
echo "pga_ocm_mv = $&ocm"
echo "pga_supply_ua = $&supply"
let offset = (v(xpga.gp)-v(outn))*1e3
echo "pga_gate_offset_mv = $&offset"
ac dec 20 1e-4 10meg
let gdb = db(v(outp)-v(outn))
meas ac pga_gain_db find gdb at=1e3
let g3 = pga_gain_db - 3
meas ac fl when gdb=$&g3 rise=1
meas ac fh when gdb=$&g3 fall=last
let pga_f_low_hz = fl
let pga_f_high_khz = fh/1e3
echo "pga_gain_db = $&pga_gain_db"
echo "pga_f_high_khz = $&pga_f_high_khz"
echo "pga_f_low_hz = $&pga_f_low_hz"
noise v(outp,outn) vin dec 20 10 10k
let pga_irn_uvrms = inoise_total*1e6
echo "pga_irn_uvrms = $&pga_irn_uvrms"
.endc
.end
