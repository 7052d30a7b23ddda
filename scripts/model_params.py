#!/usr/bin/env python3
"""Parameters of the dawn-rail real-number model, from block runs at one corner"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

VREF = 1.2
RSOURCE = 10e3
VOUT = 1.8

# Grids as (first, step, count)
VOS_VSG = (0.3, 0.05, 35)
VOS_VIN = (1.8, 0.1, 19)
PASS_VSG = (0.0, 0.02, 181)
PASS_VSD = (0.0, 0.02, 181)

# fb offsets from VREF: the gate swing and the tail current are read at SWING, and the offset table
# spans WINDOW, so a null beyond it is recorded at its edge.
SWING = 0.3
WINDOW = 0.4

# The core's PG comparator reads pg_tap at its share of VOUT = 1.8 V, so PG is good in every block run.
PG_TAP = VOUT * 11 / 15

# fb well below VREF trips the reference filter's tracking, which pulls C_f down towards fb, so the
# first stage is read with its filtered reference held at VREF.
HELD_REFERENCE = f"vfilt xcore.vref 0 {VREF:g}"

# the core as every block run holds it, PG's tap and pin on sources
CORE = f"""vtap pg_tap 0 {PG_TAP:g}
vpg pg 0 0
xcore vin 0 vref_in fb pg_tap gate vout pg ldo_core"""

# The transfer sweep steps fb as SINH_SCALE*sinh(x), so that its steps are about 12 uV near balance,
# where the gain is highest, and a few mV out at the edges of the window.
SINH_SCALE = 0.5e-3
SINH_STEP = 0.025

STAGE_STEP = 0.5e-3
SLOPE_HALF_WIDTH = 1e-3
NULL_AGREEMENT = 5e-6
CHECK_CURRENTS = [0.1e-3, 1e-3, 5e-3]
PASS_ERROR_LIMIT = 0.1e-3
RAMP_TIME = 1e-3
RAMP_TOP = 3.3
RAMP_STEP = 0.5e-6
BIAS_CURRENT = 1e-3

SCALARS = ["gm1", "itail", "c_core_gate", "cc", "rz", "c_gs", "c_gd", "c_out", "c2", "div_ratio", "r_div",
           "vin_on", "rf", "cf",
           "vos_vsg0", "vos_dvsg", "vos_nvsg", "vos_vin0", "vos_dvin", "vos_nvin",
           "pass_vsg0", "pass_dvsg", "pass_nvsg", "pass_vsd0", "pass_dvsd", "pass_nvsd"]
TABLES = ["vos", "vg_floor", "vg_ceiling", "pass_id"]

# Sanity ranges (SI units)
RANGES = {
    "gm1": (40e-6, 300e-6),
    "itail": (3e-6, 30e-6),
    "c_core_gate": (5e-15, 2e-12),
    "cc": (3e-12, 15e-12),
    "rz": (1e3, 10e3),
    "c_gs": (10e-15, 10e-12),
    "c_gd": (1e-15, 3e-12),
    "c_out": (1e-15, 5e-12),
    "c2": (50e-12, 200e-12),
    "div_ratio": (0.6, 0.72),
    "r_div": (8e3, 40e3),
    "vin_on": (0.5, 2.0),
    "rf": (50e3, 1e6),
    "cf": (5e-12, 50e-12),
}

SUMMARY = [("gm1_us", "gm1", 1e6), ("itail_ua", "itail", 1e6), ("cc_pf", "cc", 1e12),
           ("rz_kohm", "rz", 1e-3), ("c2_pf", "c2", 1e12), ("vin_on_v", "vin_on", 1),
           ("div_ratio", "div_ratio", 1)]

ERROR_PATTERN = re.compile(r"error|fatal|abort|no simulations run|timestep too small", re.IGNORECASE)


class ParameterError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def grid(spec):
    first, step, count = spec
    return [first + step * k for k in range(count)]


# ngspice

def write_spiceinit(folder):
    """The .spiceinit of every block run: one thread, the kit's OSDI models and the transient fallback."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ParameterError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
        path = osdi / f"{name}.osdi"
        if not path.exists():
            raise ParameterError(f"{path} not found")
        lines.append(f"osdi '{path}'")
    lines.append("optran 1 1 1 1u 100u 0")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_output(text, name):
    """Raise on the first line of ngspice output that reports an error."""
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise ParameterError(f"{name}: ngspice reported: {line.strip()}")


