#!/usr/bin/env bash
# kt_ctrl bench, then conversions on the core model at each corner
#
# bash rtl/rtl_test.sh BUILD CORNER...
set -uo pipefail
build=$1
shift
total=0

# Run one bench and add its failures, or stop with no total
run() {
  local name=$1
  shift
  local out
  if ! out=$(vvp -n "$@" 2>&1); then
    printf '%s\n' "$out" | tail -20
    echo "rtl-test: $name did not finish" >&2
    exit 1
  fi
  local count
  count=$(printf '%s\n' "$out" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
  if [[ $(printf '%s\n' "$count" | grep -c .) -ne 1 ]]; then
    printf '%s\n' "$out" | tail -20
    echo "rtl-test: $name printed no single failure count" >&2
    exit 1
  fi
  printf '%s\n' "$out" | grep -v '^failures = \|^conversions = ' | sed "s/^/$name: /"
  echo "$name: $count failed"
  total=$((total + count))
}

run kt_ctrl_tb "$build/kt_ctrl_tb.vvp"
for corner in "$@"; do
  run "model $corner" "$build/kt_model_tb_$corner.vvp" +points=tests/cases/model_rtl_points.txt
done
echo "failures = $total"
