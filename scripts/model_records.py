#!/usr/bin/env python3
"""Long records on the real-number model: a slow VIN ramp and a long load sequence at each corner"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench as bench  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
CORNER_VIN = {"tt": 3.3, "slow": 2.2, "fast": 3.6}

RAMP_TIME = 10e-3
RAMP_VIN = 3.3
RAMP_LOAD = 5e-3
RAMP_AFTER = 2e-3

STEPS = 120
STEP_HOLD = 20e-6
STEP_EDGE = 1e-6
LOAD_LOW = 0.1e-3
LOAD_HIGH = 5e-3
SEQUENCE_SEED = 7
RECOVERY_BAND = 0.01

# figures of the specification that a record can miss
VOUT_LOW = 1.764
VOUT_HIGH = 1.836
OVERSHOOT_PCT = 5
UNDERSHOOT = 0.3


# measures

def load_levels(steps=STEPS, seed=SEQUENCE_SEED):
    """Full-range steps first, then levels drawn between the two ends with a fixed seed."""
    draw = random.Random(seed)
    levels = [LOAD_LOW, LOAD_HIGH, LOAD_LOW]
    while len(levels) < steps + 1:
        levels.append(LOAD_LOW + (LOAD_HIGH - LOAD_LOW) * draw.random())
    return levels


def step_response(times, vout, start, end, band=RECOVERY_BAND):
    """Overshoot, undershoot and recovery of one step that begins at start and holds until end.

    Both excursions are taken from VOUT just before the edge. Recovery is the time from the edge
    until VOUT last lay outside +/-band of its value at end, 0 when it never left that band."""
    before = bench.value_at(times, vout, start)
    settled = bench.value_at(times, vout, end)
    window = [(t, v) for t, v in zip(times, vout) if start <= t <= end]
    if len(window) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {end:g} s")
    overshoot = max(v for _, v in window) - before
    undershoot = before - min(v for _, v in window)
    outside = [t for t, v in window if abs(v - settled) > band * settled]
    recovery = outside[-1] - start if outside else 0.0
    return max(overshoot, 0.0), max(undershoot, 0.0), recovery, settled


def ramp_response(times, vin, vout, band=RECOVERY_BAND):
    """VIN at which VOUT first comes within band of its final value, settling time after the start, overshoot in %."""
    final = vout[-1]
    if final <= 0:
        raise ValueError(f"final VOUT {final:g} V is not positive")
    reached = next((k for k, v in enumerate(vout) if abs(v - final) <= band * final), None)
    if reached is None:
        raise ValueError("VOUT never came within the band of its final value")
    settle = bench.settle_time(times, vout, band)
    overshoot = max(0.0, (max(vout) - final) / final * 100)
    return vin[reached], settle, overshoot


# stimuli

def ramp_breakpoints():
    return [(0.0, 0.0, bench.VREF, RAMP_LOAD), (RAMP_TIME, RAMP_VIN, bench.VREF, RAMP_LOAD),
            (RAMP_TIME + RAMP_AFTER, RAMP_VIN, bench.VREF, RAMP_LOAD)]


def sequence_breakpoints(vin, levels):
    """The first level is held through start-up, then each step has a 1 us edge and a hold."""
    t = bench.FIRST_HOLD
    breakpoints = [(0.0, vin, bench.VREF, levels[0]), (t, vin, bench.VREF, levels[0])]
    starts = []
    for level in levels[1:]:
        starts.append(t)
        breakpoints.append((t + STEP_EDGE, vin, bench.VREF, level))
        t += STEP_HOLD
        breakpoints.append((t, vin, bench.VREF, level))
    return breakpoints, starts


def record(corner, params, work, binary):
    ramp_path = work / "vin_ramp.stim"
    ramp_path.write_text(bench.stimulus_text(ramp_breakpoints(), f"VIN ramp 0 to 3.3 V in 10 ms at {corner}"))
    ramp = bench.run_model("verilator", binary, params, ramp_path, work / "vin_ramp.csv", 1e-6, precharge=True)
    vin_reached, settle, ramp_overshoot = ramp_response(ramp["time"], ramp["vin"], ramp["vout"])

    levels = load_levels()
    breakpoints, starts = sequence_breakpoints(CORNER_VIN[corner], levels)
    sequence_path = work / "load_sequence.stim"
    sequence_path.write_text(bench.stimulus_text(breakpoints, f"{STEPS} load steps at {corner}"))
    sequence = bench.run_model("verilator", binary, params, sequence_path, work / "load_sequence.csv", 10e-9)
    responses = [step_response(sequence["time"], sequence["vout"], start, start + STEP_HOLD) for start in starts]
    return {
        "vin_reached": vin_reached,
        "ramp_settle": settle,
        "ramp_overshoot": ramp_overshoot,
        "steps": len(responses),
        "overshoot": max(r[0] for r in responses),
        "undershoot": max(r[1] for r in responses),
        "recovery": max(r[2] for r in responses),
        "settled_low": min(r[3] for r in responses),
        "settled_high": max(r[3] for r in responses),
    }


def misses(r):
    """The specification's figures that one corner's records miss."""
    found = []
    if r["ramp_overshoot"] > OVERSHOOT_PCT:
        found.append(f"ramp overshoot above {OVERSHOOT_PCT}%")
    if r["undershoot"] > UNDERSHOOT:
        found.append(f"undershoot above {UNDERSHOOT * 1e3:.0f} mV")
    if r["settled_low"] < VOUT_LOW or r["settled_high"] > VOUT_HIGH:
        found.append(f"settled VOUT outside {VOUT_LOW} to {VOUT_HIGH} V")
    return found


def table(results, source):
    lines = [
        ".. Generated by scripts/model_records.py (make records); do not edit.",
        "",
        f"Model records, run in Verilator with the parameters of {source}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - VIN where VOUT is within 1% (V)",
        "     - ramp settling (ms)",
        "     - ramp overshoot (%)",
        "     - load steps",
        "     - worst undershoot (mV)",
        "     - worst overshoot (mV)",
        "     - longest recovery to 1% (us)",
        "     - settled VOUT (V)",
        "     - result",
    ]
    for corner in CORNERS:
        r = results[corner]
        lines += [
            f"   * - {corner}",
            f"     - {r['vin_reached']:.3f}",
            f"     - {r['ramp_settle'] * 1e3:.3f}",
            f"     - {r['ramp_overshoot']:.2f}",
            f"     - {r['steps']}",
            f"     - {r['undershoot'] * 1e3:.1f}",
            f"     - {r['overshoot'] * 1e3:.1f}",
            f"     - {r['recovery'] * 1e6:.2f}",
            f"     - {r['settled_low']:.4f} to {r['settled_high']:.4f}",
            f"     - {'; '.join(misses(r)) or 'met'}",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: model_records.py RUNS_FOLDER OUT.rst", file=sys.stderr)
        return 2
    runs, out = Path(argv[0]).resolve(), Path(argv[1])
    binary = bench.build_model("verilator", runs / "verilator")
    results = {}
    for corner in CORNERS:
        params = runs / corner / "spec" / "model" / corner / "params.txt"
        if not params.exists():
            raise RuntimeError(f"no parameter file {params}: run the model bench at {corner} first")
        work = runs / corner / "records"
        work.mkdir(parents=True, exist_ok=True)
        results[corner] = record(corner, params, work, binary)
        print(f"{corner}: {results[corner]}", file=sys.stderr)
    out.write_text(table(results, "the model bench (signoff sim signoff/dawn_rail.toml model) at each corner"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
