#!/usr/bin/env python3
"""Measures of the model bench on waveforms with known answers"""

import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench as bench  # noqa: E402
import runner  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


def test_value_at():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert bench.value_at(times, values, 0.5) == 1.0
    assert bench.value_at(times, values, 2.0) == 0.0
    assert raises(bench.value_at, times, values, 3.5)


def test_largest_difference_in_both_orders():
    error, worst = bench.largest_difference([1.800, 1.803, 1.799], [1.801, 1.800, 1.799])
    assert abs(error - 3e-3) < 1e-12 and worst == 1
    error, worst = bench.largest_difference([1.801, 1.800, 1.799], [1.800, 1.803, 1.799])
    assert abs(error - 3e-3) < 1e-12 and worst == 1
    error, worst = bench.largest_difference([1.7975, 1.800], [1.800, 1.8012])
    assert abs(error - 2.5e-3) < 1e-12 and worst == 0
    assert raises(bench.largest_difference, [1.8], [1.8, 1.8])
    assert raises(bench.largest_difference, [], [])


def test_regulating():
    # loads are keyed by current, so the order of the points does not matter
    points = [(2.5, 5e-3), (3.6, 0.0), (2.5, 0.0), (3.6, 5e-3), (3.0, 5e-3)]
    vout = [1.70, 1.801, 1.800, 1.799, 1.785]
    # 1.70 V is more than 1% below 1.799 V; 1.785 V is within it
    assert bench.regulating(points, vout) == [False, True, True, True, True]
    assert bench.regulating(points[::-1], vout[::-1]) == [True, True, True, True, False]
    assert raises(bench.regulating, points, vout[:4])


def test_dropout_known_answer():
    # VOUT regulates at 1.8 V until VIN - 0.1 V meets it, then follows VIN - 0.1 V
    vin = [3.3 - 0.001 * k for k in range(1601)]
    vout = [min(1.8, v - 0.1) for v in vin]
    drop = bench.dropout(vin, vout)
    # 1% below 1.8 V is 1.782 V, reached at VIN 1.882 V
    assert abs(drop - 0.1) < 1e-6, drop

    # twice the slope past a knee at VIN 1.9 V: 1.782 V is reached at VIN 1.891 V
    vout = [min(1.8, 2 * (v - 0.1) - 1.8) for v in vin]
    assert abs(bench.dropout(vin, vout) - 0.109) < 1e-6


def test_dropout_refuses_bad_input():
    assert raises(bench.dropout, [1.7, 3.3], [1.6, 1.8])
    assert raises(bench.dropout, [3.3, 3.0], [1.8, 1.8])
    assert raises(bench.dropout, [3.3], [1.8])


def test_undershoot_and_edge():
    times = [k * 1e-6 for k in range(101)]
    vout = [1.8 - (0.05 if 30 <= k <= 31 else 0.0) + (0.02 if k == 10 else 0.0) for k in range(101)]
    # the dip at 30 us counts, the bump before the step does not
    assert abs(bench.undershoot(times, vout, 20e-6, 60e-6) - 0.05) < 1e-12
    # a rise after the step is no undershoot
    vout = [1.8 + (0.05 if 30 <= k <= 31 else 0.0) for k in range(101)]
    assert abs(bench.undershoot(times, vout, 20e-6, 60e-6)) < 1e-12


def test_settle_time_exponential():
    tau = 5e-6
    times = [k * 0.01e-6 for k in range(10001)]
    vout = [1.8 * (1 - math.exp(-t / tau)) for t in times]
    # within 1% of the final value from tau * ln(100) on
    expected = tau * math.log(100)
    assert abs(bench.settle_time(times, vout) - expected) < 0.02e-6, bench.settle_time(times, vout)
    # with twice the time constant the final value is still 45 ppm short, which the band follows
    doubled = [1.8 * (1 - math.exp(-t / (2 * tau))) for t in times]
    short = math.exp(-times[-1] / (2 * tau))
    expected = 2 * tau * math.log(1 / (0.01 + 0.99 * short))
    assert abs(bench.settle_time(times, doubled) - expected) < 0.02e-6, bench.settle_time(times, doubled)
    assert raises(bench.settle_time, times, [0.0] * len(times))


