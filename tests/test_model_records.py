#!/usr/bin/env python3
"""Measures of the model records on waveforms with known answers"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_records as records  # noqa: E402
import runner  # noqa: E402


def test_load_levels():
    levels = records.load_levels()
    assert len(levels) == records.STEPS + 1
    assert levels[:3] == [records.LOAD_LOW, records.LOAD_HIGH, records.LOAD_LOW]
    assert all(records.LOAD_LOW <= level <= records.LOAD_HIGH for level in levels)
    assert levels == records.load_levels()
    assert levels != records.load_levels(seed=records.SEQUENCE_SEED + 1)


def test_step_response_known_answer():
    # 0.5 us after the edge begins, a dip of 40 mV that recovers as exp(-t/2us) to a level 2 mV lower
    times = [k * 10e-9 for k in range(4001)]
    start = 5e-6
    dip = start + 0.5e-6
    vout = []
    for t in times:
        if t < dip:
            vout.append(1.8)
        else:
            vout.append(1.798 - 0.040 * math.exp(-(t - dip) / 2e-6))
    overshoot, undershoot, recovery, settled = records.step_response(times, vout, start, 40e-6)
    assert abs(undershoot - 0.042) < 3e-4, undershoot
    assert overshoot == 0.0
    assert abs(settled - 1.798) < 1e-6
    # outside 1% of 1.798 V (17.98 mV) until 40 mV * exp(-t/2us) falls below it
    expected = 0.5e-6 + 2e-6 * math.log(0.040 / 0.01798)
    assert abs(recovery - expected) < 20e-9, (recovery, expected)


def test_step_response_sign():
    times = [k * 10e-9 for k in range(2001)]
    start = 5e-6
    vout = [1.8 + (0.03 if 6e-6 <= t <= 7e-6 else 0.0) for t in times]
    overshoot, undershoot, recovery, _ = records.step_response(times, vout, start, 19e-6)
    assert abs(overshoot - 0.03) < 1e-9 and undershoot == 0.0
    assert abs(recovery - 2e-6) < 20e-9


def test_ramp_response():
    times = [k * 1e-6 for k in range(12001)]
    vin = [min(3.3, 3.3 * t / 10e-3) for t in times]
    vout = [min(1.8, max(0.0, v - 0.2)) for v in vin]
    reached, settle, overshoot = records.ramp_response(times, vin, vout)
    # within 1% of 1.8 V once VIN - 0.2 V reaches 1.782 V
    assert abs(reached - 1.982) < 2e-3, reached
    assert abs(settle - 1.982 / 3.3 * 10e-3) < 2e-6, settle
    assert overshoot == 0.0


def test_ramp_response_refuses_dead_output():
    times = [0.0, 1.0]
    try:
        records.ramp_response(times, [0.0, 3.3], [0.0, 0.0])
    except ValueError:
        return
    raise AssertionError("a dead output was measured")


def test_misses():
    good = {"ramp_overshoot": 1.0, "undershoot": 0.05, "settled_low": 1.79, "settled_high": 1.81}
    assert records.misses(good) == []
    assert len(records.misses(dict(good, undershoot=0.31))) == 1
    assert len(records.misses(dict(good, ramp_overshoot=6.0, settled_low=1.70))) == 2


if __name__ == "__main__":
    sys.exit(runner.run(globals()))
