#!/usr/bin/env python3
"""Tests of scripts/model_params.py on synthetic inputs, without ngspice"""

import math
import os
import stat
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_params"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
sys.dont_write_bytecode = True

import model_params as params  # noqa: E402
import runner  # noqa: E402


def raises(function, *arguments):
    try:
        function(*arguments)
    except params.ParameterError:
        return True
    return False


def close(value, expected, relative=1e-6, absolute=0.0):
    return abs(value - expected) <= relative * abs(expected) + absolute


def decade(first, last, per_decade=10):
    count = round(per_decade * math.log10(last / first))
    return [first * 10 ** (k / per_decade) for k in range(count + 1)]


def linspace(first, last, count):
    return [first + (last - first) * k / (count - 1) for k in range(count)]


# wrdata files

def test_read_wrdata():
    data = params.read_wrdata(CASES / "good.txt")
    assert list(data) == ["v-sweep", "v(vin)", "v(gate)"]
    assert data["v(gate)"] == [0.2, 0.25, 0.3]
    assert data["v-sweep"][2] == 2.0


def test_read_wrdata_refuses_bad_files():
    for name in ["missing.txt", "empty.txt", "header_only.txt", "short_row.txt", "not_a_number.txt",
                 "nan.txt", "repeated_column.txt"]:
        assert raises(params.read_wrdata, CASES / name), name


def test_check_output():
    params.check_output("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 35\n", "deck")
    for line in ["Error: no such vector vgate#branch", "doAnalyses: DC:  Timestep too small",
                 "dc simulation(s) aborted", "ERROR: fatal error in ngspice, exit(1)"]:
        assert raises(params.check_output, f"Circuit: * deck\n{line}\n", "deck"), line


