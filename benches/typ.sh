#!/bin/sh
# one testbench at tt, given as CONFIG:BENCH; its figures are printed as soon as it ends
config=${1%%:*}
bench=${1#*:}
log=build/signoff/typ/$bench.log

signoff sim "signoff/$config.toml" "$bench" --corner tt --out "build/signoff/typ/$bench" >"$log" 2>&1
status=$?
lines=$(grep -E "^$bench tt( [^:]*)?:|^row " "$log")
if [ "$status" -ne 0 ] || ! grep -qE "^$bench tt( [^:]*)?:" "$log"; then
  echo "$bench: FAILED (exit $status), see $log"
  tail -n 5 "$log" | sed 's/^/  /'
  exit 1
fi
echo "$lines"
