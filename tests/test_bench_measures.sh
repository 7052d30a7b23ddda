#!/usr/bin/env bash
# bench measures on known waveforms
set -uo pipefail

cases=$(cd "$(dirname "$0")/cases" && pwd)
failed=0

# figure NAME from ngspice's output in $output
figure() {
  sed -n "s/^$1 = \([-0-9.e+]*\)\$/\1/p" <<<"$output"
}

# expect NAME VALUE TOLERANCE
expect() {
  local value
  value=$(figure "$1")
  if [ -z "$value" ]; then
    echo "$case: no $1 printed"
    failed=1
  elif ! python3 -c "import sys; sys.exit(abs($value - $2) > $3)"; then
    echo "$case: $1 = $value, expected $2 +/- $3"
    failed=1
  fi
}

# run FOLDER/CASE
run() {
  case=$1
  output=$(cd "$cases/$(dirname "$case")" && ngspice -b "$(basename "$case").sp" 2>&1)
}

# check CASE NAME VALUE TOLERANCE [NAME VALUE TOLERANCE ...]
check() {
  run "$1"
  shift
  while [ "$#" -ge 3 ]; do
    expect "$1" "$2" "$3"
    shift 3
  done
}

# refuse CASE FIGURES ERROR: CASE prints no figure matching FIGURES, and a line starting with ERROR
refuse() {
  run "$1"
  if grep -Eq "^($2) = " <<<"$output"; then
    echo "$case: a figure was printed where it must not be"
    failed=1
  fi
  grep -q "^$3" <<<"$output" || { echo "$case: no error line"; failed=1; }
}

# line steps
check line/known line_up_mv 70 1 line_down_mv 50 1 \
  line_recovery_up_us 3.6 0.1 line_recovery_down_us 8.2 0.1 line_recovery_us 8.2 0.1
check line/swapped line_up_mv 30 1 line_down_mv 80 1 \
  line_recovery_up_us 6.8 0.1 line_recovery_down_us 3.3 0.1 line_recovery_us 6.8 0.1

# a run that stops early prints an error and no figure
refuse line/short 'line_[a-z_]+' 'Error: the run stopped'

# VREF lost and back
check vref_loss/known pg_vref_loss_us 0.264 0.02 vref_loss_vout_rise_mv 3 0.1 vref_return_overshoot_pct 3 0.05
check vref_loss/late pg_vref_loss_us 2.064 0.02 vref_loss_vout_rise_mv 0 0.1 vref_return_overshoot_pct 0 0.05

# a PG that never falls prints an error and no delay
refuse vref_loss/stuck 'pg_vref_loss_us' 'Error: PG never fell'

exit "$failed"
