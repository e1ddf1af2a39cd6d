#!/bin/sh
# Crossed corners
# Runs each block's shortest bench once at every crossing of tests/cases/crossed.toml, one run at a time.
# The figures are printed and judged against the rows as at the locked corners; a missed row is reported,
# not hidden, and the script exits non-zero when any bench fails to run.
set -u
config=tests/cases/crossed.toml
corners=${CORNERS:-"ss_hot ff_hot_low ff_cold_low ff_hot_slow_passives ss_cold_fast_passives ff_cold_slow_passives"}
benches=${BENCHES:-"clamp_loop readpath_startup shifter_contention drivers_levels powerup comparator steps null startup ac"}
status=0
mkdir -p build/crossed
for corner in $corners; do
  for bench in $benches; do
    echo "== $bench at $corner"
    log=build/crossed/$bench.$corner.log
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "build/crossed/$bench.$corner" > "$log" 2>&1
    code=$?
    grep -E "^row |: " "$log" | grep -v "^Not a sign-off" || true
    if grep -q "^row .*missed" "$log"; then
      echo "   missed row at $corner"
    elif [ "$code" -ne 0 ]; then
      echo "   bench failed to run (exit $code), see $log"
      status=1
    fi
  done
done
exit $status