def test_furthest_ratio_in_both_orders():
    assert bench.furthest_ratio([0.9, 1.2]) == 1.2
    assert bench.furthest_ratio([1.2, 0.9]) == 1.2
    assert bench.furthest_ratio([0.7, 1.3]) == 0.7
    assert bench.furthest_ratio([1.3, 0.7]) == 0.7
    assert raises(bench.furthest_ratio, [1.0, -1.0])
    assert raises(bench.furthest_ratio, [])


def test_settled_values():
    times = [k * 1e-6 for k in range(101)]
    columns = {"time": times, "vout": [1.8 + 1e-3 * math.exp(-t / 2e-6) for t in times]}
    values = bench.settled_values(columns, [50e-6, 100e-6])
    assert all(abs(v - 1.8) < 1e-6 for v in values)
    # still moving at 10 us: 1 mV * exp(-2.5) change over 5 us
    assert raises(bench.settled_values, columns, [10e-6])


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_model_csv():
    header = ",".join(bench.MODEL_COLUMNS)
    with tempfile.TemporaryDirectory() as folder:
        good = write(folder, "good.csv", header + "\n0,3.3,1.2,0,1.8,2.0,1.2\n1e-9,3.3,1.2,0,1.8001,2.0,1.2\n")
        columns = bench.read_model_csv(good)
        assert columns["vout"] == [1.8, 1.8001] and columns["time"][1] == 1e-9
        assert raises(bench.read_model_csv, write(folder, "empty.csv", ""))
        assert raises(bench.read_model_csv, write(folder, "header.csv", "time,vout\n0,1\n1,2\n"))
        assert raises(bench.read_model_csv, write(folder, "short.csv", header + "\n0,3.3,1.2,0,1.8,2.0\n1,3.3,1.2,0,1.8,2.0,1.2\n"))
        assert raises(bench.read_model_csv, write(folder, "text.csv", header + "\n0,3.3,1.2,0,x,2.0,1.2\n1,3.3,1.2,0,1.8,2.0,1.2\n"))
        assert raises(bench.read_model_csv, write(folder, "nan.csv", header + "\n0,3.3,1.2,0,nan,2.0,1.2\n1,3.3,1.2,0,1.8,2.0,1.2\n"))
        try:
            bench.read_model_csv(Path(folder) / "missing.csv")
        except OSError:
            pass
        else:
            raise AssertionError("a missing CSV was read")


def test_replay_stimulus():
    times = [k * 1e-6 for k in range(11)]
    vin = [3.3] * 11
    iload = [0.1e-3] * 3 + [5e-3] * 8
    breakpoints = bench.replay_stimulus(times, vin, iload, delay=100e-6)
    # held until the delay, then the step from 2 to 3 us, then the last sample
    assert breakpoints[0] == (0.0, 3.3, bench.VREF, 0.1e-3)
    assert breakpoints[1] == (100e-6, 3.3, bench.VREF, 0.1e-3)
    assert breakpoints[2] == (103e-6, 3.3, bench.VREF, 5e-3)
    assert breakpoints[-1] == (110e-6, 3.3, bench.VREF, 5e-3)
    assert len(breakpoints) == 4
    # a VIN ramp keeps a sample every millivolt
    ramp = bench.replay_stimulus(times, [0.01 * k for k in range(11)], [0.0] * 11)
    assert [round(b[1], 3) for b in ramp] == [round(0.01 * k, 3) for k in range(11)]
    assert raises(bench.replay_stimulus, times, vin, iload[:5])
    assert raises(bench.replay_stimulus, [0.0, 1e-6, 1e-6], [3.3, 3.0, 2.0], [0.0, 0.0, 0.0])


def test_sweep_stimulus():
    breakpoints, ends = bench.sweep_stimulus([(2.5, 0.0), (2.6, 1e-3)])
    assert breakpoints[0] == (0.0, 2.5, bench.VREF, 0.0)
    assert ends == [bench.FIRST_HOLD, bench.FIRST_HOLD + bench.EDGE + bench.HOLD]
    times = [b[0] for b in breakpoints]
    assert all(b > a for a, b in zip(times, times[1:]))


if __name__ == "__main__":
    sys.exit(runner.run(globals()))
