#!/usr/bin/env bash
# Tests of scripts/datasheet_tables.py on the hand-written case in tests/cases/datasheet
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
case_dir=tests/cases/datasheet
script=scripts/datasheet_tables.py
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

# copy of the case with one line of values.csv moved ahead of the other lines of its row
moved_first() {
  local line=$1
  garbled run/spec/values.csv remove
  awk -v line="$line" -F, '
    index($0, line) == 1 { next }
    !done && $1 == substr(line, 1, index(line, ",") - 1) { print line_text; done = 1 }
    { print }
  ' line_text="$(grep -F "$line" "$case_dir/run/spec/values.csv")" "$case_dir/run/spec/values.csv" >"$scratch/case/run/spec/values.csv"
  grep -n "^${line%%,*}," "$scratch/case/run/spec/values.csv"
}

tables() {
  local command=$1 dir=${2:-$case_dir}
  python3 "$script" "$command" "$case_dir/dawn_rail.toml" "$dir/run" "$case_dir/ldo_core.toml" "$dir/core_run"
}

# the command must be refused, with nothing on stdout
refused() {
  local output status
  output=$(tables "$1" "$scratch/case" 2>"$scratch/stderr")
  status=$?
  [ "$status" -ne 0 ] || { echo "exit 0 on a bad input"; return 1; }
  [ -z "$output" ] || { echo "a table was written from a bad input"; return 1; }
}

# one row's line of the electrical table, squeezed to single spaces
row_line() {
  tables electrical "${2:-$case_dir}" 2>/dev/null | grep -E "^$1 " | tr -s ' '
}

# budget line of one term: its VOUT error
budget_error() {
  tables budget "${2:-$case_dir}" | grep -E "^$1 " | awk '{print $NF}'
}

# known tables
test_known_electrical() {
  tables electrical >"$scratch/electrical.rst" 2>"$scratch/stderr" || return 1
  diff -u "$case_dir/expected/electrical.rst" "$scratch/electrical.rst"
}

test_known_budget() {
  tables budget >"$scratch/budget.rst" || return 1
  diff -u "$case_dir/expected/budget.rst" "$scratch/budget.rst"
}

test_known_area() {
  python3 "$script" area "$case_dir/core_run" "$case_dir/spice" >"$scratch/area.rst" || return 1
  diff -u "$case_dir/expected/area.rst" "$scratch/area.rst"
}

# worst corner of a min row, a max row and a row with both, in both orders
test_worst_of_min_row() {
  [[ "$(row_line phase_margin)" == *" 65.9 deg 94.6 deg fast iload=0 E" ]] || { row_line phase_margin; return 1; }
  moved_first 'phase_margin,fast iload=0,'
  [[ "$(row_line phase_margin "$scratch/case")" == *" fast iload=0 E" ]]
}

test_worst_of_max_row() {
  [[ "$(row_line dropout)" == *" 82.4 mV 106.6 mV slow temp=85 E" ]] || { row_line dropout; return 1; }
  garbled run/spec/values.csv '/^dropout,slow temp=-40,/{h;d};/^dropout,slow temp=85,/G'
  grep -n '^dropout' "$scratch/case/run/spec/values.csv"
  [[ "$(row_line dropout "$scratch/case")" == *" slow temp=85 E" ]]
}

test_worst_of_row_with_both_limits() {
  # slow is nearer the minimum than tt, and fast nearer the maximum than slow is to the minimum
  [[ "$(row_line vout_corners)" == *" 1.76 V 1.85 V fast E" ]] || { row_line vout_corners; return 1; }
  moved_first 'vout_corners,fast,'
  [[ "$(row_line vout_corners "$scratch/case")" == *" fast E" ]]
}

test_worst_bound_of_3sigma_rows() {
  [[ "$(row_line vout_high)" == *" 1.795 V 1.8093 V fast, mean + 3 sigma of 40 samples E" ]] || return 1
  [[ "$(row_line vout_low)" == *" 1.7937 V 1.8068 V slow, mean - 3 sigma of 40 samples E" ]]
}

test_not_run_row() {
  local stderr
  stderr=$(tables electrical 2>&1 >"$scratch/electrical.rst") || return 1
  grep -qE '^model_icarus +at most 3 mV +not run +M$' "$scratch/electrical.rst" || { echo "no not run line"; return 1; }
  grep -q 'not run: model_icarus' <<<"$stderr" || { echo "not listed on stderr: $stderr"; return 1; }
}