def fake_ngspice(folder, text, status):
    """A stand-in for ngspice on PATH that prints text and exits with status."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script.parent)


def test_run_deck_fails_on_errors_and_status():
    saved = os.environ.get("PATH", "")
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "run").mkdir()
        (work / "run" / ".spiceinit").write_text("set num_threads=1\n")
        try:
            os.environ["PATH"] = fake_ngspice(work, "No. of Data Rows : 3", 0) + os.pathsep + saved
            assert "Data Rows" in params.run_deck(work / "run", "good", "* good\n.end\n")
            assert (work / "run" / "good.sp").read_text().startswith("* good")
            assert (work / "run" / "good.log").exists()

            os.environ["PATH"] = fake_ngspice(work, "Error: unknown subckt: ldo_core", 0) + os.pathsep + saved
            assert raises(params.run_deck, work / "run", "broken", "* broken\n.end\n")

            os.environ["PATH"] = fake_ngspice(work, "No. of Data Rows : 3", 1) + os.pathsep + saved
            assert raises(params.run_deck, work / "run", "status", "* status\n.end\n")
        finally:
            os.environ["PATH"] = saved


def test_write_spiceinit():
    saved = os.environ.get("PDK_ROOT")
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        osdi = work / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        osdi.mkdir(parents=True)
        try:
            os.environ["PDK_ROOT"] = str(work / "pdk")
            for name in ["psp103", "psp103_nqs", "r3_cmc"]:
                (osdi / f"{name}.osdi").write_text("")
            assert raises(params.write_spiceinit, work / "run")
            (osdi / "mosvar.osdi").write_text("")
            params.write_spiceinit(work / "run" / "deeper")
            lines = (work / "run" / "deeper" / ".spiceinit").read_text().splitlines()
            assert lines[0] == "set num_threads=1"
            assert lines[1] == "set ng_nomodcheck"
            assert lines[2] == f"osdi '{osdi / 'psp103.osdi'}'"
            assert len([line for line in lines if line.startswith("osdi ")]) == 4
            assert "$PDK_ROOT" not in "".join(lines)
            assert lines[-1] == "optran 1 1 1 1u 100u 0"
        finally:
            if saved is None:
                os.environ.pop("PDK_ROOT", None)
            else:
                os.environ["PDK_ROOT"] = saved


# measures

def test_crossing_of_a_line():
    xs = linspace(0.0, 1.0, 11)
    assert close(params.crossing(xs, [2 * (x - 0.37) for x in xs]), 0.37)
    assert close(params.crossing(xs, [-2 * (x - 0.37) for x in xs]), 0.37)
    assert close(params.crossing(xs, [3 * x for x in xs], 1.2), 0.4)
    assert raises(params.crossing, xs, [x + 1 for x in xs])
    assert raises(params.crossing, xs, [(x - 0.2) * (x - 0.8) for x in xs])


def tanh_stage(fb, null, gm, source, sink):
    """Gate current of a pair whose output saturates at +source and -sink, with slope gm at null."""
    x = fb - null
    limit = source if x > 0 else sink
    return limit * math.tanh(gm * x / limit)


def test_first_stage_on_a_tanh():
    null, gm, source, sink = 1.2013, 110e-6, 10.4e-6, 9.6e-6
    fb = linspace(0.9, 1.5, 1201)
    current = [tanh_stage(f, null, gm, source, sink) for f in fb]
    expected_tail = (source * math.tanh(gm * (1.5 - null) / source) + sink * math.tanh(gm * (null - 0.9) / sink)) / 2
    for order in [1, -1]:
        result = params.first_stage(fb[::order], current[::order])
        assert close(result["null"], null, absolute=1e-7)
        assert close(result["gm"], gm, 1e-3)
        assert close(result["itail"], expected_tail, 1e-9)
        assert result["source"] > 0 > result["sink"]
        assert close(result["source"], source * math.tanh(gm * (1.5 - null) / source), 1e-9)

    # sink and source of other sizes, given the other way round
    swapped = [tanh_stage(f, null, gm, sink, source) for f in fb]
    result = params.first_stage(fb, swapped)
    assert close(result["source"], sink * math.tanh(gm * (1.5 - null) / sink), 1e-9)
    assert close(result["sink"], -source * math.tanh(gm * (null - 0.9) / source), 1e-9)

    # a current that falls with fb is a swapped sign
    assert raises(params.first_stage, fb, [-i for i in current])


def test_stage_values_needs_the_whole_sweep():
    fb = linspace(params.VREF - params.SWING, params.VREF + params.SWING, 1201)
    current = [tanh_stage(f, 1.199, 100e-6, 10e-6, 10e-6) for f in fb]
    result = params.stage_values({"v-sweep": fb, "vgate#branch": current})
    assert close(result["null"], 1.199, absolute=1e-7)
    assert raises(params.stage_values, {"v-sweep": fb[:-1], "vgate#branch": current[:-1]})


def test_invert_transfer():
    # gate of a stage with gain 300 around 1.2 V plus 2 mV, clipped at 0.2 V and 3.3 V
    fb = [1.2 + 0.5e-3 * math.sinh(x / 40) for x in range(-300, 301)]
    gate = [min(max(1.75 + 300 * (f - 1.202), 0.2), 3.3) for f in fb]
    for target in [0.4, 1.0, 1.75, 3.0]:
        assert close(params.invert_transfer(fb, gate, target), 1.202 + (target - 1.75) / 300, absolute=1e-9)
    assert params.invert_transfer(fb, gate, 0.1) == min(fb)
    assert params.invert_transfer(fb, gate, 3.4) == max(fb)
    assert close(params.invert_transfer(fb[::-1], gate[::-1], 1.0), 1.202 - 0.75 / 300, absolute=1e-9)
    falling = list(gate)
    falling[300] -= 0.01
    assert raises(params.invert_transfer, fb, falling, 1.0)


def linear_offset(vsg, vin):
    return 2e-3 - 3e-3 * vsg + 0.4e-3 * vin


def test_vos_table_orientation():
    fb = linspace(0.8, 1.6, 801)
    rows = {}
    for vin in params.grid(params.VOS_VIN):
        # gate level at which fb is at the null: fb - VREF = linear_offset(vin - gate, vin)
        gate = [vin - (f - params.VREF - 2e-3 - 0.4e-3 * vin) / -3e-3 for f in fb]
        rows[vin] = {"fb": fb, "gate": gate}
    table = params.vos_table(rows)
    assert len(table) == params.VOS_VSG[2] and len(table[0]) == params.VOS_VIN[2]
    for i, vsg in enumerate(params.grid(params.VOS_VSG)):
        for j, vin in enumerate(params.grid(params.VOS_VIN)):
            assert close(table[i][j], linear_offset(vsg, vin), absolute=1e-9), (i, j)


def test_transfer_rows_and_swing():
    vin_column, fb_column, gate_column = [], [], []
    for vin in params.grid(params.VOS_VIN):
        for f in linspace(0.8, 1.6, 5):
            vin_column.append(vin)
            fb_column.append(f)
            gate_column.append(vin / 2)
    data = {"v(vin)": vin_column, "v(fb)": fb_column, "v(gate)": gate_column}
    rows = params.transfer_rows(data, 5)
    assert rows[params.VOS_VIN[0]]["fb"] == linspace(0.8, 1.6, 5)
    assert raises(params.transfer_rows, data, 7)
    off_grid = dict(data, **{"v(vin)": [v + 0.03 for v in vin_column]})
    assert raises(params.transfer_rows, off_grid, 5)

    vin = params.grid(params.VOS_VIN)
    low = {"v(vin)": vin, "v(gate)": [0.18 + 0.001 * k for k in range(len(vin))]}
    high = {"v(vin)": vin, "v(gate)": [v - 2e-6 for v in vin]}
    floor, ceiling = params.swing_values(low, high)
    assert close(floor[3], 0.183) and close(ceiling[5], 2e-6, 1e-6)
    assert raises(params.swing_values, high, low)


def test_series_rc():
    resistance, capacitor = 2.79e3, 7.47e-12
    freq = decade(10, 100e6)
    z = [resistance + 1 / (2j * math.pi * f * capacitor) for f in freq]
    r, c = params.series_rc(freq, [v.real for v in z], [v.imag for v in z], 1e3, 10e6)
    assert close(r, resistance) and close(c, capacitor)

    y = [1 / v for v in z]
    z_real, z_imag = params.impedance([v.real for v in y], [v.imag for v in y])
    r, c = params.series_rc(freq, z_real, z_imag, 1e3, 10e6)
    assert close(r, resistance) and close(c, capacitor)

    assert raises(params.series_rc, freq, [v.real for v in z], [-v.imag for v in z], 1e3, 10e6)
    assert raises(params.series_rc, freq, [v.real for v in z], [v.imag for v in z], 1.5e3, 10e6)


def test_port_values_signs():
    freq = decade(10, 100e6)
    cc, rz, c_gate, rf, cf = 7.5e-12, 2.8e3, 0.12e-12, 244e3, 20.4e-12
    y_branch = [1 / (rz + 1 / (2j * math.pi * f * cc)) for f in freq]
    vout = {"frequency": freq, "yr": [y.real for y in y_branch], "yi": [y.imag for y in y_branch]}
    y_gate = [2j * math.pi * f * c_gate + 3e-7 for f in freq]
    gate = {"frequency": freq, "ygr": [y.real for y in y_gate], "ygi": [y.imag for y in y_gate]}
    # v(vref_in)/vref#branch with the branch current flowing out of the port
    ratio = [-(rf + 1 / (2j * math.pi * f * cf)) for f in freq]
    vref = {"frequency": freq, "zr": [z.real for z in ratio], "zi": [z.imag for z in ratio]}
    values = params.port_values(vout, gate, vref)
    assert close(values["cc"], cc) and close(values["rz"], rz)
    assert close(values["c_core_gate"], c_gate)
    assert close(values["rf"], rf) and close(values["cf"], cf)

    flipped = {"frequency": freq, "zr": [-z for z in vref["zr"]], "zi": [-z for z in vref["zi"]]}
    assert raises(params.port_values, vout, gate, flipped)


def test_passive_values_signs():
    freq = decade(100, 10e6)
    omega = [2 * math.pi * f for f in freq]
    c_gs, c_gd, c_drain, c_div, c2 = 1.0e-12, 0.13e-12, 0.17e-12, 11e-15, 100e-12
    op = {"v(dfb)": [1.2], "vdv#branch": [-106e-6], "vpd#branch": [1e-3]}
    gate = {"frequency": freq, "ygg": [w * (c_gs + c_gd) for w in omega], "ydiv": [w * c_div for w in omega],
            "ycout": [w * c2 for w in omega]}
    drain = {"frequency": freq, "ygd": [-w * c_gd for w in omega], "ydd": [w * (c_drain + c_gd) for w in omega]}
    values = params.passive_values(op, gate, drain)
    assert close(values["div_ratio"], 1.2 / 1.8)
    assert close(values["r_div"], 1.8 / 106e-6)
    assert close(values["c_gs"], c_gs) and close(values["c_gd"], c_gd)
    assert close(values["c_pass_drain"], c_drain) and close(values["c_div"], c_div) and close(values["c2"], c2)

    assert raises(params.passive_values, dict(op, **{"vdv#branch": [106e-6]}), gate, drain)
    assert raises(params.passive_values, dict(op, **{"vpd#branch": [-1e-3]}), gate, drain)
    assert raises(params.passive_values, op, gate, dict(drain, ygd=[w * c_gd for w in omega]))


def ramp(vin_on, tau_volts, count=3301):
    """Start node and filtered reference on a ramp: the start node follows VIN up to vin_on and then
    drops to zero, the reference is discharged while it is high and recharges after."""
    vin = linspace(0.0, 3.3, count)
    start = [v if v <= vin_on else 0.0 for v in vin]
    reference = []
    for v in vin:
        if v < 0.7:
            reference.append(1.2)
        elif v <= vin_on:
            reference.append(0.0)
        else:
            reference.append(1.2 * (1 - math.exp(-(v - vin_on) / tau_volts)))
    return vin, start, reference


def test_vin_on_and_charge():
    vin, start, reference = ramp(1.2253, 0.0165)
    step = vin[1] - vin[0]
    k = max(i for i, v in enumerate(vin) if v <= 1.2253)
    expected = vin[k] + step * (start[k] - vin[k] / 2) / (start[k] - vin[k] / 2 + vin[k + 1] / 2)
    assert close(params.vin_on(vin, start), expected, absolute=1e-12)
    assert vin[k] <= params.vin_on(vin, start) <= vin[k + 1]
    assert close(params.charge_start(vin, reference), 1.2253 + 0.0165 * math.log(2), absolute=1e-4)

    data = {"v(vin)": vin, "v(xcore.start)": start, "v(xcore.vref)": reference}
    on, charge = params.ramp_values(data)
    assert 0 <= charge - on < 0.1

    assert raises(params.vin_on, vin, [0.0] * len(vin))
    assert raises(params.vin_on, vin, vin)
    assert raises(params.charge_start, vin, [0.0] * len(vin))
    short = {name: values[:1000] for name, values in data.items()}
    assert raises(params.ramp_values, short)


def pass_columns(function, vsg_values, vsd_values):
    """wrdata columns of the nested pass sweep, VSD inner, with the branch current's sign."""
    columns = {"v-sweep": [], "vsg_v": [], "isd": []}
    for vsg in vsg_values:
        for vsd in vsd_values:
            columns["v-sweep"].append(vsd)
            columns["vsg_v"].append(vsg)
            columns["isd"].append(-function(vsg, vsd))
    return columns


