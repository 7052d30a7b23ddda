#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors at one corner"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "dawn_rail.sv", ROOT / "model" / "tb_dawn_rail.sv"]
MODEL_COLUMNS = ["time", "vin", "vref", "iload", "vout", "gate", "vref_filt"]

VREF = 1.2
SWEEP_VIN = [round(2.5 + 0.1 * k, 3) for k in range(12)]
SWEEP_LOAD = [0.0, 2.5e-3, 5e-3]

# The model starts from rest, so its first point waits for start-up. Each later point is reached by a
# 1 us edge and read at the end of its hold, after a check that it no longer moves.
FIRST_HOLD = 200e-6
HOLD = 30e-6
EDGE = 1e-6
SETTLE_CHECK = 5e-6
SETTLE_LIMIT = 50e-6

# Load step and VIN ramp as in benches/load_step.sp and benches/startup.sp
STEP_START = 20e-6
STEP_LOW = 0.1e-3
STEP_HIGH = 5e-3
RAMP_TIME = 10e-6
RAMP_VIN = 3.3
RAMP_LOAD = 5e-3
RECORD_END = 100e-6

# Dropout as in benches/dropout.sp, on a slow VIN ramp
DROPOUT_LOAD = 5e-3
DROPOUT_TOP = 3.3
DROPOUT_BOTTOM = 1.7
DROPOUT_RAMP = 800e-6


# measures

