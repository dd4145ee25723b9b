#!/usr/bin/env bash
# logic bench: verilator self-check against the reference model, icarus reset test
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module counter_tb \
    -Mdir counter_tb_obj "$root/bench/logic/counter_tb.sv" "$root/rtl/sabcap_counter.sv" \
    > verilator.log 2>&1 || { cat verilator.log; exit 1; }
./counter_tb_obj/Vcounter_tb > counter_tb.log 2>&1 || { cat counter_tb.log; exit 1; }
grep '^FAIL' counter_tb.log || true
grep -q '^failures = [0-9]*$' counter_tb.log || { echo "counter bench gave no result" >&2; exit 1; }
grep '^failures = ' counter_tb.log

iverilog -g2012 -o reset_tb.vvp "$root/bench/logic/reset_tb.sv" "$root/rtl/sabcap_counter.sv" \
    > iverilog.log 2>&1 || { cat iverilog.log; exit 1; }
vvp -n reset_tb.vvp > reset_tb.log 2>&1 || { cat reset_tb.log; exit 1; }
grep -q '^reset_unknown_bits = [0-9]*$' reset_tb.log || { echo "reset test gave no result" >&2; exit 1; }
grep '^reset_unknown_bits = ' reset_tb.log
