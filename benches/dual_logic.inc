* dual harness of the transient benches: supply ramp, calibration logic through d_cosim, kit buffers,
* a tone on channel a and channel b idle, each through its own matched electrodes
.include spice/lna.spice
.include spice/pga.spice
.include spice/bias_casc_dual.spice
.include spice/dual.spice
.include benches/logic_drive.inc

* differential tone on channel a from ttone on
Vtone lgtone 0 sin(0 {vtone} 1k {ttone})
Etpa lgepa 0 lgtone 0 0.5
Etna lgena 0 lgtone 0 -0.5
R1lgpa lgepa lge1pa 10k
R2lgpa lge1pa lginpa 10meg
C1lgpa lge1pa lginpa 1n
R1lgna lgena lge1na 10k
R2lgna lge1na lginna 10meg
C1lgna lge1na lginna 1n

* channel b's electrodes, idle
R1lgpb 0 lge1pb 10k
R2lgpb lge1pb lginpb 10meg
C1lgpb lge1pb lginpb 1n
R1lgnb 0 lge1nb 10k
R2lgnb lge1nb lginnb 10meg
C1lgnb lge1nb lginnb 1n

Xlg lginpa lginna lgoutpa lgoutna lginpb lginnb lgoutpb lgoutnb lgiref lgd0 lgd1 lgd2 lgd3 lgd4 lgd5 lgd6 lgd7
+ lgcal lgshort lggain0 lggain1 lgcmp lgready vlg 0 dual
Clgpa lgoutpa 0 2p
Clgna lgoutna 0 2p
Clgpb lgoutpb 0 2p
Clgnb lgoutnb 0 2p