def value_at(times, values, t):
    """Linear interpolation of a sampled waveform at time t, which must lie inside it (to 1 ps)."""
    if not times or t < times[0] - 1e-12 or t > times[-1] + 1e-12:
        raise ValueError(f"time {t:g} s lies outside the waveform")
    t = min(max(t, times[0]), times[-1])
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (t - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def largest_difference(model, transistors):
    """Largest |model - transistors| over matching points, with its index."""
    if len(model) != len(transistors) or not model:
        raise ValueError(f"{len(model)} model points against {len(transistors)} transistor points")
    errors = [abs(a - b) for a, b in zip(model, transistors)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def regulating(points, vout, band=0.01):
    """True for each sweep point whose VOUT lies within band below that at the highest VIN of its load.

    The rest are in dropout, as the dropout bench defines it, and are left out of the comparison."""
    if len(points) != len(vout) or not points:
        raise ValueError(f"{len(points)} points against {len(vout)} VOUT values")
    top = {}
    for (vin, iload), value in zip(points, vout):
        key = round(iload, 4)
        if key not in top or vin > top[key][0]:
            top[key] = (vin, value)
    return [value >= (1 - band) * top[round(iload, 4)][1] for (vin, iload), value in zip(points, vout)]


def dropout(vin, vout):
    """VIN - VOUT where VOUT first falls 1% below its value at the first point, VIN falling."""
    if len(vin) != len(vout) or len(vin) < 2:
        raise ValueError("dropout needs two equal waveforms of two points or more")
    if vin[-1] >= vin[0]:
        raise ValueError("dropout needs VIN falling")
    limit = 0.99 * vout[0]
    for k in range(1, len(vout)):
        if vout[k - 1] >= limit > vout[k]:
            share = (vout[k - 1] - limit) / (vout[k - 1] - vout[k])
            vin_drop = vin[k - 1] + share * (vin[k] - vin[k - 1])
            return vin_drop - limit
    raise ValueError("VOUT never fell 1% below its starting value")


def undershoot(times, vout, t_step, t_end):
    """VOUT just before t_step less its lowest value from t_step to t_end."""
    before = value_at(times, vout, t_step)
    window = [v for t, v in zip(times, vout) if t_step <= t <= t_end]
    if not window:
        raise ValueError("no samples after the step")
    return before - min(window)


def settle_time(times, vout, band=0.01):
    """Last time at which VOUT lies outside +/-band of its final value, as in the start-up bench."""
    if len(times) != len(vout) or not times:
        raise ValueError("settle time needs two equal, non-empty waveforms")
    final = vout[-1]
    if final <= 0:
        raise ValueError(f"final VOUT {final:g} V is not positive")
    outside = [t for t, v in zip(times, vout) if abs(v - final) > band * final]
    return outside[-1] if outside else times[0]


def furthest_ratio(ratios):
    """The ratio furthest from 1 on a log scale, so that 0.8 and 1.25 count alike."""
    if not ratios or any(r <= 0 or math.isnan(r) for r in ratios):
        raise ValueError(f"ratios must be positive numbers: {ratios}")
    return max(ratios, key=lambda r: abs(math.log(r)))


def read_model_csv(path):
    """Columns of the model's CSV as lists of floats."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip().split(",") != MODEL_COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")
    columns = {name: [] for name in MODEL_COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(MODEL_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line}") from None
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise ValueError(f"{path}:{number}: not finite: {line}")
        for name, value in zip(MODEL_COLUMNS, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return columns


def settled_values(columns, hold_ends, check=SETTLE_CHECK, limit=SETTLE_LIMIT):
    """VOUT at the end of each hold, after checking that it moved less than limit over the last check seconds."""
    values = []
    for t in hold_ends:
        end = value_at(columns["time"], columns["vout"], t)
        earlier = value_at(columns["time"], columns["vout"], t - check)
        if abs(end - earlier) > limit:
            raise ValueError(f"model VOUT still moved {abs(end - earlier) * 1e3:.3f} mV in the {check * 1e6:g} us before {t * 1e6:g} us")
        values.append(end)
    return values


# stimuli

def stimulus_text(breakpoints, title):
    lines = [f"# {title}"]
    for t, vin, vref, iload in breakpoints:
        lines.append(f"{t:.9e} {vin:.9e} {vref:.9e} {iload:.9e}")
    return "\n".join(lines) + "\n"


def sweep_stimulus(points):
    """Breakpoints that hold each (vin, iload) point, and the times at which each hold ends."""
    vin, iload = points[0]
    breakpoints = [(0.0, vin, VREF, iload)]
    t = FIRST_HOLD
    breakpoints.append((t, vin, VREF, iload))
    hold_ends = [t]
    for vin, iload in points[1:]:
        t = round(t + EDGE, 12)
        breakpoints.append((t, vin, VREF, iload))
        t = round(t + HOLD, 12)
        breakpoints.append((t, vin, VREF, iload))
        hold_ends.append(t)
    return breakpoints, hold_ends


def replay_stimulus(times, vin, iload, delay=0.0, vin_step=1e-3, iload_step=1e-6):
    """Breakpoints that replay a transistor run's VIN and load current, delay seconds later.

    A sample is kept where VIN or the load has moved by vin_step or iload_step since the last one
    kept, and the last sample always. Before the delay the first sample's values are held."""
    if not (len(times) == len(vin) == len(iload)) or len(times) < 2:
        raise ValueError("replay needs three equal waveforms of two samples or more")
    breakpoints = [(0.0, vin[0], VREF, iload[0])]
    kept_vin, kept_iload = vin[0], iload[0]
    for k in range(1, len(times)):
        moved = abs(vin[k] - kept_vin) >= vin_step or abs(iload[k] - kept_iload) >= iload_step
        if moved or k == len(times) - 1:
            if delay > 0 and len(breakpoints) == 1:
                breakpoints.append((delay + times[0], vin[0], VREF, iload[0]))
            t = round(delay + times[k], 12)
            if t <= breakpoints[-1][0]:
                raise ValueError(f"replay time {t:g} s does not increase")
            breakpoints.append((t, vin[k], VREF, iload[k]))
            kept_vin, kept_iload = vin[k], iload[k]
    return breakpoints


def dropout_stimulus():
    return [(0.0, DROPOUT_TOP, VREF, DROPOUT_LOAD), (FIRST_HOLD, DROPOUT_TOP, VREF, DROPOUT_LOAD),
            (FIRST_HOLD + DROPOUT_RAMP, DROPOUT_BOTTOM, VREF, DROPOUT_LOAD)]


# model in both simulators

def build_model(simulator, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in MODEL_SOURCES]
    if simulator == "icarus":
        binary = folder / "tb_dawn_rail.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary)] + sources
    else:
        binary = folder / "Vtb_dawn_rail"
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_dawn_rail",
                   "-Mdir", str(folder)] + sources
    log = folder / "build.log"
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not binary.exists():
        raise RuntimeError(f"{simulator} build failed (exit {status}), see {log}")
    return binary


def run_model(simulator, binary, params, stimulus, out, sample, precharge=False):
    params, stimulus, out = Path(params).resolve(), Path(stimulus).resolve(), Path(out).resolve()
    command = [str(binary)] if simulator == "verilator" else ["vvp", "-n", str(binary)]
    command += [f"+params={params}", f"+stimulus={stimulus}", f"+out={out}", f"+sample={sample:g}"]
    if precharge:
        command.append("+precharge=1")
    log = Path(str(out) + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=out.parent, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or "model done" not in text:
        raise RuntimeError(f"{simulator} run of {stimulus.name} failed (exit {status}), see {log}")
    return read_model_csv(out)


def run_simulator(simulator, work, params, stimuli):
    """Build the model in one simulator and run every stimulus on it, side by side."""
    binary = build_model(simulator, work)
    paths = {}
    for name, stimulus in stimuli.items():
        paths[name] = work / f"{name}.stim"
        paths[name].write_text(stimulus_text(stimulus, f"{name} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}"))
    with ThreadPoolExecutor(max_workers=len(stimuli)) as pool:
        jobs = {name: pool.submit(run_model, simulator, binary, params, paths[name], work / f"{name}.csv",
                                  100e-9 if name in ("sweep", "dropout") else 10e-9, name == "vin_ramp")
                for name in stimuli}
        return {name: job.result() for name, job in jobs.items()}


# transistors

def regulator_netlist():
    """spice/ldo_loop.spice and spice/dawn_rail.spice without their includes: signoff's netlist holds the cells."""
    text = []
    for name in ["ldo_loop.spice", "dawn_rail.spice"]:
        for line in (ROOT / "spice" / name).read_text().splitlines():
            if not line.lower().startswith(".include"):
                text.append(line)
    return "\n".join(text)


def bench_pg():
    """benches/pg.inc, the next stage's pull-up on PG."""
    return (ROOT / "benches" / "pg.inc").read_text()


def bench_load():
    """benches/load.inc with a sense source between VOUT and the sink, so that the load current is read."""
    text = (ROOT / "benches" / "load.inc").read_text()
    if "xmload2 vout " not in text:
        raise RuntimeError("benches/load.inc has no xmload2 on vout")
    return text.replace("xmload2 vout ", "xmload2 vload ") + "vsense vout vload 0\n"


def op_guess(vin_op):
    """benches/op_guess.inc for a run whose operating point is at VIN vin_op."""
    return f".param vin_op={vin_op:g}\n" + (ROOT / "benches" / "op_guess.inc").read_text()


def transistor_deck(title, sources, control, vin_op=None):
    guess = op_guess(vin_op) if vin_op is not None else ""
    body = f""".global sub!
{regulator_netlist()}

{sources}
vref vref_src 0 {VREF}
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
{bench_pg()}
{bench_load()}
{guess}"""
    return model_params.deck_text(f"transistors, {title}", body, control)


def transistor_sweep(folder):
    step = (SWEEP_LOAD[1] - SWEEP_LOAD[0]) / 50
    deck = transistor_deck(
        "settled VOUT over VIN and load",
        f"vin vin 0 {SWEEP_VIN[0]}\niset bench nload 0",
        f"""save vin vout vsense#branch
dc vin {SWEEP_VIN[0]} {SWEEP_VIN[-1]} 0.1 iset {SWEEP_LOAD[0] / 50:g} {SWEEP_LOAD[-1] / 50:g} {step:g}
wrdata sweep.txt v(vin) v(vout) vsense#branch""", SWEEP_VIN[0])
    model_params.run_deck(folder, "sweep", deck)
    data = model_params.read_wrdata(folder / "sweep.txt")
    vin, vout, iload = data["v(vin)"], data["v(vout)"], data["vsense#branch"]
    expected = len(SWEEP_VIN) * len(SWEEP_LOAD)
    if len(vin) != expected:
        raise RuntimeError(f"transistor sweep gave {len(vin)} points, not {expected}")
    return list(zip(vin, iload)), vout


def transistor_transient(folder, name, sources, stop, step, vin_op=None):
    deck = transistor_deck(name, sources, f"""save vin vout vsense#branch
tran {step:g} {stop:g} 0 {2 * step:g}
wrdata {name}.txt v(vin) v(vout) vsense#branch""", vin_op)
    model_params.run_deck(folder, name, deck)
    data = model_params.read_wrdata(folder / f"{name}.txt")
    return data["time"], data["v(vin)"], data["v(vout)"], data["vsense#branch"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = folder / "params.txt"
    spice = folder / "transistors"
    model_params.write_spiceinit(spice)

    # The block runs and the three transistor runs are independent ngspice jobs, so they run side by side.
    low, high = STEP_LOW / 50, STEP_HIGH / 50
    edges = [STEP_START, STEP_START + 1e-6, STEP_START + 40e-6, STEP_START + 41e-6]
    step_sources = (f"vin vin 0 {vdd}\n"
                    f"iset bench nload pwl(0 {low:g} {edges[0]:g} {low:g} {edges[1]:g} {high:g} "
                    f"{edges[2]:g} {high:g} {edges[3]:g} {low:g})")
    ramp_sources = f"vin vin 0 pwl(0 0 {RAMP_TIME:g} {RAMP_VIN})\niset bench nload {RAMP_LOAD / 50:g}"
    with ThreadPoolExecutor(max_workers=4) as pool:
        derived = pool.submit(model_params.main, [str(params)])
        sweep = pool.submit(transistor_sweep, spice)
        step_run = pool.submit(transistor_transient, spice, "load_step", step_sources, RECORD_END, 10e-9, vdd)
        ramp_run = pool.submit(transistor_transient, spice, "vin_ramp", ramp_sources, RECORD_END, 10e-9)
        derived.result()
        points, vout_transistors = sweep.result()
        step_time, step_vin, step_vout, step_iload = step_run.result()
        ramp_time, ramp_vin, ramp_vout, ramp_iload = ramp_run.result()

    # transistors
    keep = regulating(points, vout_transistors)
    if not any(keep):
        raise RuntimeError("every sweep point is in dropout on the transistors")
    kept = [k for k, regulates in enumerate(keep) if regulates]
    if len(kept) < len(points):
        print(f"{len(points) - len(kept)} of {len(points)} sweep points are in dropout on the transistors "
              "and are left out", file=sys.stderr)
    undershoot_transistors = undershoot(step_time, step_vout, STEP_START, STEP_START + 40e-6)
    settle_transistors = settle_time(ramp_time, ramp_vout)

    # model
    breakpoints, hold_ends = sweep_stimulus(points)
    stimuli = {
        "sweep": breakpoints,
        "dropout": dropout_stimulus(),
        "load_step": replay_stimulus(step_time, step_vin, step_iload, FIRST_HOLD - STEP_START),
        "vin_ramp": replay_stimulus(ramp_time, ramp_vin, ramp_iload),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {simulator: pool.submit(run_simulator, simulator, folder / simulator, params, stimuli)
                for simulator in ["icarus", "verilator"]}
        runs_of = {simulator: job.result() for simulator, job in jobs.items()}

    results = {}
    for simulator, runs in runs_of.items():
        sweep = settled_values(runs["sweep"], hold_ends)
        error, worst = largest_difference([sweep[k] for k in kept], [vout_transistors[k] for k in kept])
        worst = kept[worst]
        ramp = runs["dropout"]
        begin = [k for k, t in enumerate(ramp["time"]) if t >= FIRST_HOLD]
        drop = dropout([ramp["vin"][k] for k in begin], [ramp["vout"][k] for k in begin])
        step = runs["load_step"]
        model_undershoot = undershoot(step["time"], step["vout"], FIRST_HOLD, FIRST_HOLD + 40e-6)
        model_settle = settle_time(runs["vin_ramp"]["time"], runs["vin_ramp"]["vout"])
        results[simulator] = (error, worst, drop, model_undershoot, model_settle)
        vin, iload = points[worst]
        print(f"{simulator}: largest difference {error * 1e3:.3f} mV at VIN {vin:.2f} V, {iload * 1e3:.2f} mA; "
              f"dropout {drop * 1e3:.1f} mV; undershoot {model_undershoot * 1e3:.2f} mV; settling {model_settle * 1e6:.2f} us",
              file=sys.stderr)

    print(f"transistors: undershoot {undershoot_transistors * 1e3:.2f} mV; settling {settle_transistors * 1e6:.2f} us",
          file=sys.stderr)
    print(f"vout_error_icarus_mv = {results['icarus'][0] * 1e3:.4f}")
    print(f"vout_error_verilator_mv = {results['verilator'][0] * 1e3:.4f}")
    print(f"model_dropout_mv = {max(r[2] for r in results.values()) * 1e3:.3f}")
    undershoot_ratio = furthest_ratio([r[3] / undershoot_transistors for r in results.values()])
    settle_ratio = furthest_ratio([r[4] / settle_transistors for r in results.values()])
    print(f"undershoot_ratio = {undershoot_ratio:.4f}")
    print(f"settle_ratio = {settle_ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, model_params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