def square_law(vsg, vsd):
    overdrive = max(vsg - 0.5, 0.0)
    return 1e-12 + 8e-3 * overdrive ** 2 * (1 + 0.05 * vsd)


def test_pass_tables_and_interpolation():
    dsg, nsg = params.PASS_VSG[1:]
    dsd, nsd = params.PASS_VSD[1:]
    vsg, vsd = params.grid(params.PASS_VSG), params.grid(params.PASS_VSD)
    table, half = params.pass_tables(pass_columns(square_law, vsg, vsd),
                                     pass_columns(square_law, [v + dsg / 2 for v in vsg[:-1]],
                                                  [v + dsd / 2 for v in vsd[:-1]]))
    assert len(table) == nsg and len(table[0]) == nsd
    assert close(table[100][150], square_law(vsg[100], vsd[150]))
    assert close(params.bilinear(table, params.PASS_VSG, params.PASS_VSD, 1.23, 1.5),
                 square_law(1.23, 1.5), 2e-3)
    assert close(params.vsg_for_current(table, 1.5, 1e-3), 0.5 + math.sqrt(1e-3 / 8e-3 / 1.075), absolute=2e-4)

    # A square law's bilinear error at a half step is K*dsg^2/4 against a gm of 2*K*(VSG - 0.5).
    vsd_half, errors = params.interpolation_errors(table, half, 1.5, -3.2e-3, 2 / 3)
    assert close(vsd_half, 1.49) or close(vsd_half, 1.51)
    j = round((vsd_half - dsd / 2) / dsd)
    for current, vsg_error, vout_error in errors:
        i = max(k for k in range(nsg - 1) if half[k][j] <= current)
        # worst at the lowest of the three half steps checked
        expected = dsg ** 2 / (8 * (vsg[i - 1] + dsg / 2 - 0.5))
        assert close(vsg_error, expected, 1e-4), (current, vsg_error, expected)
        assert close(vout_error, vsg_error * 3.2e-3 * 1.5)

    flipped = pass_columns(lambda a, b: -square_law(a, b), vsg, vsd)
    assert raises(params.pass_tables, flipped, pass_columns(square_law, vsg[:-1], vsd[:-1]))
    shifted = pass_columns(square_law, [v + 0.01 for v in vsg], vsd)
    assert raises(params.pass_tables, shifted, pass_columns(square_law, vsg[:-1], vsd[:-1]))


