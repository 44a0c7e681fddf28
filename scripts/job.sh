#!/usr/bin/env bash
# ==============================================================================
# job.sh  Benches at one corner, each run whatever its rows give
# ==============================================================================
# signoff sim exits non-zero on a missed row as well as on a bench that cannot
# run. A job must show every bench, so only a bench that gave no value (its
# rows read "not measured") or a sim that printed no row fails the job.
set -u
config=$1
corner=$2
shift 2

status=0
for bench in "$@"; do
  out=build/jobs/${bench}_${corner}
  mkdir -p build/jobs
  signoff sim "$config" "$bench" --corner "$corner" --out "$out" 2>&1 | tee "$out.log"
  if grep -q "not measured" "$out.log" || ! grep -q "^row " "$out.log"; then
    echo "job: $bench at $corner gave no figures, see $out.log" >&2
    status=1
  fi
done
exit $status
