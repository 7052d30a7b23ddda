#!/usr/bin/env bash
# Tests of the real-number model on the synthetic parameters in tests/cases/model
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/model
params=$cases/example_params.txt
sources=("$root/model/dawn_rail.sv" "$root/model/tb_dawn_rail.sv")
scratch=$(mktemp -d)
log=$(mktemp)
trap 'rm -rf "$scratch" "$log"' EXIT

need() {
  local tool
  for tool in "$@"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "prerequisite $tool not found on PATH"; return 1; }
  done
}

build_icarus() {
  need iverilog vvp || return 1
  [ -f "$scratch/icarus/tb_dawn_rail.vvp" ] && return 0
  mkdir -p "$scratch/icarus"
  iverilog -g2012 -o "$scratch/icarus/tb_dawn_rail.vvp" "${sources[@]}"
}

build_verilator() {
  need verilator || return 1
  [ -x "$scratch/verilator/Vtb_dawn_rail" ] && return 0
  verilator --binary --timing -j 2 --top-module tb_dawn_rail -Mdir "$scratch/verilator" "${sources[@]}" \
    >"$scratch/verilator.log" 2>&1 || { tail -20 "$scratch/verilator.log"; return 1; }
}

# run_icarus PARAMS STIMULUS CSV [PLUSARG...], stdout kept in CSV.log
run_icarus() {
  local parameters=$1 stimulus=$2 csv=$3
  shift 3
  vvp -n "$scratch/icarus/tb_dawn_rail.vvp" "+params=$parameters" "+stimulus=$stimulus" "+out=$csv" "$@" \
    >"$csv.log" 2>&1
  local status=$?
  [ "$status" -eq 0 ] || { cat "$csv.log"; echo "vvp exited $status"; return 1; }
  grep -q '^model done steps=' "$csv.log" || { cat "$csv.log"; echo "no 'model done' line"; return 1; }
}

# Checks read the parameter file and interpolate on their own, without the model's code.
cat >"$scratch/modelcheck.py" <<'EOF'
import csv
import math


