* LNA on matched electrodes, loaded by the PGA, with the cascode biases from bias_casc
* supplies and biases
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0.45

* cascode biases from bias_casc, on a supply of its own so the lna current reads alone
Vddb vddb 0 {vdd}
Iref vddb iref 1.5u
Vipga vddb ipga 0
XBIAS iref vcn vcp ipga vocm idac ready vddb vss bias_casc
Vcal cal 0 {vdd}
Vpga pga 0 0.7

* differential input through matched electrodes
Vin vx 0 dc 0 ac 1 sin(0 0 30)
Ep ep 0 vx 0 0.5
En en 0 vx 0 -0.5
R1p ep e1p 10k noisy=0
R2p e1p inp 10meg noisy=0
C1p e1p inp 1n
R1n en e1n 10k noisy=0
R2n e1n inn 10meg noisy=0
C1n e1n inn 1n

* device under test, loaded by the PGA and its sampling capacitors
XLNA inp inn outp outn vbn vcn vcp cal vdd vss lna
* Near the upper corner the PGA input is C3 in series with about 1.3 Mohm, not 4 pF to ground,
* so the LNA drives the whole PGA. The PGA has a supply of its own, which keeps it out of the vbn search,
* and is biased as in the pga bench.
Vddpga vddpga 0 {vdd}
Vpgaocm pgaocm 0 0.7
Ipgabias pgabias 0 0.5u
Vgain0 gain0 0 {vdd*(gain_step-2*floor(gain_step/2))}
Vgain1 gain1 0 {vdd*floor(gain_step/2)}
XPGA outp outn pgap pgan pgaocm pgabias cal gain0 gain1 vddpga vss pga
CPGAp pgap 0 2p
CPGAn pgan 0 2p
* The PGA's gates hang on up to 1e15 ohm, and without seeds the solves at ss_cold fall back to transient ones.
.nodeset v(pgap)=0.7 v(pgan)=0.7 v(xpga.gp)=0.7 v(xpga.gn)=0.7 v(xpga.xnet.midp)=0.7 v(xpga.xnet.midn)=0.7
.nodeset v(xpga.xnet.xrp1.k1)=0.7 v(xpga.xnet.xrp1.m)=0.7 v(xpga.xnet.xrp1.k2)=0.7 v(xpga.xnet.xrp2.k1)=0.7 v(xpga.xnet.xrp2.m)=0.7 v(xpga.xnet.xrp2.k2)=0.7
.nodeset v(xpga.xnet.xrn1.k1)=0.7 v(xpga.xnet.xrn1.m)=0.7 v(xpga.xnet.xrn1.k2)=0.7 v(xpga.xnet.xrn2.k1)=0.7 v(xpga.xnet.xrn2.m)=0.7 v(xpga.xnet.xrn2.k2)=0.7
