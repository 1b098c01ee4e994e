#!/usr/bin/env bash
# compile the co-simulated controller for ngspice's d_cosim (Icarus)
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/controller_cosim.vvp rtl/controller_cosim.sv rtl/controller.sv