def load_params(path):
    scalars, tables = {}, {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            name, i, j, value = line.split()
            if name in ("vos", "vg_floor", "vg_ceiling", "pass_id"):
                tables.setdefault(name, {})[(int(i), int(j))] = float(value)
            else:
                scalars[name] = float(value)
    return scalars, tables


def axis(x, first, step, count):
    u = min(max((x - first) / step, 0.0), count - 1)
    lower = min(int(math.floor(u)), int(count) - 2)
    return lower, u - lower


def bilinear(table, x, y, x_grid, y_grid):
    i, fx = axis(x, *x_grid)
    j, fy = axis(y, *y_grid)
    return ((1 - fx) * (1 - fy) * table[(i, j)] + fx * (1 - fy) * table[(i + 1, j)]
            + (1 - fx) * fy * table[(i, j + 1)] + fx * fy * table[(i + 1, j + 1)])


class Model:
    def __init__(self, path):
        self.p, self.t = load_params(path)
        p = self.p
        self.vos_vsg = (p["vos_vsg0"], p["vos_dvsg"], p["vos_nvsg"])
        self.vos_vin = (p["vos_vin0"], p["vos_dvin"], p["vos_nvin"])
        self.pass_vsg = (p["pass_vsg0"], p["pass_dvsg"], p["pass_nvsg"])
        self.pass_vsd = (p["pass_vsd0"], p["pass_dvsd"], p["pass_nvsd"])

    def vos(self, vsg, vin):
        return bilinear(self.t["vos"], vsg, vin, self.vos_vsg, self.vos_vin)

    def pass_id(self, vsg, vsd):
        return bilinear(self.t["pass_id"], vsg, vsd, self.pass_vsg, self.pass_vsd)

    def limit(self, name, vin):
        i, f = axis(vin, *self.vos_vin)
        table = self.t[name]
        return (1 - f) * table[(i, 0)] + f * table[(i + 1, 0)]


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["time", "vin", "vref", "iload", "vout", "gate", "vref_filt"], rows[0]
    return [dict(zip(rows[0], map(float, row))) for row in rows[1:]]


def row_at(rows, time):
    found = [row for row in rows if abs(row["time"] - time) < 1e-12]
    assert len(found) == 1, f"{len(found)} lines at {time}"
    return found[0]


def crossing(rows, column, level, after=0.0):
    for before, row in zip(rows, rows[1:]):
        if row["time"] > after and (before[column] - level) * (row[column] - level) <= 0 \
                and before[column] != row[column]:
            share = (level - before[column]) / (row[column] - before[column])
            return before["time"] + share * (row["time"] - before["time"])
    raise AssertionError(f"{column} never crosses {level} after {after}")
EOF

check() {
  PYTHONPATH=$scratch python3 - "$@"
}

# settled VOUT against the offset table, and the pass device against its table
test_settled_vout() {
  build_icarus && need python3 || return 1
  run_icarus "$params" "$cases/settle.txt" "$scratch/settle.csv" +precharge=1 || return 1
  check "$params" "$scratch/settle.csv" <<'EOF' || return 1
import sys
from modelcheck import Model, read_csv, row_at

model = Model(sys.argv[1])
rows = read_csv(sys.argv[2])
p = model.p

for time in (80e-6, 120e-6, 160e-6, 200e-6):
    row = row_at(rows, time)
    vin, gate, vout = row["vin"], row["gate"], row["vout"]
    expected = (row["vref"] + model.vos(vin - gate, vin)) / p["div_ratio"]
    print(f"{time * 1e6:.0f} us: vout {vout:.6f} V, expected {expected:.6f} V")
    assert abs(vout - expected) < 0.1e-3, "settled vout off the offset table"
    assert abs(row["vref_filt"] - row["vref"]) < 1e-6, "reference filter not settled"
    assert model.limit("vg_floor", vin) + 0.01 < gate < vin - model.limit("vg_ceiling", vin) - 0.01, \
        "gate on a limit while regulating"
    drawn = vout / p["r_div"] + row["iload"]
    supplied = model.pass_id(vin - gate, vin - vout)
    assert abs(supplied - drawn) < 1e-3 * drawn, f"pass current {supplied} against {drawn}"

# dropout: gate on its floor, VOUT where the pass device carries the load and the bleed
row = row_at(rows, 240e-6)
vin, gate, vout = row["vin"], row["gate"], row["vout"]
print(f"dropout: vout {vout:.6f} V, gate {gate:.6f} V")
assert abs(gate - model.limit("vg_floor", vin)) < 1e-9, "gate not on its floor in dropout"
target = (row["vref"] + model.vos(vin - gate, vin)) / p["div_ratio"]
assert vout < target, "first stage not pulling the gate down"
assert vout < row_at(rows, 120e-6)["vout"] - 0.01, "not in dropout"
drawn = vout / p["r_div"] + row["iload"]
assert abs(model.pass_id(vin - gate, vin - vout) - drawn) < 1e-3 * drawn, "pass current in dropout"
EOF
}

# bad inputs: each must stop the run with a non-zero exit and its own message
refused() {
  local parameters=$1 stimulus=$2 message=$3
  if run_icarus "$parameters" "$stimulus" "$scratch/refused.csv" >/dev/null; then
    echo "accepted, expected: $message"
    return 1
  fi
  grep -q '^model done' "$scratch/refused.csv.log" && { echo "ran to the end: $message"; return 1; }
  grep -qF "$message" "$scratch/refused.csv.log" && return 0
  cat "$scratch/refused.csv.log"
  echo "expected: $message"
  return 1
}

test_bad_inputs() {
  build_icarus || return 1
  local short=$cases/lines.txt bad=$scratch/bad.txt
  run_icarus "$params" "$short" "$scratch/good.csv" || { echo "good parameter file refused"; return 1; }

  grep -v '^gm1 ' "$params" >"$bad"
  refused "$bad" "$short" "parameter gm1 missing" || return 1
  grep -v '^pass_id 10 10 ' "$params" >"$bad"
  refused "$bad" "$short" "table entries missing" || return 1
  { cat "$params"; grep '^cc ' "$params"; } >"$bad"
  refused "$bad" "$short" "cc given twice" || return 1
  { cat "$params"; grep '^vos 3 4 ' "$params"; } >"$bad"
  refused "$bad" "$short" "table entry given twice" || return 1
  sed 's/^\(cc 0 0 .*\)$/\1x/' "$params" >"$bad"
  refused "$bad" "$short" "expected 'name i j value', got 'cc 0 0" || return 1
  sed 's/^rz 0 0 /rz 0 /' "$params" >"$bad"
  refused "$bad" "$short" "expected 'name i j value', got 'rz 0 " || return 1
  sed 's/^rz 0 0 /rz  0 0 /' "$params" >"$bad"
  refused "$bad" "$short" "expected 'name i j value', got 'rz  0 0" || return 1
  { cat "$params"; echo "gm2 0 0 1.0e-3"; } >"$bad"
  refused "$bad" "$short" "unknown parameter gm2" || return 1
  { cat "$params"; echo "vos 99 0 0.0"; } >"$bad"
  refused "$bad" "$short" "index 99 0 outside the table's grid" || return 1
  sed 's/^vos_nvsg 0 0 .*/vos_nvsg 0 0 3.65e+01/' "$params" >"$bad"
  refused "$bad" "$short" "vos_nvsg is 36.5, not a whole count" || return 1
  refused "$scratch/absent.txt" "$short" "cannot open parameter file" || return 1

  printf '0 3.3 1.2 0\n2e-6 3.3 1.2 0\n1e-6 3.3 1.2 0\n' >"$bad"
  refused "$params" "$bad" "line 3: time does not increase" || return 1
  printf '1e-6 3.3 1.2 0\n2e-6 3.3 1.2 0\n' >"$bad"
  refused "$params" "$bad" "the first breakpoint must be at time 0" || return 1
  printf '0 3.3 1.2\n1e-6 3.3 1.2 0\n' >"$bad"
  refused "$params" "$bad" "expected 'time vin vref iload'" || return 1
}

# bias off: C_f held at zero, gate at its ceiling, VOUT near ground
test_bias_off() {
  build_icarus && need python3 || return 1
  run_icarus "$params" "$cases/bias_off.txt" "$scratch/bias_off.csv" +precharge=1 || return 1
  check "$params" "$scratch/bias_off.csv" <<'EOF'
import sys
from modelcheck import Model, read_csv

model = Model(sys.argv[1])
rows = read_csv(sys.argv[2])
assert max(row["vin"] for row in rows) < model.p["vin_on"], "stimulus reaches the turn-on"
assert rows[0]["vref_filt"] == rows[0]["vref"], "precharge not applied"
assert all(row["vref_filt"] == 0.0 for row in rows[1:]), "C_f not held at zero"
peak = max(row["vout"] for row in rows)
last = rows[-1]
print(f"peak vout {peak * 1e3:.3f} mV, final {last['vout'] * 1e3:.4f} mV")
assert peak < 20e-3, "VOUT rises with the bias off"
assert last["vout"] < 1e-3, "VOUT not back near ground"
ceiling = last["vin"] - model.limit("vg_ceiling", last["vin"])
assert abs(last["gate"] - ceiling) < 1e-9, f"gate {last['gate']} not at its ceiling {ceiling}"
EOF
}

# VOUT decays through the divider once the bias is off, the gate on its ceiling
test_output_decay() {
  build_icarus && need python3 || return 1
  run_icarus "$params" "$cases/decay.txt" "$scratch/decay.csv" +precharge=1 || return 1
  check "$params" "$scratch/decay.csv" <<'EOF'
import math
import sys
from modelcheck import Model, read_csv, row_at

p = Model(sys.argv[1]).p
rows = read_csv(sys.argv[2])
first, second = row_at(rows, 31e-6), row_at(rows, 35e-6)
measured = (second["time"] - first["time"]) / math.log(first["vout"] / second["vout"])
expected = p["r_div"] * (p["c2"] + p["c_out"] + p["c_gd"] + p["cc"])
print(f"tau {measured * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
assert abs(measured / expected - 1) < 0.02
EOF
}

# the same CSV from both simulators
test_simulators_agree() {
  build_icarus && build_verilator && need python3 || return 1
  run_icarus "$params" "$cases/settle.txt" "$scratch/agree_icarus.csv" +precharge=1 || return 1
  "$scratch/verilator/Vtb_dawn_rail" "+params=$params" "+stimulus=$cases/settle.txt" \
    "+out=$scratch/agree_verilator.csv" +precharge=1 >"$scratch/agree_verilator.log" 2>&1 \
    || { cat "$scratch/agree_verilator.log"; return 1; }
  grep -q '^model done steps=' "$scratch/agree_verilator.log" || { echo "no 'model done' line"; return 1; }
  check "$scratch/agree_icarus.csv" "$scratch/agree_verilator.csv" <<'EOF'
import sys
from modelcheck import read_csv

icarus, verilator = read_csv(sys.argv[1]), read_csv(sys.argv[2])
assert len(icarus) == len(verilator), f"{len(icarus)} lines against {len(verilator)}"
worst = max(abs(a[key] - b[key]) for a, b in zip(icarus, verilator) for key in a)
print(f"{len(icarus)} lines, largest difference {worst:.3g}")
assert worst <= 1e-6
EOF
}

# Parameters with the pass device off and a 1 uF C2, so that VOUT stays near ground and the
# first stage's current goes into c_core_gate + c_gs + c_gd + cc once Rz's few ns are over.
# C_f is made tiny so that vref_filt follows vref.
held_output_params() {
  awk '$1 == "pass_id" { $4 = "0.000000000e+00" }
       $1 == "c2" { $4 = "1.000000000e-06" }
       $1 == "cf" { $4 = "1.000000000e-15" }
       { print }' "$params" >"$scratch/held_params.txt"
}

# gate slew at plus and minus itail
test_gate_slew() {
  build_icarus && need python3 || return 1
  held_output_params
  run_icarus "$scratch/held_params.txt" "$cases/slew.txt" "$scratch/slew.csv" || return 1
  check "$scratch/held_params.txt" "$scratch/slew.csv" <<'EOF'
import sys
from modelcheck import Model, crossing, read_csv

p = Model(sys.argv[1]).p
rows = read_csv(sys.argv[2])
expected = p["itail"] / (p["c_core_gate"] + p["c_gs"] + p["c_gd"] + p["cc"])
high, low = 2.4, 1.0
falling = (high - low) / (crossing(rows, "gate", low, 3.0e-6) - crossing(rows, "gate", high, 3.0e-6))
rising = (high - low) / (crossing(rows, "gate", high, 6.0e-6) - crossing(rows, "gate", low, 6.0e-6))
print(f"expected {expected / 1e6:.4f} V/us, falling {falling / 1e6:.4f}, rising {rising / 1e6:.4f}")
assert abs(falling / expected - 1) < 0.02, "falling slew"
assert abs(rising / expected - 1) < 0.02, "rising slew"
assert max(abs(row["vout"]) for row in rows) < 1e-3, "VOUT not held"
EOF
}

# Rz's step: a ramp that starts from a quiet gate runs itail*rz*(cc/Ctot)^2 ahead of the line
# from the start point, Ctot being the whole gate capacitance. The start is where the input
# (-vref - vos) changes sign on the 10 ns vref edge.
test_rz_step() {
  build_icarus && need python3 || return 1
  held_output_params
  run_icarus "$scratch/held_params.txt" "$cases/slew.txt" "$scratch/rz.csv" || return 1
  check "$scratch/held_params.txt" "$scratch/rz.csv" <<'EOF'
import sys
from modelcheck import Model, crossing, read_csv

model = Model(sys.argv[1])
p = model.p
rows = read_csv(sys.argv[2])
total = p["c_core_gate"] + p["c_gs"] + p["c_gd"] + p["cc"]
expected = p["itail"] * p["rz"] * (p["cc"] / total) ** 2
high, low = 2.4, 1.0

# falling from the ceiling, vref from -1.0 to 1.2 V at 3 us
ceiling = 3.3 - model.limit("vg_ceiling", 3.3)
start = 3e-6 + 10e-9 * (1.0 - model.vos(3.3 - ceiling, 3.3)) / 2.2
t_high, t_low = crossing(rows, "gate", high, 3e-6), crossing(rows, "gate", low, 3e-6)
falling = ceiling - (high + (high - low) / (t_low - t_high) * (t_high - start))

# rising from the floor, vref from 1.2 to -1.0 V at 6 us
floor = model.limit("vg_floor", 3.3)
start = 6e-6 + 10e-9 * (1.2 + model.vos(3.3 - floor, 3.3)) / 2.2
t_low, t_high = crossing(rows, "gate", low, 6e-6), crossing(rows, "gate", high, 6e-6)
rising = low - (high - low) / (t_high - t_low) * (t_low - start) - floor

print(f"expected {expected * 1e3:.2f} mV, falling {falling * 1e3:.2f} mV, rising {rising * 1e3:.2f} mV")
assert abs(falling - expected) < 3e-3, "falling step"
assert abs(rising - expected) < 3e-3, "rising step"
EOF
}

# gate slope in the first stage's linear range, gm1 times the input left after the offset
test_first_stage_gain() {
  build_icarus && need python3 || return 1
  held_output_params
  run_icarus "$scratch/held_params.txt" "$cases/gain.txt" "$scratch/gain.csv" || return 1
  check "$scratch/held_params.txt" "$scratch/gain.csv" <<'EOF'
import sys
from modelcheck import Model, crossing, read_csv

model = Model(sys.argv[1])
p = model.p
rows = read_csv(sys.argv[2])
level = 1.5
time = crossing(rows, "gate", level, 3.1e-6)
before = min(rows, key=lambda row: abs(row["time"] - time + 0.5e-6))
after = min(rows, key=lambda row: abs(row["time"] - time - 0.5e-6))
slope = (after["gate"] - before["gate"]) / (after["time"] - before["time"])
row = min(rows, key=lambda row: abs(row["time"] - time))
vin = row["vin"]
error = p["div_ratio"] * row["vout"] - row["vref"] - model.vos(vin - level, vin)
assert p["gm1"] * abs(error) < 0.1 * p["itail"], "not in the linear range"
expected = p["gm1"] * error / (p["c_core_gate"] + p["c_gs"] + p["c_gd"] + p["cc"])
print(f"input {error * 1e3:.4f} mV, slope {slope / 1e3:.3f} V/ms, expected {expected / 1e3:.3f} V/ms")
assert abs(slope / expected - 1) < 0.01
EOF
}

# C_f charges through rsource + rf once the bias turns on
test_reference_filter() {
  build_icarus && need python3 || return 1
  local rsource
  for rsource in 10e3 0; do
    run_icarus "$params" "$cases/reference.txt" "$scratch/reference_$rsource.csv" \
      "+rsource=$rsource" +sample=2e-9 || return 1
    check "$params" "$scratch/reference_$rsource.csv" "$rsource" <<'EOF' || return 1
import math
import sys
from modelcheck import Model, crossing, read_csv

p = Model(sys.argv[1]).p
rows = read_csv(sys.argv[2])
tau = (float(sys.argv[3]) + p["rf"]) * p["cf"]
turn_on = 1e-6 + 10e-9 * p["vin_on"] / 3.3
measured = crossing(rows, "vref_filt", 1.2 * (1 - math.exp(-1)), turn_on) - turn_on
print(f"rsource {sys.argv[3]}: tau {measured * 1e6:.4f} us, expected {tau * 1e6:.4f} us")
assert abs(measured / tau - 1) < 0.01
EOF
  done
}

# CSV lines at every sample time and breakpoint, inputs interpolated, step count
test_csv_lines() {
  build_icarus && need python3 || return 1
  run_icarus "$params" "$cases/lines.txt" "$scratch/lines.csv" || return 1
  grep -qx 'model done steps=1250' "$scratch/lines.csv.log" || { cat "$scratch/lines.csv.log"; return 1; }
  check "$scratch/lines.csv" <<'EOF'
import sys
from modelcheck import read_csv, row_at

rows = read_csv(sys.argv[1])
times = [row["time"] for row in rows]
expected = sorted({round(k * 10e-9, 15) for k in range(251)} | {1.004e-6})
assert len(times) == len(expected), f"{len(times)} lines, expected {len(expected)}"
assert all(abs(a - b) < 1e-15 for a, b in zip(times, expected)), "line times"
assert abs(row_at(rows, 0.5e-6)["iload"] - 1e-3 * 0.5 / 1.004) < 1e-12, "iload ramp"
assert row_at(rows, 1.004e-6)["iload"] == 1e-3 and rows[-1]["iload"] == 1e-3, "iload hold"
EOF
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
