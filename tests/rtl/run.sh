#!/usr/bin/env bash
# compile and run the controller testbench; fail on any failure or unknown
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/controller_tb.vvp rtl/controller.sv tests/rtl/controller_tb.sv
vvp -n build/rtl/controller_tb.vvp | tee build/rtl/controller_tb.log
grep -q '^failures = 0$' build/rtl/controller_tb.log || { echo "controller_tb: failures" >&2; exit 1; }
grep -q '^reset_unknowns = 0$' build/rtl/controller_tb.log || { echo "controller_tb: unknown outputs" >&2; exit 1; }
