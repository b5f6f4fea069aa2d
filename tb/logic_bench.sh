#!/bin/sh
# cal_sar testbench and reset test in Icarus, on the RTL and on a Yosys generic gate netlist
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
cells="$(yosys-config --datdir)/simcells.v"
test -f "$cells"

yosys -q -l "$out/yosys.log" \
    -p "read_verilog -sv rtl/cal_sar.sv; synth -top cal_sar; write_verilog -noattr -noexpr $out/cal_sar_gates.v"

# compile, run and read one figure
# A run that stops early has no figure line, and that fails the bench rather than reading as zero.
simulate() {
    name=$1
    figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@"; then
        echo "$name: compile failed" >&2
        exit 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log"; then
        echo "$name: simulation failed, see $out/$name.log" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|WRONG) ' "$out/$name.log" | head -n 10 || true
    lines=$(grep -c -E "^$figure = [0-9]+$" "$out/$name.log" || true)
    if [ "$lines" != 1 ]; then
        echo "$name: no single $figure line in $out/$name.log" >&2
        exit 1
    fi
    value=$(sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$out/$name.log")
    echo "$name: $value $figure"
    total=$((total + value))
}

total=0
simulate search_rtl failures tb/cal_sar_tb.sv rtl/cal_sar.sv
simulate search_gates failures tb/cal_sar_tb.sv "$out/cal_sar_gates.v" "$cells"
failures=$total

total=0
simulate reset_rtl reset_unknowns tb/cal_sar_reset_tb.sv rtl/cal_sar.sv
simulate reset_gates reset_unknowns tb/cal_sar_reset_tb.sv "$out/cal_sar_gates.v" "$cells"
reset_unknowns=$total

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
