#!/usr/bin/env bash
# Runs the sequencer's bench or its reset test in Icarus: seq_run.sh bench|reset
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

case "${1:-}" in
  bench)
    top=seq_bench
    figure=failures
    sources=(rtl/wake_seq.sv model/vco_model.sv bench/seq_bench.sv)
    ;;
  reset)
    top=seq_reset
    figure=unknown_outputs
    sources=(rtl/wake_seq.sv bench/seq_reset.sv)
    ;;
  *)
    echo "usage: $0 bench|reset" >&2
    exit 2
    ;;
esac

run_dir=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$run_dir"
log=$run_dir/$top.log

iverilog -g2012 -Wall -s "$top" -o "$run_dir/$top.vvp" "${sources[@]/#/$root/}"
vvp -n "$run_dir/$top.vvp" | tee "$log"

# the figure must be printed exactly once
if [ "$(grep -Ec "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
  echo "error: $top did not print exactly one '$figure = N' line" >&2
  exit 1
fi