def run_deck(folder, name, text):
    """Write folder/name.sp, run it in batch mode there and return its output."""
    folder = Path(folder)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited {result.returncode}, see {folder / name}.log")
    check_output(result.stdout, name)
    return result.stdout


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ParameterError(f"{path}: no data rows")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ParameterError(f"{path}: repeated column in {names}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ParameterError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}:{number}: not finite: {line.strip()}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def deck_text(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""* dawn-rail model bench: {title}
.include {header}
.include {netlist}

{body}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def core_sources(vin):
    return f"""vin vin 0 {vin:g}
vref vref_src 0 dc {VREF:g} ac 0
rref vref_src vref_in {RSOURCE:g}"""


# measures

def interpolate(xs, ys, x):
    """Linear interpolation in samples sorted by x; x must lie inside them."""
    if not xs or x < xs[0] - 1e-12 or x > xs[-1] + 1e-12:
        raise ParameterError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}" if xs else "no samples")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            if xs[k] == xs[k - 1]:
                return ys[k]
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def sort_by_first(xs, ys):
    pairs = sorted(zip(xs, ys))
    return [p[0] for p in pairs], [p[1] for p in pairs]


def crossing(xs, ys, level=0.0):
    """x at which ys crosses level, by linear interpolation; exactly one crossing is allowed."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ParameterError("a crossing needs two equal sample lists of two points or more")
    found = []
    for k in range(len(xs) - 1):
        a, b = ys[k] - level, ys[k + 1] - level
        if a == 0:
            found.append(xs[k])
        elif a * b < 0:
            found.append(xs[k] + (xs[k + 1] - xs[k]) * a / (a - b))
    if ys[-1] == level:
        found.append(xs[-1])
    if len(found) != 1:
        raise ParameterError(f"{len(found)} crossings of {level:g}, not one")
    return found[0]


def slope(xs, ys, center, half_width):
    """Least-squares slope of the samples within half_width of center."""
    points = [(x, y) for x, y in zip(xs, ys) if abs(x - center) <= half_width]
    if len(points) < 3:
        raise ParameterError(f"{len(points)} samples within {half_width:g} of {center:g}, fewer than 3")
    mean_x = sum(p[0] for p in points) / len(points)
    mean_y = sum(p[1] for p in points) / len(points)
    sxx = sum((p[0] - mean_x) ** 2 for p in points)
    sxy = sum((p[0] - mean_x) * (p[1] - mean_y) for p in points)
    return sxy / sxx


def first_stage(fb, current, vref=VREF, swing=SWING):
    """Null, Gm1 and tail current from a held-gate sweep of fb.

    current is what the core sources into its gate: it must rise with fb, from the tail current
    sunk at vref - swing to the mirrored tail current sourced at vref + swing.
    """
    fb, current = sort_by_first(fb, current)
    sink = interpolate(fb, current, vref - swing)
    source = interpolate(fb, current, vref + swing)
    if not source > 0 > sink:
        raise ParameterError(f"gate current {sink:.3e} A at fb low and {source:.3e} A at fb high: "
                             "it must rise from sinking to sourcing")
    null = crossing(fb, current)
    gm = slope(fb, current, null, SLOPE_HALF_WIDTH)
    if gm <= 0:
        raise ParameterError(f"Gm1 {gm:.3e} S at the null is not positive")
    return {"null": null, "gm": gm, "itail": (source - sink) / 2, "source": source, "sink": sink}


def invert_transfer(fb, gate, target, tolerance=1e-3):
    """fb at which the unloaded gate sits at target, clamped to the ends of the sweep.

    The gate must rise with fb; a fall of more than tolerance stops the run, and smaller numerical
    ripple is taken out with a running maximum.
    """
    fb, gate = sort_by_first(fb, gate)
    envelope = []
    for value in gate:
        if envelope and value < envelope[-1] - tolerance:
            raise ParameterError(f"gate falls by {envelope[-1] - value:.3e} V as fb rises")
        envelope.append(max(value, envelope[-1]) if envelope else value)
    if target <= envelope[0]:
        return fb[0]
    if target >= envelope[-1]:
        return fb[-1]
    for k in range(1, len(envelope)):
        if envelope[k] >= target:
            share = (target - envelope[k - 1]) / (envelope[k] - envelope[k - 1])
            return fb[k - 1] + share * (fb[k] - fb[k - 1])
    return fb[-1]


def split_rows(key, columns, values):
    """Group samples by the outer sweep value key[k], which must match one of values."""
    rows = {value: {name: [] for name in columns} for value in values}
    for k, outer in enumerate(key):
        match = [value for value in values if abs(outer - value) < 1e-6]
        if len(match) != 1:
            raise ParameterError(f"sweep value {outer:g} is not on the grid")
        for name, data in columns.items():
            rows[match[0]][name].append(data[k])
    return rows


def pick(freq, values, target):
    """The sample at the frequency nearest target, which must lie within 1%."""
    k = min(range(len(freq)), key=lambda i: abs(freq[i] - target))
    if abs(freq[k] - target) > 0.01 * target:
        raise ParameterError(f"no sample near {target:g} Hz")
    return values[k]


def series_rc(freq, z_real, z_imag, f_cap, f_res):
    """R and C of a series RC: C from Im(Z) at f_cap, R from Re(Z) at f_res."""
    x = pick(freq, z_imag, f_cap)
    if x >= 0:
        raise ParameterError(f"reactance {x:.3e} Ohm at {f_cap:g} Hz is not capacitive")
    capacitance = -1 / (2 * math.pi * f_cap * x)
    resistance = pick(freq, z_real, f_res)
    if resistance <= 0:
        raise ParameterError(f"series resistance {resistance:.3e} Ohm is not positive")
    return resistance, capacitance


def impedance(y_real, y_imag):
    z_real, z_imag = [], []
    for g, b in zip(y_real, y_imag):
        magnitude = g * g + b * b
        if magnitude == 0:
            raise ParameterError("zero admittance")
        z_real.append(g / magnitude)
        z_imag.append(-b / magnitude)
    return z_real, z_imag


def capacitance(freq, y_imag, target):
    """Im(Y)/omega at target."""
    value = pick(freq, y_imag, target) / (2 * math.pi * target)
    if value <= 0:
        raise ParameterError(f"capacitance {value:.3e} F at {target:g} Hz is not positive")
    return value


def vin_on(vin, start):
    """VIN at which the start node last falls below VIN/2, after it has been above it."""
    above = [s > v / 2 for v, s in zip(vin, start)]
    if not any(above):
        raise ParameterError("the start node never rose above VIN/2")
    if above[-1]:
        raise ParameterError("the start node is still above VIN/2 at the end of the ramp")
    last = max(k for k in range(len(above)) if above[k])
    a = start[last] - vin[last] / 2
    b = start[last + 1] - vin[last + 1] / 2
    return vin[last] + (vin[last + 1] - vin[last]) * a / (a - b)


def charge_start(vin, vref_node, level=VREF / 2):
    """VIN at which the filtered reference last rises through level."""
    below = [v < level for v in vref_node]
    if not below[-1] and any(below):
        last = max(k for k in range(len(below)) if below[k])
        return crossing(vin[last:last + 2], vref_node[last:last + 2], level)
    raise ParameterError(f"the filtered reference never rose through {level:g} V")


def bilinear(table, grid_x, grid_y, x, y):
    """Bilinear interpolation in table[i][j] on uniform grids, clamped to the ends."""
    def locate(spec, value):
        first, step, count = spec
        position = min(max((value - first) / step, 0.0), count - 1.0)
        low = min(int(position), count - 2)
        return low, position - low
    i, u = locate(grid_x, x)
    j, w = locate(grid_y, y)
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


def vsg_for_current(table, vsd, current):
    """VSG at which the pass table gives current at vsd."""
    vsg = grid(PASS_VSG)
    values = [bilinear(table, PASS_VSG, PASS_VSD, v, vsd) for v in vsg]
    return crossing(vsg, values, current)


def check_range(name, value):
    low, high = RANGES[name]
    if not low <= value <= high:
        raise ParameterError(f"{name} {value:.4e} lies outside its sanity range {low:.3e} to {high:.3e}")


# parameter file

def format_params(scalars, tables, comments=()):
    """Text of the parameter file; every scalar and table must be given."""
    missing = [name for name in SCALARS if name not in scalars] + [name for name in TABLES if name not in tables]
    extra = [name for name in scalars if name not in SCALARS] + [name for name in tables if name not in TABLES]
    if missing or extra:
        raise ParameterError(f"parameter set: missing {missing}, unknown {extra}")
    lines = [f"# {text}" for text in comments]
    for name in SCALARS:
        lines.append(f"{name} 0 0 {scalars[name]:.9e}")
    for name in TABLES:
        for i, row in enumerate(tables[name]):
            for j, value in enumerate(row):
                if not math.isfinite(value):
                    raise ParameterError(f"{name}[{i}][{j}] is not finite")
                lines.append(f"{name} {i} {j} {value:.9e}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """Parameter file as {(name, i, j): value}, refusing repeated or garbled lines."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(" ")
        if len(fields) != 4:
            raise ParameterError(f"{path}:{number}: {len(fields)} fields")
        name, i, j, value = fields
        try:
            key = (name, int(i), int(j))
            parsed = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: garbled line: {line}") from None
        if key in values:
            raise ParameterError(f"{path}:{number}: {name} {i} {j} repeated")
        values[key] = parsed
    return values


