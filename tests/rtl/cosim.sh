#!/usr/bin/env bash
# run the co-simulated controller deck in plain ngspice; fail unless every state matched
set -euo pipefail
cd "$(dirname "$0")/../.."
bash tools/build_rtl.sh
work=build/rtl/cosim
mkdir -p "$work"

# plain ngspice does not expand $ROOT, and it lowercases the path of the compiled controller,
# so the deck runs beside a link to it under a lowercase name
ln -sf ../controller_cosim.vvp "$work/controller_cosim.vvp"
sed "s|\$ROOT/build/rtl/controller_cosim.vvp|./controller_cosim.vvp|" circuits/controller.spice > "$work/controller.spice"
sed "s|\$ROOT/circuits/controller.spice|controller.spice|" tests/cases/controller_cosim.sp > "$work/controller_cosim.sp"
(cd "$work" && ngspice -b controller_cosim.sp) > "$work/controller_cosim.log" 2>&1 || true
grep -E '^state at|^most_paths|^fewest_paths|^failures' "$work/controller_cosim.log"
grep -q '^failures = 0' "$work/controller_cosim.log"