def test_bilinear_clamps():
    table = [[float(i + 10 * j) for j in range(3)] for i in range(4)]
    assert params.bilinear(table, (0.0, 1.0, 4), (0.0, 1.0, 3), 1.5, 0.5) == 6.5
    assert params.bilinear(table, (0.0, 1.0, 4), (0.0, 1.0, 3), -1.0, 5.0) == 20.0
    assert params.bilinear(table, (0.0, 1.0, 4), (0.0, 1.0, 3), 9.0, -2.0) == 3.0


# parameter file

def full_set():
    scalars = {name: 1.0 + k for k, name in enumerate(params.SCALARS)}
    tables = {"vos": [[0.001 * (i - j) for j in range(3)] for i in range(2)],
              "vg_floor": [[0.18], [0.19]], "vg_ceiling": [[1e-6], [2e-6]],
              "pass_id": [[1e-3, 2e-3], [3e-3, 4e-3]]}
    return scalars, tables


def test_parameter_file_round_trip():
    scalars, tables = full_set()
    text = params.format_params(scalars, tables, ["corner tt"])
    lines = text.splitlines()
    assert lines[0] == "# corner tt"
    assert lines[1] == f"gm1 0 0 {scalars['gm1']:.9e}"
    assert "vos 1 2 -1.000000000e-03" in lines
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "params.txt"
        path.write_text(text)
        values = params.read_params(path)
        assert values[("itail", 0, 0)] == scalars["itail"]
        assert values[("vos", 0, 2)] == -0.002
        assert len(values) == len(params.SCALARS) + 6 + 2 + 2 + 4

        path.write_text(text + "gm1 0 0 1.0e-04\n")
        assert raises(params.read_params, path)
        path.write_text(text + "gm1 0 0\n")
        assert raises(params.read_params, path)
        path.write_text(text + "cf 0 0 twenty\n")
        assert raises(params.read_params, path)


def test_parameter_file_refuses_incomplete_sets():
    scalars, tables = full_set()
    assert raises(params.format_params, {k: v for k, v in scalars.items() if k != "rz"}, tables)
    assert raises(params.format_params, dict(scalars, gain=1.0), tables)
    assert raises(params.format_params, scalars, {k: v for k, v in tables.items() if k != "vg_floor"})
    assert raises(params.format_params, scalars, dict(tables, vos=[[float("nan")]]))


def test_sanity_ranges():
    params.check_range("gm1", 112e-6)
    assert raises(params.check_range, "gm1", 2 * 300e-6)
    assert raises(params.check_range, "cc", -7.5e-12)
    assert raises(params.check_range, "div_ratio", 1.5)


if __name__ == "__main__":
    sys.exit(runner.run(globals()))