# block runs
# Each run writes its deck and reads back what it wrote; the reading is kept apart so that the
# tests can feed it columns with ngspice's sign conventions.

def core_swing(folder):
    """Gate of the unloaded core at fb = VREF -/+ SWING over the VIN grid."""
    first, step, count = VOS_VIN
    last = first + step * (count - 1)
    body = f"""{core_sources(first)}
vfb fb 0 {VREF - SWING:g}
vout vout 0 {VOUT:g}
{HELD_REFERENCE}
{CORE}
xpass vin gate vout ldo_pass"""
    control = f"""save vin gate
dc vin {first:g} {last:g} {step:g}
wrdata core_floor.txt v(vin) v(gate)
alter vfb dc = {VREF + SWING:g}
dc vin {first:g} {last:g} {step:g}
wrdata core_ceiling.txt v(vin) v(gate)"""
    run_deck(folder, "core_swing", deck_text("gate swing of the unloaded core", body, control))
    return swing_values(read_wrdata(folder / "core_floor.txt"), read_wrdata(folder / "core_ceiling.txt"))


def swing_values(low_data, high_data):
    """vg_floor and vg_ceiling on the VIN grid from the gate at fb = VREF - SWING and VREF + SWING."""
    vin_grid = grid(VOS_VIN)
    result = []
    for data in [low_data, high_data]:
        if len(data["v(vin)"]) != len(vin_grid):
            raise ParameterError(f"gate swing: {len(data['v(vin)'])} points, not {len(vin_grid)}")
        rows = split_rows(data["v(vin)"], {"gate": data["v(gate)"]}, vin_grid)
        result.append([rows[v]["gate"][0] for v in vin_grid])
    floor = result[0]
    ceiling = [v - g for v, g in zip(vin_grid, result[1])]
    for v, low, high in zip(vin_grid, floor, ceiling):
        if not (0 < low < 1 and -1e-3 < high < 1 and low < v - high):
            raise ParameterError(f"gate swing at VIN {v:g} V: floor {low:.4f} V, ceiling {high:.4f} V below VIN")
    return floor, ceiling


