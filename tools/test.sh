#!/usr/bin/env bash
# build, sign off, run the project's own tests, print the pending list; fail if any step failed
set -u
cd "$(dirname "$0")/.."
failed=()

step() {
  local name=$1; shift
  echo "== $name: $*"
  if ! "$@"; then failed+=("$name"); fi
}

step build make all
step unit python3 -m pytest -q tests
step rtl bash tests/rtl/run.sh
step cosim bash tests/rtl/cosim.sh
step signoff-array signoff run signoff/array.toml
step signoff signoff run signoff/yerlo.toml

echo "== signoff/pending"
cat signoff/pending

if [ ${#failed[@]} -gt 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
