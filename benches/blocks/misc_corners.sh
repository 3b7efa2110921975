#!/usr/bin/env bash
# Runs the small-block benches (cp_mim, vcset, vcmon, vcmon_kick, outbuf) at the three corners.
# The tt deck runs as written; for ss and ff a copy with the other kit header goes to
# build/run/misc/. Two ngspice runs at a time. Usage (from /work/main):
#   benches/blocks/misc_corners.sh [bench ...]     e.g. benches/blocks/misc_corners.sh vcset outbuf
set -euo pipefail
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(cp_mim vcset vcmon vcmon_kick outbuf)
run=build/run/misc
mkdir -p "$run"
jobs_run=0
for b in "${benches[@]}"; do
  for c in tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89; do
    deck="$run/${b}_tb_$c.sp"
    sed "s#build/kit/tt_27C_1v80.spice#build/kit/$c.spice#" "benches/blocks/${b}_tb.sp" > "$deck"
    ( start=$(date +%s.%N)
      ngspice -b "$deck" > "$run/${b}_$c.log" 2>&1
      end=$(date +%s.%N)
      { grep -E '^[a-z0-9_]+ = ' "$run/${b}_$c.log" | sed "s/^/$c /"
        printf '%s %s_bench_seconds = %.1f\n' "$c" "$b" "$(echo "$end - $start" | bc)"; } > "$run/${b}_$c.out" ) &
    jobs_run=$((jobs_run + 1))
    if [ $jobs_run -ge 2 ]; then wait -n; jobs_run=$((jobs_run - 1)); fi
  done
done
wait
for b in "${benches[@]}"; do
  for c in tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89; do cat "$run/${b}_$c.out"; done
done
