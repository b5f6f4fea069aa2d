* p-well to deep n-well junction, the kit's form without series resistance
* The combined library's diode_pw2dn carries rs of 9e-10 ohm, which makes any node of a gigaohm or more
* that it touches singular or leaves it on a false solution. The kit's diode_pw2dn_noresistor is the same
* junction without it, and these two factors give it the combined corner's capacitance.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
