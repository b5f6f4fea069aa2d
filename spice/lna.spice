* LNA, core with C1 input and C2 feedback arrays
.subckt lna inp inn outp outn vbn vcn vcp short vdd vss
XCORE gnp gpp outp gnn gpn outn vbn vcn vcp short vdd vss lna_core
* switch wells of the drawn core, which extraction leaves out
* Each side has one deep n-well at vdd, 9.9 by 11.4 um, with a p-well of 7.5 by 3.5 um for each switch.
DPWNp vbn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=26.25 pj=22
DPWPp outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=26.25 pj=22
XDNWp vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=112.86 perim=42.6
DPWNn vbn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=26.25 pj=22
DPWPn outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=26.25 pj=22
XDNWn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=112.86 perim=42.6

* side p: C1 arrays, 50 units of 200 fF
* Units of 9.85 um square give 200 fF with the perimeter term at tt.
XC1gnp1 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp2 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp3 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp4 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp5 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp6 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp7 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp8 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp9 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp10 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp11 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp12 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp13 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp14 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp15 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp16 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp17 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp18 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp19 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp20 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp21 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp22 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp23 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp24 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp25 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp26 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp27 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp28 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp29 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp30 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp31 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp32 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp33 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp34 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp35 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp36 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp37 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp38 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp39 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp40 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp41 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp42 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp43 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp44 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp45 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp46 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp47 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp48 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp49 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnp50 inp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp1 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp2 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp3 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp4 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp5 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp6 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp7 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp8 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp9 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp10 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp11 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp12 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp13 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp14 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp15 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp16 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp17 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp18 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp19 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp20 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp21 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp22 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp23 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp24 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp25 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp26 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp27 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp28 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp29 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp30 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp31 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp32 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp33 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp34 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp35 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp36 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp37 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp38 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp39 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp40 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp41 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp42 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp43 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp44 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp45 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp46 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp47 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp48 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp49 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpp50 inp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* side p: C2 feedback units
XC2gnp outp gnp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2gpp outp gpp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* side n: C1 arrays, 50 units of 200 fF
* Units of 9.85 um square give 200 fF with the perimeter term at tt.
XC1gnn1 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn2 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn3 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn4 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn5 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn6 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn7 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn8 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn9 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn10 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn11 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn12 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn13 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn14 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn15 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn16 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn17 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn18 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn19 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn20 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn21 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn22 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn23 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn24 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn25 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn26 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn27 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn28 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn29 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn30 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn31 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn32 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn33 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn34 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn35 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn36 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn37 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn38 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn39 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn40 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn41 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn42 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn43 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn44 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn45 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn46 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn47 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn48 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn49 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gnn50 inn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn1 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn2 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn3 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn4 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn5 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn6 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn7 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn8 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn9 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn10 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn11 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn12 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn13 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn14 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn15 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn16 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn17 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn18 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn19 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn20 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn21 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn22 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn23 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn24 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn25 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn26 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn27 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn28 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn29 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn30 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn31 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn32 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn33 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn34 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn35 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn36 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn37 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn38 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn39 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn40 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn41 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn42 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn43 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn44 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn45 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn46 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn47 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn48 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn49 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1gpn50 inn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* side n: C2 feedback units
XC2gnn outn gnn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2gpn outn gpn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends lna