# corner table
# one row's line of the corner table, squeezed to single spaces
corner_line() {
  tables corners "${2:-$case_dir}" 2>/dev/null | grep -E "^$1 " | tr -s ' '
}

test_known_corners() {
  tables corners >"$scratch/corners.rst" || return 1
  diff -u "$case_dir/expected/corners.rst" "$scratch/corners.rst"
}

test_corner_worst_of_min_row_in_both_orders() {
  # tt holds 69.7 deg at 0 mA and 94.6 deg at 5 mA
  [[ "$(corner_line phase_margin)" == *" 69.7 deg 74.4 deg 65.9 deg E" ]] || { corner_line phase_margin; return 1; }
  moved_first 'phase_margin,tt iload=0.005,'
  [[ "$(corner_line phase_margin "$scratch/case")" == *" 69.7 deg 74.4 deg 65.9 deg E" ]]
}

test_corner_worst_of_3sigma_max_row_in_both_orders() {
  # tt holds the bounds 1.796 and 1.808 V, and the higher one is worst against a maximum
  [[ "$(corner_line vout_high)" == *" 1.808 V 1.806 V 1.8093 V E" ]] || { corner_line vout_high; return 1; }
  garbled run/spec/values.csv '/^vout_high,"tt, 3sigma of 40 samples",1.796,/{h;d};/^vout_high,"tt, 3sigma of 40 samples",1.808,/G'
  grep -n '^vout_high,"tt' "$scratch/case/run/spec/values.csv"
  [[ "$(corner_line vout_high "$scratch/case")" == *" 1.808 V 1.806 V 1.8093 V E" ]]
}

test_corner_row_at_one_corner() {
  [[ "$(corner_line dropout)" == *" at most 300 mV - 106.6 mV - E" ]] || { corner_line dropout; return 1; }
}

test_corner_unknown_corner_is_refused() {
  garbled run/spec/values.csv 's/^phase_margin,slow iload=0,/phase_margin,typical iload=0,/'
  refused corners
}

test_corners_without_values() {
  garbled run/spec/values.csv remove
  refused corners
}

# a row that ran and gave no value, which signoff judges as an error
no_value() {
  local status=$1
  garbled run/spec/values.csv '/^phase_margin,/d'
  python3 - "$scratch/case/run/report.json" "$status" <<'PY'
import json, sys
path, status = sys.argv[1], sys.argv[2]
report = json.load(open(path))
for item in report["checks"]["spec"]["items"]:
    if item["name"] == "phase_margin":
        item["status"] = status
json.dump(report, open(path, "w"), indent=2)
PY
}

test_row_with_no_value() {
  no_value error
  [[ "$(row_line phase_margin "$scratch/case")" == "phase_margin at least 45 deg not measured E" ]] || { row_line phase_margin "$scratch/case"; return 1; }
  tables electrical "$scratch/case" 2>/dev/null | grep -q "which signoff judges as errors: phase_margin\." || { echo "no note on the row"; return 1; }
  [[ "$(corner_line phase_margin "$scratch/case")" == "phase_margin at least 45 deg not measured E" ]] || { corner_line phase_margin "$scratch/case"; return 1; }
}

test_row_missing_values_that_passed_is_refused() {
  no_value pass
  refused electrical
  refused corners
}

# budget
test_budget_sum_and_rss() {
  # terms 3.00, 1.80, 1.80, 0.50, 1.20 and 2.50 mV
  [ "$(budget_error 'linear sum')" = 10.80 ] || { echo "linear sum $(budget_error 'linear sum')"; return 1; }
  [ "$(budget_error root-sum-square)" = 4.84 ] || { echo "rss $(budget_error root-sum-square)"; return 1; }
}

test_budget_terms() {
  [ "$(budget_error offset)" = 3.00 ] || { echo "offset $(budget_error offset)"; return 1; }
  [ "$(budget_error divider)" = 1.80 ] || { echo "divider $(budget_error divider)"; return 1; }
  [ "$(budget_error temperature)" = 2.50 ] || { echo "temperature $(budget_error temperature)"; return 1; }
}

