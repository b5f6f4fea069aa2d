* LNA core, two cascoded current-reuse inverters
.subckt lna_core gnp gpp outp gnn gpn outn vbn vcn vcp short vdd vss

* side p
* NMOS input, 10 x 100/1 = 1000 um2 for flicker, 3 nA/um keeps gm/ID near 25
XMNp1 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp2 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp3 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp4 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp5 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp6 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp7 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp8 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp9 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNp10 xnp gnp vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
* cascodes
XMCNp outp vcn xnp vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCPp outp vcp xpp vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* PMOS input, 20 x 100/0.5 = 1000 um2, W/L of 4000 for gm/ID above 20 at 3 uA
XMPp1 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp2 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp3 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp4 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp5 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp6 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp7 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp8 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp9 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp10 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp11 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp12 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp13 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp14 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp15 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp16 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp17 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp18 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp19 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPp20 xpp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
* gate bias, wells on the driven end
XRNp vbn gnp vbn pseudo_res
XRPp outp gpp outp pseudo_res
* shorting switches, closed while short is high
* A few kohm lets the gates settle with vbn as one load, and a short channel keeps the charge
* left on a gate at release small. Released, both ends sit at vbn, so the channel leaks nothing.
* Each switch sits in its own p-well over deep n-well, tied to the driven end, so its junction on the
* gate node has no bias. A substrate junction there pulls the gate 34 mV at every corner.
XSNp vbn short gnp vbn sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPp outp short gpp outp sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* side n
* NMOS input, 10 x 100/1 = 1000 um2 for flicker, 3 nA/um keeps gm/ID near 25
XMNn1 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn2 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn3 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn4 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn5 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn6 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn7 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn8 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn9 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
XMNn10 xnn gnn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
* cascodes
XMCNn outn vcn xnn vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCPn outn vcp xpn vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* PMOS input, 20 x 100/0.5 = 1000 um2, W/L of 4000 for gm/ID above 20 at 3 uA
XMPn1 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn2 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn3 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn4 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn5 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn6 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn7 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn8 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn9 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn10 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn11 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn12 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn13 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn14 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn15 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn16 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn17 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn18 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn19 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
XMPn20 xpn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 as=29 ad=29 ps=200.6 pd=200.6
* gate bias, wells on the driven end
XRNn vbn gnn vbn pseudo_res
XRPn outn gpn outn pseudo_res
* shorting switches, as on side p
XSNn vbn short gnn vbn sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPn outn short gpn outn sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends lna_core