def core_stage(folder, vin, gate):
    """Held-gate sweep of fb at one gate level: null, Gm1 and tail current."""
    body = f"""{core_sources(vin)}
vgate gate 0 {gate:.6f}
vfb fb 0 {VREF:g}
vout vout 0 {VOUT:g}
{HELD_REFERENCE}
{CORE}"""
    control = f"""save vgate#branch
dc vfb {VREF - SWING:g} {VREF + SWING:g} {STAGE_STEP:g}
wrdata core_stage.txt vgate#branch"""
    run_deck(folder, "core_stage", deck_text("first stage with its gate held", body, control))
    return stage_values(read_wrdata(folder / "core_stage.txt"))


def stage_values(data):
    """first_stage() of the held-gate sweep; vgate#branch is the current that the core pushes into the source."""
    expected = round(2 * SWING / STAGE_STEP) + 1
    if len(data["v-sweep"]) != expected:
        raise ParameterError(f"held-gate sweep: {len(data['v-sweep'])} points, not {expected}")
    return first_stage(data["v-sweep"], data["vgate#branch"])


def core_transfer(folder):
    """fb against the unloaded gate for every VIN of the grid.

    The sweep runs up in fb on even VIN rows and down on odd ones, so that each row starts where
    the one before ended.
    """
    first, step, count = VOS_VIN
    last = first + step * (count - 1)
    reach = math.asinh(WINDOW / SINH_SCALE)
    body = f"""{core_sources(first)}
.func row(v) {{floor((v - {first:g})/{step:g} + 0.5)}}
.func odd(v) {{row(v) - 2*floor(row(v)/2 + 0.25)}}
vx x 0 0
bfb fb 0 v = {VREF:g} + {SINH_SCALE:g}*sinh(v(x))*(1 - 2*odd(v(vin)))
vout vout 0 {VOUT:g}
{HELD_REFERENCE}
{CORE}
xpass vin gate vout ldo_pass"""
    control = f"""save vin fb gate
dc vx {-reach:.4f} {reach:.4f} {SINH_STEP:g} vin {first:g} {last:g} {step:g}
wrdata core_transfer.txt v(vin) v(fb) v(gate)"""
    run_deck(folder, "core_transfer", deck_text("fb against the unloaded gate", body, control))
    expected = math.floor(2 * round(reach, 4) / SINH_STEP + 1e-6) + 1
    return transfer_rows(read_wrdata(folder / "core_transfer.txt"), expected)


def transfer_rows(data, expected):
    """Rows of (fb, gate) samples by VIN, each of expected points (or one more) across the swing."""
    rows = split_rows(data["v(vin)"], {"fb": data["v(fb)"], "gate": data["v(gate)"]}, grid(VOS_VIN))
    for v, row in rows.items():
        if len(row["fb"]) not in (expected, expected + 1):
            raise ParameterError(f"transfer: {len(row['fb'])} points at VIN {v:g} V, not {expected}")
        if max(row["fb"]) < VREF + SWING or min(row["fb"]) > VREF - SWING:
            raise ParameterError(f"transfer: fb at VIN {v:g} V does not span VREF -/+ {SWING:g} V")
    return rows


