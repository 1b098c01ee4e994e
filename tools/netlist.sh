#!/usr/bin/env bash
# netlist the xschem leaf cells into build/netlist/NAME.spice as top-level subcircuits
set -euo pipefail
out=${OUT:-build/netlist}
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
mkdir -p "$out" "$HOME/.xschem"
[ -f "$rc" ] || { echo "netlist: no xschemrc at $rc" >&2; exit 1; }
status=0
if [ $# -eq 0 ]; then set -- cells/*.sch; fi
for sch in "$@"; do
  cell=$(basename "$sch" .sch)
  rm -f "$out/$cell.spice"
  # undo in memory: several xschem runs may start in the same second
  xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" -N "$cell.spice" "$sch" >"$out/$cell.log" 2>&1 || true
  if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
    echo "netlist: $sch gave no subcircuit $cell (see $out/$cell.log)" >&2
    status=1
  fi
done
exit $status
