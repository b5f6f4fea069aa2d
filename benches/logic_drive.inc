* drive of the transient benches, channel and dual: supply ramp, reference, calibration logic through d_cosim, kit buffers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tramp=5u tclock=10u ten=20u cycles=60 ttone=1 vtone=0 tsettle=1 wsettle=10u
.param gainfirst=3 gainsecond=3 tgain=1 vtonesecond=0 ttonesecond=1

* channel supply, its reference, and the logic's own supply
* The reference leaves compliance as a real source does: an ideal 1.5 uA into the reference diode
* before the cascode bias is up drives the node far above the ramping supply and stops the solve.
* Its 1 Gohm output resistance (0.09% of its current at tt) keeps the node solvable at zero current.
Vlg vlg 0 pwl(0 0 {tramp} {vdd})
Blgref vlg lgirefsense i = {iref}*(1 - exp(-max(v(vlg, lgirefsense), 0)/0.05))
Vlgsense lgirefsense lgiref 0
Rlgref vlg lgiref 1g
Vlgd vlgd 0 pwl(0 0 {tramp} {vdd})

* clock, 1 MHz with 5 ns edges through 1 kohm, from tclock for the calibration cycles only
* The logic holds the code with the clock stopped, and the long benches run far faster without its edges.
Vclock clocksource 0 pulse(0 {vdd} {tclock} 5n 5n 495n 1u {cycles})
Rclock clocksource clockpin 1k
Ven ensource 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
Ren ensource enpin 1k
Xclockbuffer clockpin 0 0 vlgd vlgd clockin sky130_fd_sc_hd__buf_1
Xenbuffer enpin 0 0 vlgd vlgd enin sky130_fd_sc_hd__buf_1

* fast settle from tsettle for wsettle
Vsettle settlesource 0 pwl(0 0 {tsettle} 0 {tsettle+5n} {vdd} {tsettle+wsettle} {vdd} {tsettle+wsettle+5n} 0)
Rsettle settlesource settlepin 1k
Xsettlebuffer settlepin 0 0 vlgd vlgd settlein sky130_fd_sc_hd__buf_1
Xreadybuffer lgready 0 0 vlgd vlgd readyin sky130_fd_sc_hd__buf_1

* requested gain step, gainfirst from power-up and gainsecond from tgain
Vgainin0 gainin0source 0 pwl(0 {vdd*(gainfirst-2*floor(gainfirst/2))} {tgain} {vdd*(gainfirst-2*floor(gainfirst/2))}
+ {tgain+5n} {vdd*(gainsecond-2*floor(gainsecond/2))})
Vgainin1 gainin1source 0 pwl(0 {vdd*floor(gainfirst/2)} {tgain} {vdd*floor(gainfirst/2)} {tgain+5n} {vdd*floor(gainsecond/2)})
Rgainin0 gainin0source gainin0pin 1k
Rgainin1 gainin1source gainin1pin 1k
Xgainin0buffer gainin0pin 0 0 vlgd vlgd gainin0 sky130_fd_sc_hd__buf_1
Xgainin1buffer gainin1pin 0 0 vlgd vlgd gainin1 sky130_fd_sc_hd__buf_1

* calibration logic; d_cosim fills its vectors from the most significant bit
aadc [clockin enin lgcmp readyin settlein gainin0 gainin1] [dclock den dcmp dready dsettle dgainin0 dgainin1] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
alogic [dgainin1 dgainin0 dsettle dready dcmp den dclock] [dgain1 dgain0 dshort ddone dcal dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] cal_sar
.model cal_sar d_cosim simulation="$ROOT/build/vl/cal_sar_cosim.so"
adac [dgain1 dgain0 dshort ddone dcal dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [qgain1 qgain0 qshort qdone qcal q7 q6 q5 q4 q3 q2 q1 q0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* kit buffers drive the channel's logic pins
Xbcal qcal 0 0 vlgd vlgd lgcal sky130_fd_sc_hd__buf_2
Xbshort qshort 0 0 vlgd vlgd lgshort sky130_fd_sc_hd__buf_2
Xbgain0 qgain0 0 0 vlgd vlgd lggain0 sky130_fd_sc_hd__buf_1
Xbgain1 qgain1 0 0 vlgd vlgd lggain1 sky130_fd_sc_hd__buf_1
Xb0 q0 0 0 vlgd vlgd lgd0 sky130_fd_sc_hd__buf_1
Xb1 q1 0 0 vlgd vlgd lgd1 sky130_fd_sc_hd__buf_1
Xb2 q2 0 0 vlgd vlgd lgd2 sky130_fd_sc_hd__buf_1
Xb3 q3 0 0 vlgd vlgd lgd3 sky130_fd_sc_hd__buf_1
Xb4 q4 0 0 vlgd vlgd lgd4 sky130_fd_sc_hd__buf_1
Xb5 q5 0 0 vlgd vlgd lgd5 sky130_fd_sc_hd__buf_1
Xb6 q6 0 0 vlgd vlgd lgd6 sky130_fd_sc_hd__buf_1
Xb7 q7 0 0 vlgd vlgd lgd7 sky130_fd_sc_hd__buf_1