test_loop_gain_conversion() {
  # 60 dB is the lowest of six gains: 1800 mV / 1000
  [ "$(budget_error loop)" = 1.80 ] || { echo "loop gain $(budget_error loop)"; return 1; }
  # 66.0206 dB is a gain of 2000, so 0.90 mV, and the 70 dB run is then the lowest
  garbled run/spec/values.csv 's/^loop_dc_gain,slow iload=0,60,/loop_dc_gain,slow iload=0,66.0206,/'
  sed -i 's/"spec.loop_dc_gain": 60.0/"spec.loop_dc_gain": 66.0206/' "$scratch/case/run/report.json"
  [ "$(budget_error loop "$scratch/case")" = 0.90 ] || { echo "loop gain $(budget_error loop "$scratch/case")"; return 1; }
}

test_budget_without_a_term() {
  garbled run/spec/values.csv '/^line_regulation,/d'
  refused budget
}

test_budget_term_in_another_unit() {
  garbled dawn_rail.toml '/name = "divider_ratio_error"/,/about/s/unit = "%"/unit = "ppm"/'
  sed -i 's/^\(divider_ratio_error,.*\),%,/\1,ppm,/' "$scratch/case/run/spec/values.csv"
  python3 "$script" budget "$scratch/case/dawn_rail.toml" "$scratch/case/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" >/dev/null 2>&1 \
    && { echo "a budget in ppm was accepted"; return 1; }
  return 0
}

# missing inputs
test_missing_values() {
  garbled run/spec/values.csv remove
  refused electrical && refused budget
}

test_missing_core_values() {
  garbled core_run/spec/values.csv remove
  refused electrical
}

test_missing_report() {
  garbled run/report.json remove
  refused electrical
}

test_missing_area_report() {
  garbled core_run/report.json remove
  ! python3 "$script" area "$scratch/case/core_run" "$case_dir/spice"
}

test_missing_netlist_for_area() {
  garbled spice/ldo_cout.spice remove
  ! python3 "$script" area "$case_dir/core_run" "$scratch/case/spice"
}

# garbled inputs
test_values_line_short_of_a_field() {
  garbled run/spec/values.csv 's/^dropout,slow temp=85,106.6,mV,schematic$/dropout,slow temp=85,106.6,schematic/'
  refused electrical
}

test_value_not_a_number() {
  garbled run/spec/values.csv 's/^line_regulation,tt,0.3,/line_regulation,tt,0.3x,/'
  refused electrical
}

test_values_header_changed() {
  garbled run/spec/values.csv '1s/,netlist$/,source/'
  refused electrical
}

test_unknown_row_in_values() {
  garbled run/spec/values.csv '$a psrr_dc,tt,65,dB,schematic'
  refused electrical
}

test_unit_differs_from_config() {
  garbled run/spec/values.csv 's/^ground_current,tt,122,uA,/ground_current,tt,122,mA,/'
  refused electrical
}

test_row_with_bench_but_no_value() {
  garbled run/spec/values.csv '/^ground_current,/d'
  refused electrical
}

test_report_not_json() {
  garbled run/report.json 's/"figures": {/"figures": [{/'
  refused electrical
}

test_report_of_another_run() {
  garbled run/report.json 's/"name": "dawn_rail"/"name": "ldo_core"/'
  refused electrical
}

test_worst_differs_from_report() {
  garbled run/report.json 's/"spec.dropout": 106.6/"spec.dropout": 82.4/'
  refused electrical
}

test_schematic_row_on_extracted_netlist() {
  garbled run/spec/values.csv 's/^ground_current,tt,122,uA,schematic$/ground_current,tt,122,uA,layout/'
  refused electrical
}

test_extracted_row_with_core_as_schematic() {
  garbled run/report.json 's/"ldo_pass, ldo_divider, ldo_cout: simulated/"ldo_core, ldo_pass, ldo_divider and ldo_cout: simulated/'
  refused electrical
}

test_failed_output_leaves_no_file() {
  garbled run/spec/values.csv 's/^line_regulation,tt,0.3,/line_regulation,tt,,/'
  python3 "$script" electrical "$case_dir/dawn_rail.toml" "$scratch/case/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" \
    --out "$scratch/out/electrical.rst" && { echo "exit 0 on a bad input"; return 1; }
  [ ! -e "$scratch/out/electrical.rst" ] || { echo "a table was written from a bad input"; return 1; }
}

