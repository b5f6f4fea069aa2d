* channel harness of the small-signal benches: static code and cal, matched electrodes, ADC load
.include spice/lna.spice
.include spice/pga.spice
.include spice/channel.spice
.include benches/static_drive.inc
.param vdiff=1 vcommon=0 vtone=0 tonephase=0 tevent=3 wevent=0.5m vevent=0 vafter=0

* differential or common-mode drive through matched electrodes, noiseless
* A transient bench adds a tone and an event at tevent: a pulse of wevent, or a step when vafter equals vevent.
Vin vx 0 dc 0 ac 1 sin(0 {vtone} 1k 0 0 {tonephase})
Vevent vy vx pwl(0 0 {tevent} 0 {tevent+1u} {vevent} {tevent+wevent} {vevent} {tevent+wevent+1u} {vafter})
Ep ep 0 vy 0 {vcommon+vdiff/2}
En en 0 vy 0 {vcommon-vdiff/2}
R1p ep e1p 10k noisy=0
R2p e1p inp 10meg noisy=0
C1p e1p inp 1n
R1n en e1n 10k noisy=0
R2n e1n inn 10meg noisy=0
C1n e1n inn 1n

Xch inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 d7 cal short gain0 gain1 cmp ready vdd vss channel
Clp outp 0 2p
Cln outn 0 2p

* The bias loop also has a solution with no current, so every solve starts near the biased one.
.nodeset v(iref)=0.54 v(xch.vcn)=0.9 v(xch.vcp)={vdd-1.39} v(xch.idac)={vdd-0.9} v(xch.vocm)=0.68 v(xch.vbn)=0.4
.nodeset v(xch.ipga)={vdd-0.4} v(xch.xpga.xota.vcn)=0.66 v(xch.xpga.xota.vcp)={vdd-0.88} v(xch.xpga.cmfb)=0.5

* Released nodes hang on 1e13 to 1e15 ohm, so their solve starts from the cal-state voltages.
.param ns_gnp=0.4 ns_gpp=1 ns_gnn=0.4 ns_gpn=1 ns_lnap=1 ns_lnan=1 ns_gp=0.7 ns_gn=0.7 ns_outp=0.7 ns_outn=0.7
.nodeset v(xch.xlna.gnp)={ns_gnp} v(xch.xlna.gpp)={ns_gpp} v(xch.xlna.gnn)={ns_gnn} v(xch.xlna.gpn)={ns_gpn}
.nodeset v(xch.lnap)={ns_lnap} v(xch.lnan)={ns_lnan} v(outp)={ns_outp} v(outn)={ns_outn}
.nodeset v(xch.xlna.xcore.xrnp_k1)={ns_gnp} v(xch.xlna.xcore.xrnp_m)={ns_gnp} v(xch.xlna.xcore.xrnp_k2)={ns_gnp}
.nodeset v(xch.xlna.xcore.xrnn_k1)={ns_gnn} v(xch.xlna.xcore.xrnn_m)={ns_gnn} v(xch.xlna.xcore.xrnn_k2)={ns_gnn}
.nodeset v(xch.xlna.xcore.xrpp_k1)={ns_gpp} v(xch.xlna.xcore.xrpp_m)={ns_gpp} v(xch.xlna.xcore.xrpp_k2)={ns_gpp}
.nodeset v(xch.xlna.xcore.xrpn_k1)={ns_gpn} v(xch.xlna.xcore.xrpn_m)={ns_gpn} v(xch.xlna.xcore.xrpn_k2)={ns_gpn}
.nodeset v(xch.xpga.gp)={ns_gp} v(xch.xpga.gn)={ns_gn} v(xch.xpga.xnet.midp)={ns_outn} v(xch.xpga.xnet.midn)={ns_outp}
