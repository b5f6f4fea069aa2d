# Design notes

Failures met during design, each with its cause and fix.

## Verilator warnings stop vlnggen

`ngspice vlnggen` runs Verilator with warnings as errors. Integer local parameters compared against the 6-bit cycle counter raised WIDTHEXPAND and stopped the build. The parameters are now 6-bit constants.