# README
test_readme_rewrite() {
  local readme=$scratch/README.md
  cp "$case_dir/README.md" "$readme"
  python3 "$script" readme "$case_dir/dawn_rail.toml" "$case_dir/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" "$readme" 2>/dev/null || return 1

  # text outside the markers, byte for byte
  cmp <(sed '/^<!-- results table start -->$/q' "$case_dir/README.md") <(sed '/^<!-- results table start -->$/q' "$readme") || return 1
  cmp <(sed -n '/^<!-- results table end -->$/,$p' "$case_dir/README.md") <(sed -n '/^<!-- results table end -->$/,$p' "$readme") || return 1

  # new table between them, the old one gone
  local block
  block=$(sed -n '/^<!-- results table start -->$/,/^<!-- results table end -->$/p' "$readme")
  grep -q '^<!-- Generated by scripts/datasheet_tables.py from ' <<<"$block" || { echo "no generated line"; return 1; }
  grep -qxF '| dropout | at most 300 mV | 82.4 mV | 106.6 mV | slow temp=85 | E |' <<<"$block" || { echo "no dropout line"; return 1; }
  ! grep -q 'Worst figure' <<<"$block" || { echo "the old table is still there"; return 1; }

  # a second run changes nothing
  cp "$readme" "$scratch/README.first"
  python3 "$script" readme "$case_dir/dawn_rail.toml" "$case_dir/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" "$readme" 2>/dev/null || return 1
  cmp "$scratch/README.first" "$readme"
}

test_readme_without_markers() {
  local readme=$scratch/README.md
  grep -v '^<!-- results table end -->$' "$case_dir/README.md" >"$readme"
  cp "$readme" "$scratch/README.before"
  python3 "$script" readme "$case_dir/dawn_rail.toml" "$case_dir/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" "$readme" \
    && { echo "exit 0 without an end marker"; return 1; }
  cmp "$scratch/README.before" "$readme"
}

test_readme_from_garbled_run() {
  local readme=$scratch/README.md
  garbled run/spec/values.csv 's/^vout_typical,tt,1.802,/vout_typical,tt,high,/'
  cp "$case_dir/README.md" "$readme"
  python3 "$script" readme "$case_dir/dawn_rail.toml" "$scratch/case/run" "$case_dir/ldo_core.toml" "$case_dir/core_run" "$readme" \
    && { echo "exit 0 on a bad input"; return 1; }
  cmp "$case_dir/README.md" "$readme"
}

# model parameter table from three corners' parameter files
model_run() {
  local corner
  for corner in tt slow fast; do
    mkdir -p "$scratch/model/spec/model/$corner"
    cp tests/cases/model/example_params.txt "$scratch/model/spec/model/$corner/params.txt"
  done
}

test_model_table() {
  model_run
  local line
  line=$(python3 "$script" model "$scratch/model" | grep -E '^gm1 ' | tr -s ' ')
  # 110 uS in the case file, at every corner
  [ "$line" = "gm1 (uS) first-stage transconductance 110 110 110" ] || { echo "gm1 line: $line"; return 1; }
  line=$(python3 "$script" model "$scratch/model" | grep -E '^cc ' | tr -s ' ')
  [ "$line" = "cc (pF) Miller capacitor Cc 7.36 7.36 7.36" ] || { echo "cc line: $line"; return 1; }
}

test_model_table_refuses_bad_files() {
  model_run
  sed -i 's/^gm1 0 0 .*/gm1 0 0 fast/' "$scratch/model/spec/model/slow/params.txt"
  if python3 "$script" model "$scratch/model" >/dev/null 2>&1; then
    echo "a garbled parameter file was read"
    return 1
  fi
  model_run
  rm "$scratch/model/spec/model/fast/params.txt"
  if python3 "$script" model "$scratch/model" >/dev/null 2>&1; then
    echo "a missing parameter file was not noticed"
    return 1
  fi
  model_run
  sed -i '/^rz 0 0 /d' "$scratch/model/spec/model/tt/params.txt"
  if python3 "$script" model "$scratch/model" >/dev/null 2>&1; then
    echo "a parameter file without rz was read"
    return 1
  fi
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
