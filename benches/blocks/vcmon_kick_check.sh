#!/usr/bin/env bash
# ---- vcmon_kick_check.sh  known-answer test of the kick measurement ------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."
run=build/run/vcmon_kick_check
mkdir -p "$run"
[ -s build/netlists/cp_mim.spice ] || { echo "vcmon_kick_check: no build/netlists/cp_mim.spice (make netlists)" >&2; exit 1; }

# -- decks ------------------------------------------------------------------------------------------
# Each vcmon is replaced by a capacitor from its ck to its vc, which steps vc by
# vdd * C / (Cp + 20 fF + C) at every edge (Cp 1.9997 pF at tt).
deck() {
  local name=$1 c1=$2 c2=$3 c3=$4 clock=$5
  sed -e '/^\.include build\/netlists\/vcmon\.spice/d' \
      -e "s/^X1 vk1 ck1 .*vcmon\$/Ctest1 ck1 vk1 $c1/" \
      -e "s/^X2 vk2 ck2 .*vcmon\$/Ctest2 ck2 vk2 $c2/" \
      -e "s/^X3 vk3 ck3 .*vcmon\$/Ctest3 ck3 vk3 $c3/" \
      benches/blocks/vcmon_kick_tb.sp > "$run/$name.sp"
  if [ "$clock" = off ]; then
    sed -i 's/^Vck cks 0 pulse(.*/Vck cks 0 0/' "$run/$name.sp"
  fi
  grep -q '^Ctest3 ' "$run/$name.sp" || { echo "vcmon_kick_check: bench not recognised" >&2; exit 1; }
}

deck ascending 0.5f 1f 2f on
deck descending 2f 1f 0.5f on
deck noclock 0.5f 1f 2f off

# -- runs -------------------------------------------------------------------------------------------
for name in ascending descending noclock; do
  rc=0
  ngspice -b "$run/$name.sp" > "$run/$name.log" 2>&1 || rc=$?
  echo "$rc" > "$run/$name.rc"
done

# -- checks -----------------------------------------------------------------------------------------
fail=0
figure() { sed -n "s/^$2 = \([-0-9.eE+]*\)\$/\1/p" "$run/$1.log" | tail -1; }
expect() {
  local name=$1 key=$2 cap_ff=$3 got want
  got=$(figure "$name" "$key")
  want=$(echo "1800 * $cap_ff / (1999.7 + 20 + $cap_ff)" | bc -l)
  if [ -z "$got" ] || [ "$(echo "($got - $want) > 0.03 * $want || ($want - $got) > 0.03 * $want" | bc -l)" = 1 ]; then
    echo "FAIL $name $key = ${got:-missing}, expected $(printf '%.4f' "$want") mV"
    fail=1
  else
    echo "ok   $name $key = $got (expected $(printf '%.4f' "$want") mV)"
  fi
}

expect ascending kick_mv 2
expect ascending kick_at_0v55_mv 0.5
expect ascending kick_at_1v15_mv 2
expect descending kick_mv 2
expect descending kick_at_0v55_mv 2
expect descending kick_at_1v15_mv 0.5

for name in ascending descending; do
  [ "$(cat "$run/$name.rc")" = 0 ] || { echo "FAIL $name: ngspice exit $(cat "$run/$name.rc")"; fail=1; }
done

# With no reference edge the deck must fail and print no kick figure.
if [ "$(cat "$run/noclock.rc")" = 0 ] || [ -n "$(figure noclock kick_mv)" ]; then
  echo "FAIL noclock: exit $(cat "$run/noclock.rc"), kick_mv '$(figure noclock kick_mv)'"
  fail=1
else
  echo "ok   noclock fails with no figure"
fi

[ $fail -eq 0 ] && echo "vcmon_kick_check: PASS" || { echo "vcmon_kick_check: FAILED"; exit 1; }
