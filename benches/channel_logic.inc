* channel harness of the transient benches: supply ramp, calibration logic through d_cosim, kit buffers
.include spice/lna.spice
.include spice/pga.spice
.include spice/channel.spice
.include benches/logic_drive.inc

* differential tone through matched electrodes, from ttone on
Vtone lgtone lgtonesecond sin(0 {vtone} 1k {ttone})
* a second tone in series, in phase when ttonesecond is a whole number of periods after ttone
Vtonesecond lgtonesecond 0 sin(0 {vtonesecond} 1k {ttonesecond})
Etp lgep 0 lgtone 0 0.5
Etn lgen 0 lgtone 0 -0.5
R1lgp lgep lge1p 10k
R2lgp lge1p lginp 10meg
C1lgp lge1p lginp 1n
R1lgn lgen lge1n 10k
R2lgn lge1n lginn 10meg
C1lgn lge1n lginn 1n

Xlg lginp lginn lgoutp lgoutn lgiref lgd0 lgd1 lgd2 lgd3 lgd4 lgd5 lgd6 lgd7 lgcal lgshort lggain0 lggain1 lgcmp lgready vlg 0 channel
Clgp lgoutp 0 2p
Clgn lgoutn 0 2p
