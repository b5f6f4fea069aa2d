* two output stages in the form the extraction writes them: fingers, drain and source either way
.subckt stage outp outn vcn vcp vdd vss
X0 outp vcn xnp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=2
X1 xnp vcn outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=2
X2 outp vcp xpp vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=2
X3 outn vcn xnn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=2
X4 xpn vcp outn vdd sky130_fd_pr__pfet_01v8
+ ad=1 pd=1 as=1 ps=1 w=20 l=2
X5 outp short gpp outp sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0.5 l=0.5
.ends