def vos_table(rows):
    """vos[VSG index][VIN index] from the transfer rows."""
    table = []
    for vsg in grid(VOS_VSG):
        line = []
        for vin in grid(VOS_VIN):
            row = rows[vin]
            line.append(invert_transfer(row["fb"], row["gate"], vin - vsg) - VREF)
        table.append(line)
    return table


def core_ac(folder, vin, gate, fb):
    """Admittances at the core's vout, gate and vref_in ports, at the balanced operating point."""
    body = f"""{core_sources(vin)}
vgate gate 0 dc {gate:.6f} ac 0
vout vout 0 dc {VOUT:g} ac 0
vfb fb 0 {fb:.9f}
{CORE}"""
    control = """save vout#branch vgate#branch vref#branch vref_in
alter vout acmag = 1
ac dec 10 10 100meg
let yr = real(-vout#branch)
let yi = imag(-vout#branch)
wrdata core_vout.txt yr yi
alter vout acmag = 0
alter vgate acmag = 1
ac dec 10 10 100meg
let ygr = real(-vgate#branch - vout#branch)
let ygi = imag(-vgate#branch - vout#branch)
wrdata core_gate.txt ygr ygi
alter vgate acmag = 0
alter vref acmag = 1
ac dec 10 10 100meg
let zr = real(v(vref_in)/vref#branch)
let zi = imag(v(vref_in)/vref#branch)
wrdata core_vref.txt zr zi"""
    run_deck(folder, "core_ac", deck_text("port admittances of the core", body, control))
    return port_values(read_wrdata(folder / "core_vout.txt"), read_wrdata(folder / "core_gate.txt"),
                       read_wrdata(folder / "core_vref.txt"))


def port_values(vout, gate, vref):
    """Cc, Rz, c_core_gate, Rf and Cf from the three port runs.

    vout holds Y into the vout port (gate at AC ground), gate holds Y into the gate port less the
    current that the Cc branch carries into the held vout, and vref holds v(vref_in)/vref#branch,
    which is minus the port impedance because the branch current flows out of the port.
    """
    z_real, z_imag = impedance(vout["yr"], vout["yi"])
    rz, cc = series_rc(vout["frequency"], z_real, z_imag, 1e3, 10e6)

    # The gate also reaches vref through the pair's gate-drain capacitance, and below the reference
    # filter's corner the first stage multiplies that several times, so the gate is read at 1 MHz,
    # near the loop's crossover.
    c_core_gate = capacitance(gate["frequency"], gate["ygi"], 1e6)

    rf, cf = series_rc(vref["frequency"], [-z for z in vref["zr"]], [-z for z in vref["zi"]], 100, 10e3)
    return {"cc": cc, "rz": rz, "c_core_gate": c_core_gate, "rf": rf, "cf": cf}


def core_ramp(folder):
    """VIN at which the bias comes up, and at which C_f then charges, on a slow ramp."""
    # FB sits at VREF, as the loop holds it on a start-up, so that the gate stays off its floor and the
    # dropout tracking leaves C_f alone.
    body = f"""vin vin 0 pwl(0 0 {RAMP_TIME:g} {RAMP_TOP:g})
vref vref_src 0 {VREF:g}
rref vref_src vref_in {RSOURCE:g}
vfb fb 0 {VREF:g}
vout vout 0 0
{CORE}
xpass vin gate vin ldo_pass"""
    control = f"""save vin xcore.start xcore.vref
tran {RAMP_STEP:g} {RAMP_TIME:g} 0 {RAMP_STEP:g}
wrdata core_ramp.txt v(vin) v(xcore.start) v(xcore.vref)"""
    run_deck(folder, "core_ramp", deck_text("bias turn-on on a slow VIN ramp", body, control))
    return ramp_values(read_wrdata(folder / "core_ramp.txt"))


def ramp_values(data):
    """(vin_on, VIN at which C_f charges through half of VREF) from the ramp."""
    vin = data["v(vin)"]
    if len(vin) < 100 or vin[-1] < RAMP_TOP * 0.99:
        raise ParameterError("ramp: the transient did not reach the end of the ramp")
    return vin_on(vin, data["v(xcore.start)"]), charge_start(vin, data["v(xcore.vref)"])


def pass_table(folder, vin):
    """pass_id on its grid, and the currents at the half-step points between grid points."""
    sg0, dsg, nsg = PASS_VSG
    sd0, dsd, nsd = PASS_VSD
    top = max(vin, sd0 + dsd * (nsd - 1))
    body = f"""vs vin 0 {top:g}
vsg vin g 0
vsd vin d 0
xpass vin g d ldo_pass"""
    control = f"""save vsd#branch g d vin
dc vsd {sd0:g} {sd0 + dsd * (nsd - 1):g} {dsd:g} vsg {sg0:g} {sg0 + dsg * (nsg - 1):g} {dsg:g}
let isd = vsd#branch
let vsg_v = v(vin) - v(g)
wrdata pass_grid.txt vsg_v isd
dc vsd {sd0 + dsd / 2:g} {sd0 + dsd * (nsd - 1.5):g} {dsd:g} vsg {sg0 + dsg / 2:g} {sg0 + dsg * (nsg - 1.5):g} {dsg:g}
let isd = vsd#branch
let vsg_v = v(vin) - v(g)
wrdata pass_half.txt vsg_v isd"""
    run_deck(folder, "pass", deck_text("ldo_pass on its VSG and VSD grid", body, control))
    return pass_tables(read_wrdata(folder / "pass_grid.txt"), read_wrdata(folder / "pass_half.txt"))


