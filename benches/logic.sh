#!/usr/bin/env bash
# controller against its reference model, the directed test and the reset test, in Icarus
set -euo pipefail
work=${SIGNOFF_DIR:-build/rtl/logic}
mkdir -p "$work"

run_bench() {
  local name=$1; shift
  iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/controller.sv "$@"
  vvp -n "$work/$name.vvp" > "$work/$name.log"
}

run_bench model tests/rtl/controller_model.sv tests/rtl/logic_tb.sv
run_bench directed tests/rtl/controller_tb.sv
run_bench reset tests/rtl/reset_tb.sv

grep -h '^FAIL\|^unknown' "$work/model.log" "$work/directed.log" "$work/reset.log" | head -20 >&2 || true
SIGNOFF_DIR=$work python3 benches/post/logic.py
