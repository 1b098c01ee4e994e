#!/usr/bin/env bash
# the controller through the kit's stock OpenROAD flow, then slacks at the slow and fast corners
# usage: flow.sh [ENERGY_FILE]; the energy per pump clock goes to ENERGY_FILE when one is named
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/controller/base
logs=$work/logs/sky130hd/controller/base

(cd "$work" && YERLO_ROOT=$root make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  NUM_CORES="$(nproc)" > flow.log 2>&1) || { echo "flow: the stock flow failed (see $work/flow.log)" >&2; exit 1; }

# one corner loaded at a time
corner_report() {
  local corner=$1 library=$2 period=${3:-}
  (cd "$work" && env RESULTS=$results CORNER_LIB=$lib/$library ${period:+POWER_PERIOD_NS=$period} \
    openroad -no_init -exit "$root/flow/report.tcl" > "report_$corner.log" 2>&1) \
    || { echo "flow: the $corner report failed" >&2; exit 1; }
}

corner_report slow sky130_fd_sc_hd__ss_n40C_1v28.lib
corner_report fast sky130_fd_sc_hd__ff_n40C_1v95.lib

# the typical power at 1.2 MHz gives the energy a pump clock
corner_report typical sky130_fd_sc_hd__tt_025C_1v80.lib 833.3

SIGNOFF_DIR=$work python3 benches/post/flow.py | tee "$work/figures.txt"
if [ $# -gt 0 ]; then
  energy=$(sed -n 's/^energy_pj = //p' "$work/figures.txt")
  mkdir -p "$(dirname "$1")"
  printf '# written by benches/flow.sh: routed controller, tt, 1.8 V, energy a pump clock in pJ\n%.3g\n' "$energy" > "$1"
fi
