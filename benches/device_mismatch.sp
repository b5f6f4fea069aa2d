clinicfront device mismatch bench: one LNA side's input NMOS against the replica's, at the LNA's current density
.option num_threads=1
* The side carries 3 uA as a diode, the calibrated current of one LNA side, and the replica shares its gate
* with its drain held at the same voltage, so the replica's current against half the side's is the
* error that the calibration leaves on that side from these devices alone.
Vdd vdd 0 {vdd}
Iside vdd side 3u
Eddrain rdrain 0 side 0 1
Vsense rdrain rsense 0
XNs1 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs2 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs3 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs4 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs5 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs6 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs7 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs8 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs9 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNs10 side side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ lna_core's unit
XNr1 rsense side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ cal_comp's unit
XNr2 rsense side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ cal_comp's unit
XNr3 rsense side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ cal_comp's unit
XNr4 rsense side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ cal_comp's unit
XNr5 rsense side 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6   $ cal_comp's unit
.control
op
let replica_error_pct = (i(vsense)/1.5e-6 - 1)*100
echo "replica_error_pct = $&replica_error_pct"
let gate_v = v(side)
echo "gate_v = $&gate_v"
.endc
.end
