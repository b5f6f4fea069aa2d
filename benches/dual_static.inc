* dual harness of the small-signal benches: static code and cal, matched electrodes on both channels, ADC loads
.include spice/lna.spice
.include spice/pga.spice
.include spice/bias_casc_dual.spice
.include spice/dual.spice
.include benches/static_drive.inc
* ac drive of each channel, 1 on the driven channel and 0 on the idle one
.param aca=1 acb=0

* differential drive of each channel through its own matched electrodes, noiseless
Vina vxa 0 dc 0 ac {aca}
Epa epa 0 vxa 0 0.5
Ena ena 0 vxa 0 -0.5
R1pa epa e1pa 10k noisy=0
R2pa e1pa inpa 10meg noisy=0
C1pa e1pa inpa 1n
R1na ena e1na 10k noisy=0
R2na e1na inna 10meg noisy=0
C1na e1na inna 1n
Vinb vxb 0 dc 0 ac {acb}
Epb epb 0 vxb 0 0.5
Enb enb 0 vxb 0 -0.5
R1pb epb e1pb 10k noisy=0
R2pb e1pb inpb 10meg noisy=0
C1pb e1pb inpb 1n
R1nb enb e1nb 10k noisy=0
R2nb e1nb innb 10meg noisy=0
C1nb e1nb innb 1n

Xdu inpa inna outpa outna inpb innb outpb outnb iref d0 d1 d2 d3 d4 d5 d6 d7 cal short gain0 gain1 cmp ready vdd vss dual
Clpa outpa 0 2p
Clna outna 0 2p
Clpb outpb 0 2p
Clnb outnb 0 2p

* The bias loop also has a solution with no current, so every solve starts near the biased one.
.nodeset v(iref)=0.54 v(xdu.vcn)=0.9 v(xdu.vcp)={vdd-1.39} v(xdu.idac)={vdd-0.9} v(xdu.vbn)=0.4
.nodeset v(xdu.vocma)=0.68 v(xdu.vocmb)=0.68 v(xdu.ipgaa)={vdd-0.4} v(xdu.ipgab)={vdd-0.4}
.nodeset v(xdu.xpgaa.xota.vcn)=0.66 v(xdu.xpgaa.xota.vcp)={vdd-0.88} v(xdu.xpgaa.cmfb)=0.5
.nodeset v(xdu.xpgab.xota.vcn)=0.66 v(xdu.xpgab.xota.vcp)={vdd-0.88} v(xdu.xpgab.cmfb)=0.5

* Released nodes hang on 1e13 to 1e15 ohm, so their solve starts from the cal-state voltages of each channel.
.param ns_gnpa=0.4 ns_gppa=1 ns_gnna=0.4 ns_gpna=1 ns_lnapa=1 ns_lnana=1 ns_gpa=0.7 ns_gna=0.7 ns_outpa=0.7 ns_outna=0.7
.param ns_gnpb=0.4 ns_gppb=1 ns_gnnb=0.4 ns_gpnb=1 ns_lnapb=1 ns_lnanb=1 ns_gpb=0.7 ns_gnb=0.7 ns_outpb=0.7 ns_outnb=0.7
.nodeset v(xdu.xlnaa.gnp)={ns_gnpa} v(xdu.xlnaa.gpp)={ns_gppa} v(xdu.xlnaa.gnn)={ns_gnna} v(xdu.xlnaa.gpn)={ns_gpna}
.nodeset v(xdu.lnapa)={ns_lnapa} v(xdu.lnana)={ns_lnana} v(outpa)={ns_outpa} v(outna)={ns_outna}
.nodeset v(xdu.xlnaa.xcore.xrnp_k1)={ns_gnpa} v(xdu.xlnaa.xcore.xrnp_m)={ns_gnpa} v(xdu.xlnaa.xcore.xrnp_k2)={ns_gnpa}
.nodeset v(xdu.xlnaa.xcore.xrnn_k1)={ns_gnna} v(xdu.xlnaa.xcore.xrnn_m)={ns_gnna} v(xdu.xlnaa.xcore.xrnn_k2)={ns_gnna}
.nodeset v(xdu.xlnaa.xcore.xrpp_k1)={ns_gppa} v(xdu.xlnaa.xcore.xrpp_m)={ns_gppa} v(xdu.xlnaa.xcore.xrpp_k2)={ns_gppa}
.nodeset v(xdu.xlnaa.xcore.xrpn_k1)={ns_gpna} v(xdu.xlnaa.xcore.xrpn_m)={ns_gpna} v(xdu.xlnaa.xcore.xrpn_k2)={ns_gpna}
.nodeset v(xdu.xpgaa.gp)={ns_gpa} v(xdu.xpgaa.gn)={ns_gna} v(xdu.xpgaa.xnet.midp)={ns_outna} v(xdu.xpgaa.xnet.midn)={ns_outpa}
.nodeset v(xdu.xlnab.gnp)={ns_gnpb} v(xdu.xlnab.gpp)={ns_gppb} v(xdu.xlnab.gnn)={ns_gnnb} v(xdu.xlnab.gpn)={ns_gpnb}
.nodeset v(xdu.lnapb)={ns_lnapb} v(xdu.lnanb)={ns_lnanb} v(outpb)={ns_outpb} v(outnb)={ns_outnb}
.nodeset v(xdu.xlnab.xcore.xrnp_k1)={ns_gnpb} v(xdu.xlnab.xcore.xrnp_m)={ns_gnpb} v(xdu.xlnab.xcore.xrnp_k2)={ns_gnpb}
.nodeset v(xdu.xlnab.xcore.xrnn_k1)={ns_gnnb} v(xdu.xlnab.xcore.xrnn_m)={ns_gnnb} v(xdu.xlnab.xcore.xrnn_k2)={ns_gnnb}
.nodeset v(xdu.xlnab.xcore.xrpp_k1)={ns_gppb} v(xdu.xlnab.xcore.xrpp_m)={ns_gppb} v(xdu.xlnab.xcore.xrpp_k2)={ns_gppb}
.nodeset v(xdu.xlnab.xcore.xrpn_k1)={ns_gpnb} v(xdu.xlnab.xcore.xrpn_m)={ns_gpnb} v(xdu.xlnab.xcore.xrpn_k2)={ns_gpnb}
.nodeset v(xdu.xpgab.gp)={ns_gpb} v(xdu.xpgab.gn)={ns_gnb} v(xdu.xpgab.xnet.midp)={ns_outnb} v(xdu.xpgab.xnet.midn)={ns_outpb}