def pass_tables(grid_data, half_data):
    """pass_id[VSG index][VSD index] and the same at the half-step points.

    The columns are VSD (v-sweep, inner), VSG and isd, the branch current of the source from VIN
    down to the drain, which the device's current enters at the drain: minus the source-to-drain
    current.
    """
    dsg, dsd = PASS_VSG[1], PASS_VSD[1]

    def table_of(data, vsg_grid, vsd_grid):
        if len(data["isd"]) != len(vsg_grid) * len(vsd_grid):
            raise ParameterError(f"pass sweep: {len(data['isd'])} points, not {len(vsg_grid) * len(vsd_grid)}")
        table = []
        for i, vsg in enumerate(vsg_grid):
            row = []
            for j, vsd in enumerate(vsd_grid):
                k = i * len(vsd_grid) + j
                if abs(data["v-sweep"][k] - vsd) > 1e-6 or abs(data["vsg_v"][k] - vsg) > 1e-6:
                    raise ParameterError(f"pass sweep: point {k} is not at VSG {vsg:g} V, VSD {vsd:g} V")
                row.append(-data["isd"][k])
            table.append(row)
        return table

    vsg_grid, vsd_grid = grid(PASS_VSG), grid(PASS_VSD)
    table = table_of(grid_data, vsg_grid, vsd_grid)
    half = table_of(half_data, [v + dsg / 2 for v in vsg_grid[:-1]], [v + dsd / 2 for v in vsd_grid[:-1]])
    if table[-1][-1] < 1e-6:
        raise ParameterError(f"pass current {table[-1][-1]:.3e} A at full drive: the device is not on")
    if abs(table[0][-1]) > 1e-6 or min(min(row) for row in table) < -1e-9:
        raise ParameterError("pass current off or negative where it must not be")
    return table, half


def interpolation_errors(table, half, vsd, vos_slope, div_ratio):
    """(current, VSG error, VOUT error) of bilinear interpolation around each check current.

    The half-step points at the VSD nearest vsd, on either side of the one whose current first
    exceeds the check current, are compared with the table. A VSG error moves VOUT through the
    slope of the offset table.
    """
    sg0, dsg, nsg = PASS_VSG
    sd0, dsd, nsd = PASS_VSD
    j = min(max(round((vsd - sd0 - dsd / 2) / dsd), 0), nsd - 2)
    vsd_half = sd0 + dsd * (j + 0.5)
    exact = [row[j] for row in half]
    results = []
    for current in CHECK_CURRENTS:
        below = [k for k in range(nsg - 1) if exact[k] <= current]
        if not below:
            raise ParameterError(f"{current:g} A lies below the pass table at VSD {vsd_half:g} V")
        # A pass device too weak for this current is a figure for the model rows, not a failed measurement.
        if below[-1] == nsg - 2:
            results.append((current, None, None))
            continue
        i = below[-1]
        worst = 0.0
        for k in range(max(i - 1, 0), min(i + 2, nsg - 1)):
            error = bilinear(table, PASS_VSG, PASS_VSD, sg0 + dsg * (k + 0.5), vsd_half) - exact[k]
            gm = (table[k + 1][j] + table[k + 1][j + 1] - table[k][j] - table[k][j + 1]) / (2 * dsg)
            worst = max(worst, abs(error) / gm)
        results.append((current, worst, worst * abs(vos_slope) / div_ratio))
    return vsd_half, results


