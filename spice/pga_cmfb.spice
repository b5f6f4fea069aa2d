* pga_cmfb: common-mode feedback amplifier
.subckt pga_cmfb outp outn vocm cmfb ibias vdd vss

* tails, 0.25 uA each, mirrored from the OTA reference diode on ibias
XPTAILP tailp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58
XPTAILN tailn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58

* sensing pairs
XPSP dump outp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XPRP cmfb vocm tailp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XPSN dump outn tailn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XPRN cmfb vocm tailn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* loads, 0.25 uA each
* cmfb is a diode that the OTA sinks copy 2.6 times; dump matches its drain voltage.
XNCMFB cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNDUMP dump dump vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* wire loads, about 1 fF per 10 um of route
C1 cmfb vss 3f
C2 tailp vss 1f
C3 tailn vss 1f
.ends
