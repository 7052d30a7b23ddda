#!/usr/bin/env bash
# Project tests: every function named test_* is one test
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# A make that runs this script passes its jobserver and flags on, and the makes below must not see them.
unset MAKEFLAGS MFLAGS MAKELEVEL

need() {
  local tool
  for tool in "$@"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "prerequisite $tool not found on PATH"; return 1; }
  done
}

# unknown kit
test_unknown_kit() {
  need make || return 1
  [ -n "${PDK_ROOT:-}" ] || { echo "prerequisite PDK_ROOT is not set"; return 1; }

  local output status
  output=$(make -C "$root" --no-print-directory netlist KIT=nokit 2>&1)
  status=$?
  echo "$output"

  [ "$status" -ne 0 ] || { echo "make netlist KIT=nokit exited 0"; return 1; }
  grep -qxF "error: kit nokit not found under $PDK_ROOT (set PDK_ROOT, or KIT=ihp-sg13g2)" <<<"$output" \
    || { echo "no kit message"; return 1; }
  if grep -q 'xschem -n' <<<"$output"; then
    echo "xschem ran before the kit check stopped make"
    return 1
  fi
}

# rule script on small layouts written at run time
test_layout_rules() {
  need magic || return 1
  "${PYTHON_EXE:-python3}" "$root/tests/test_layout_rules.py"
}

# crossings table writer
test_crossings_table() {
  need python3 || return 1
  bash "$root/tests/test_crossings_table.sh"
}

# model bench and record measures
test_model_bench() {
  need python3 || return 1
  python3 "$root/tests/test_model_bench.py"
}

test_model_records() {
  need python3 || return 1
  python3 "$root/tests/test_model_records.py"
}

# model parameter derivation
test_model_params() {
  need python3 || return 1
  python3 "$root/tests/test_model_params.py"
}

# real-number model in Icarus and Verilator
test_model() {
  need iverilog vvp verilator python3 || return 1
  bash "$root/tests/test_model.sh"
}

# bench measures of the line steps and of a lost VREF
test_bench_measures() {
  need ngspice python3 || return 1
  bash "$root/tests/test_bench_measures.sh"
}

# datasheet tables
test_datasheet_tables() {
  need python3 || return 1
  bash "$root/tests/test_datasheet_tables.sh"
}

# run all, side by side, each into a log of its own, reported in order
passed=0
failed=0
tests=$(compgen -A function test_)
if [ -z "$tests" ]; then
  echo "FAIL no tests found"
  failed=1
fi

logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT
for name in $tests; do
  ( "$name" >"$logs/$name.log" 2>&1; echo $? >"$logs/$name.status" ) &
done
wait

for name in $tests; do
  if [ "$(cat "$logs/$name.status" 2>/dev/null)" = 0 ]; then
    echo "ok   ${name#test_}"
    passed=$((passed + 1))
  else
    echo "FAIL ${name#test_}"
    sed 's/^/    /' "$logs/$name.log"
    failed=$((failed + 1))
  fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
