#!/usr/bin/env bash
# ==============================================================================
# icarus.sh  Compile and run one Icarus testbench in the run folder
# ==============================================================================
set -euo pipefail

top=$1
shift
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" > "$out/$top.compile.log" 2>&1; then
  cat "$out/$top.compile.log"
  exit 1
fi
vvp -n "$out/$top.vvp"
