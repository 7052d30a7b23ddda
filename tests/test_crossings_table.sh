#!/usr/bin/env bash
# Tests of scripts/crossings_table.py on the hand-written case in tests/cases/crossings
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
case_dir=tests/cases/crossings
config=$case_dir/crossings.toml
script=scripts/crossings_table.py
scratch=$(mktemp -d)
log=$(mktemp)
trap 'rm -rf "$scratch" "$log"' EXIT
cd "$root" || exit 1

# copy of the case with one file changed by a sed script, or removed
garbled() {
  local file=$1 edit=$2
  rm -rf "$scratch/case"
  cp -r "$case_dir" "$scratch/case"
  if [ "$edit" = remove ]; then
    rm "$scratch/case/$file"
  else
    sed -i "$edit" "$scratch/case/$file"
  fi
}

# the table must be refused, with nothing on stdout
refused() {
  local output status
  output=$(python3 "$script" table "$config" "$scratch/case/run" "$scratch/case/sim")
  status=$?
  [ "$status" -ne 0 ] || { echo "exit 0 on a bad input"; return 1; }
  [ -z "$output" ] || { echo "a table was written from a bad input"; return 1; }
}

# known table
test_known_table() {
  python3 "$script" table "$config" "$case_dir/run" "$case_dir/sim" >"$scratch/table.rst" || return 1
  diff -u "$case_dir/expected.rst" "$scratch/table.rst"
}

# crossings and their benches
test_corners_and_benches() {
  [ "$(python3 "$script" corners "$config")" = "ss_bcs ff_wcs" ] || { echo "wrong corners"; return 1; }
  [ "$(python3 "$script" benches "$config")" = "dc loop load_step" ] || { echo "wrong benches"; return 1; }
}

test_config_without_crossings() {
  ! python3 "$script" corners "$case_dir/project.toml"
}

# missing inputs
test_missing_sim_table() {
  garbled sim/ff_wcs/spec/table.md remove
  refused
}

test_missing_sim_log() {
  garbled sim/ss_bcs.log remove
  refused
}

test_missing_report() {
  garbled run/report.json remove
  refused
}

# garbled inputs
test_table_line_short_of_a_cell() {
  garbled sim/ss_bcs/spec/table.md 's/| 94.1 | met/| met/'
  refused
}

test_table_header_changed() {
  garbled sim/ff_wcs/spec/table.md 's/| Worst |/| Best |/'
  refused
}

test_unknown_status() {
  garbled sim/ss_bcs/spec/table.md '/^| Gm1/s/| met on the schematic |$/| maybe |/'
  sed -i 's/^row gm_ratio, met on the schematic:/row gm_ratio, maybe:/' "$scratch/case/sim/ss_bcs.log"
  refused
}

test_row_missing_from_log() {
  garbled sim/ff_wcs.log '/^row load_undershoot/d'
  refused
}

test_rows_swapped_in_log() {
  garbled sim/ss_bcs.log '/^row vout_corners/{h;d};/^row phase_margin/G'
  refused
}

test_status_differs_from_log() {
  garbled sim/ff_wcs.log 's/^row vout_corners, met/row vout_corners, missed/'
  refused
}

test_worst_at_another_corner() {
  garbled sim/ss_bcs/spec/table.md 's/| ss_bcs iload=0 | 71.95/| ff_wcs iload=0 | 71.95/'
  refused
}

test_report_not_json() {
  garbled run/report.json 's/"notes": \[/"notes": [[/'
  refused
}

test_report_without_netlist_note() {
  garbled run/report.json '/simulated from the SPICE netlist/d'
  refused
}

# run all
passed=0
failed=0
for name in $(compgen -A function test_); do
  if "$name" >"$log" 2>&1; then
    echo "ok   ${name#test_}"
    passed=$((passed + 1))
  else
    echo "FAIL ${name#test_}"
    sed 's/^/    /' "$log"
    failed=$((failed + 1))
  fi
done

echo "$passed passed, $failed failed"
[ "$passed" -gt 0 ] && [ "$failed" -eq 0 ]