def passives(folder, vin, vsd, vsg):
    """ldo_pass at its regulating bias, ldo_divider at VOUT and ldo_cout, each on its own sources."""
    body = f"""* pass device
vps pvin 0 {vin:g}
vpg pgate 0 dc {vin - vsg:.6f} ac 0
vpd pout 0 dc {vin - vsd:.6f} ac 0
xpass pvin pgate pout ldo_pass

* divider, with the substrate tie of the regulator
vdv dvout 0 dc {VOUT:g} ac 0
xdiv dvout dfb dtap 0 ldo_divider
xtap 0 sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6

* output capacitor
vco cvout 0 dc {VOUT:g} ac 0
xcout cvout 0 ldo_cout"""
    control = """save dfb vdv#branch vpg#branch vpd#branch vco#branch
op
wrdata passives_op.txt v(dfb) vdv#branch vpd#branch
alter vpg acmag = 1
alter vdv acmag = 1
alter vco acmag = 1
ac dec 10 100 10meg
let ygg = imag(-vpg#branch)
let ydiv = imag(-vdv#branch)
let ycout = imag(-vco#branch)
wrdata passives_gate.txt ygg ydiv ycout
alter vpg acmag = 0
alter vdv acmag = 0
alter vco acmag = 0
alter vpd acmag = 1
ac dec 10 100 10meg
let ygd = imag(-vpg#branch)
let ydd = imag(-vpd#branch)
wrdata passives_drain.txt ygd ydd"""
    run_deck(folder, "passives", deck_text("pass device, divider and output capacitor", body, control))
    return passive_values(read_wrdata(folder / "passives_op.txt"), read_wrdata(folder / "passives_gate.txt"),
                          read_wrdata(folder / "passives_drain.txt"))


def passive_values(op, gate, drain):
    """Divider, output capacitor and pass capacitances from the passives runs.

    op holds fb of the divider and the branch currents of its source (current into the divider is
    minus it) and of the pass drain's source (the pass current enters it). gate holds Im(Y) into the
    pass gate, the divider and the capacitor with their own ports driven, and drain holds Im(Y) of
    the pass gate and drain with the drain driven.
    """
    fb, idiv, ipass = op["v(dfb)"][0], -op["vdv#branch"][0], op["vpd#branch"][0]
    if idiv <= 0:
        raise ParameterError(f"divider current {idiv:.3e} A is not positive")
    if abs(ipass - BIAS_CURRENT) > 0.02 * BIAS_CURRENT:
        raise ParameterError(f"pass bias current {ipass:.4e} A, not {BIAS_CURRENT:g} A")
    c_gg = capacitance(gate["frequency"], gate["ygg"], 1e6)
    # the gate charge falls as the drain rises, so the gate's Im(Y) against the drain is -omega*Cgd
    c_gd = capacitance(drain["frequency"], [-y for y in drain["ygd"]], 1e6)
    c_dd = capacitance(drain["frequency"], drain["ydd"], 1e6)
    c_div = capacitance(gate["frequency"], gate["ydiv"], 100e3)
    c2 = capacitance(gate["frequency"], gate["ycout"], 1e3)
    if c_gg <= c_gd or c_dd <= c_gd:
        raise ParameterError(f"pass capacitances Cgg {c_gg:.3e} F, Cdd {c_dd:.3e} F not above Cgd {c_gd:.3e} F")
    return {"div_ratio": fb / VOUT, "r_div": VOUT / idiv, "c_gs": c_gg - c_gd, "c_gd": c_gd,
            "c_pass_drain": c_dd - c_gd, "c_div": c_div, "c2": c2}


# main

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {' '.join(missing)} (run inside a signoff command bench)")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).exists():
            raise ParameterError(f"{name} {os.environ[name]} not found")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def timed(label, function, *arguments):
    begin = time.monotonic()
    result = function(*arguments)
    log(f"{label}: {time.monotonic() - begin:.1f} s")
    return result


