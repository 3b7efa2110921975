#!/usr/bin/env bash
# Runs block benches at the specification's three corners (or at the corners named in CORNERS,
# e.g. the crossings' names of tools/kit_header.sh). The tt deck runs as written; for any other
# corner a copy with that corner's kit header goes to build/run/misc/. Two ngspice runs at a time,
# one thread each. Prints each bench's figures, prefixed by the corner, and its cost in seconds of
# one core. A run that ngspice ends with an error, or that prints no figure, fails the script
# (exit 1) after all runs have finished.
# Usage (from /work/main):
#   benches/blocks/misc_corners.sh [bench ...]     e.g. benches/blocks/misc_corners.sh vcset outbuf
#   CORNERS="ss_125C_1v71" benches/blocks/misc_corners.sh pfd bbpd
# Default benches: cp_mim vcset vcmon vcmon_kick outbuf (the small blocks).
set -euo pipefail
cd "$(dirname "$0")/../.."
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(cp_mim vcset vcmon vcmon_kick outbuf)
corners=(${CORNERS:-tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89})
run=build/run/misc
mkdir -p "$run"
for c in "${corners[@]}"; do
  [ -s "build/kit/$c.spice" ] || tools/kit_header.sh "$c" build/kit
done
for b in "${benches[@]}"; do
  [ -f "benches/blocks/${b}_tb.sp" ] || { echo "misc_corners: no bench benches/blocks/${b}_tb.sp" >&2; exit 1; }
done
jobs_run=0
for b in "${benches[@]}"; do
  for c in "${corners[@]}"; do
    deck="$run/${b}_tb_$c.sp"
    sed "s#build/kit/tt_27C_1v80.spice#build/kit/$c.spice#" "benches/blocks/${b}_tb.sp" > "$deck"
    ( start=$(date +%s.%N)
      rc=0
      ngspice -b "$deck" > "$run/${b}_$c.log" 2>&1 || rc=$?
      end=$(date +%s.%N)
      { grep -E '^[a-z0-9_]+ = ' "$run/${b}_$c.log" | sed "s/^/$c /" || true
        printf '%s %s_bench_seconds = %.1f\n' "$c" "$b" "$(echo "$end - $start" | bc)"
        if [ $rc -ne 0 ] || ! grep -qE '^[a-z0-9_]+ = ' "$run/${b}_$c.log"; then
          echo "$c ERROR ${b}_tb: ngspice exit $rc or no figure (see $run/${b}_$c.log)"
        fi; } > "$run/${b}_$c.out" ) &
    jobs_run=$((jobs_run + 1))
    if [ $jobs_run -ge 2 ]; then wait -n || true; jobs_run=$((jobs_run - 1)); fi
  done
done
wait
fail=0
for b in "${benches[@]}"; do
  for c in "${corners[@]}"; do
    cat "$run/${b}_$c.out"
    if grep -q " ERROR " "$run/${b}_$c.out"; then fail=1; fi
  done
done
[ $fail -eq 0 ] || { echo "misc_corners: FAILED (a run ended with an error or printed no figure)"; exit 1; }
