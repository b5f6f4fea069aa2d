# Design notes

Failures met during design, each with its cause and fix.

## Verilator warnings stop vlnggen

`ngspice vlnggen` runs Verilator with warnings as errors. Integer local parameters compared against the 6-bit cycle counter raised WIDTHEXPAND and stopped the build. The parameters are now 6-bit constants.

## cal_sar under d_cosim reads all zero

A digital-only deck that drives `build/vl/cal_sar_cosim.so` through adc_bridge and dac_bridge read every output at 0 V, cal included, for 50 us with en raised at 3 us and the clock running. Verilator starts every flop at zero, and en low at time zero gives the asynchronous reset no edge, so a first guess was a missing reset. An en pulse at 10 ns did not change the result, so the cause is still open. The port order of the vector wrapper and the model's library name are the next things to check.