def derive(folder, vdd):
    """Every parameter of the model at this corner, as (scalars, tables, notes)."""
    vin_grid = grid(VOS_VIN)
    corner = min(range(len(vin_grid)), key=lambda k: abs(vin_grid[k] - vdd))
    if abs(vin_grid[corner] - vdd) > 1e-6:
        raise ParameterError(f"corner VIN {vdd:g} V is not on the offset table's VIN grid")

    # first stage
    floor, ceiling = timed("core_swing", core_swing, folder)
    gate_mid = (floor[corner] + vdd - ceiling[corner]) / 2
    stage = timed("core_stage", core_stage, folder, vdd, gate_mid)
    rows = timed("core_transfer", core_transfer, folder)
    vos = vos_table(rows)
    row = rows[vin_grid[corner]]
    transfer_null = invert_transfer(row["fb"], row["gate"], gate_mid)
    if abs(transfer_null - stage["null"]) > NULL_AGREEMENT:
        raise ParameterError(f"null at gate {gate_mid:.3f} V: {stage['null'] - VREF:.6e} V held against "
                             f"{transfer_null - VREF:.6e} V unloaded")
    if abs(stage["null"] - VREF) > 0.02:
        raise ParameterError(f"offset {stage['null'] - VREF:.4e} V at mid gate is beyond 20 mV")

    # ports of the core
    ports = timed("core_ac", core_ac, folder, vdd, gate_mid, stage["null"])
    on, charge = timed("core_ramp", core_ramp, folder)
    if not 0 <= charge - on < 0.1:
        raise ParameterError(f"C_f charges from VIN {charge:.3f} V, not just above vin_on {on:.3f} V")

    # pass device, divider, output capacitor
    table, half = timed("pass", pass_table, folder, vdd)
    vsd_bias = vdd - VOUT
    vsg_bias = vsg_for_current(table, vsd_bias, BIAS_CURRENT)
    blocks = timed("passives", passives, folder, vdd, vsd_bias, vsg_bias)

    # pass table accuracy, through the offset table's slope at the bias point
    vsg_grid = grid(VOS_VSG)
    k = min(max(int((vsg_bias - VOS_VSG[0]) / VOS_VSG[1]), 0), VOS_VSG[2] - 2)
    vos_slope = (vos[k + 1][corner] - vos[k][corner]) / (vsg_grid[k + 1] - vsg_grid[k])
    vsd_check, errors = interpolation_errors(table, half, vsd_bias, vos_slope, blocks["div_ratio"])

    scalars = {
        "gm1": stage["gm"], "itail": stage["itail"], "c_core_gate": ports["c_core_gate"],
        "cc": ports["cc"], "rz": ports["rz"], "c_gs": blocks["c_gs"], "c_gd": blocks["c_gd"],
        "c_out": blocks["c_pass_drain"] + blocks["c_div"], "c2": blocks["c2"],
        "div_ratio": blocks["div_ratio"], "r_div": blocks["r_div"], "vin_on": on,
        "rf": ports["rf"], "cf": ports["cf"],
    }
    for name, spec in [("vos_vsg", VOS_VSG), ("vos_vin", VOS_VIN), ("pass_vsg", PASS_VSG), ("pass_vsd", PASS_VSD)]:
        prefix, suffix = name.split("_")
        scalars[f"{prefix}_{suffix}0"] = spec[0]
        scalars[f"{prefix}_d{suffix}"] = spec[1]
        scalars[f"{prefix}_n{suffix}"] = float(spec[2])
    tables = {"vos": vos, "vg_floor": [[v] for v in floor], "vg_ceiling": [[v] for v in ceiling],
              "pass_id": table}

    # sanity
    for name in RANGES:
        check_range(name, scalars[name])
    if max(abs(value) for line in vos for value in line) > WINDOW + 1e-3:
        raise ParameterError(f"offset table leaves the fb window of -/+ {WINDOW:g} V")
    notes = []
    for current, vsg_error, vout_error in errors:
        if vsg_error is None:
            notes.append(f"pass table at {current * 1e3:g} mA, VSD {vsd_check:.2f} V: not reached on the table, "
                         "so its interpolation is not checked there")
            continue
        notes.append(f"pass table at {current * 1e3:g} mA, VSD {vsd_check:.2f} V: interpolation off by "
                     f"{vsg_error * 1e3:.4f} mV in VSG, {vout_error * 1e3:.5f} mV in VOUT")
        if vout_error > PASS_ERROR_LIMIT:
            raise ParameterError(f"pass table interpolation moves VOUT by {vout_error * 1e3:.4f} mV at "
                                 f"{current * 1e3:g} mA")

    notes += [
        f"gate at mid level {gate_mid:.4f} V, null {stage['null'] - VREF:.6e} V, held and unloaded "
        f"nulls differ by {abs(transfer_null - stage['null']):.2e} V",
        f"saturated gate currents {stage['sink']:.4e} A and {stage['source']:.4e} A, "
        f"offset slope {vos_slope * 1e3:.3f} mV/V at VSG {vsg_bias:.3f} V",
        f"C_f charges through half of VREF at VIN {charge:.4f} V",
        f"pass bias VSD {vsd_bias:.3f} V, VSG {vsg_bias:.4f} V; drain {blocks['c_pass_drain']:.4e} F, "
        f"divider {blocks['c_div']:.4e} F",
    ]
    return scalars, tables, notes


def main(argv):
    if len(argv) != 1:
        raise ParameterError("usage: model_params.py PARAMS_OUT")
    folder, vdd = environment()
    out = Path(argv[0])
    if not out.is_absolute():
        out = folder / out
    blocks = folder / "blocks"
    write_spiceinit(blocks)

    begin = time.monotonic()
    scalars, tables, notes = derive(blocks, vdd)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    temp = os.environ.get("SIGNOFF_TEMP", "")
    comments = [f"dawn-rail model parameters, corner {corner}, VIN {vdd:g} V, {temp} C"] + notes
    text = format_params(scalars, tables, comments)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    read_params(out)

    for name in RANGES:
        log(f"{name}: {scalars[name]:.6e}")
    for note in notes:
        log(note)
    log(f"parameters written to {out} in {time.monotonic() - begin:.1f} s")
    for label, name, scale in SUMMARY:
        print(f"{label} = {scalars[name] * scale:.6g}", flush=True)
    return scalars, tables


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ParameterError, OSError, KeyError, ValueError) as failure:
        print(f"model_params: {failure}", file=sys.stderr)
        sys.exit(1)
