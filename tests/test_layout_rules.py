#!/usr/bin/env python3
"""Tests of scripts/layout_rules.py on small layouts with known answers; run with $PYTHON_EXE."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import traceback

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
MAGIC_SCRIPT = os.path.join(ROOT, "tests", "cases", "lub_magic.tcl")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import rule_layouts as cases  # noqa: E402

FIGURES = ["lub_regions", "lub_worst_um", "lub_violations", "m1_e_violations", "m1_f_violations"] + [
    f"m{n}_{rule}_violations" for n in (2, 3, 4, 5) for rule in ("e", "f")
] + ["tm2_br_violations", "wide_space_violations"]

# Worst distances are bisected to 1 nm on a circle drawn to half a nanometre
TOLERANCE_UM = 0.003


class Failure(Exception):
    pass


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)


def figures(path, *extra):
    result = run(path, *extra)
    if result.returncode != 0:
        raise Failure(f"exit {result.returncode} on {os.path.basename(path)}: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise Failure(f"{os.path.basename(path)} printed no {', '.join(missing)}")
    return found, result.stdout


def expect(found, **wanted):
    for name, value in wanted.items():
        if name == "lub_worst_um":
            if abs(found[name] - value) > TOLERANCE_UM:
                raise Failure(f"lub_worst_um = {found[name]}, drawn answer {value:.4f}")
        elif found[name] != value:
            raise Failure(f"{name} = {found[name]:g}, expected {value}")


def expect_point(text, pattern, x, y, tolerance=0.01):
    for match in re.finditer(pattern + r" \((-?[\d.]+), (-?[\d.]+)\) um", text):
        if abs(float(match.group(1)) - x) <= tolerance and abs(float(match.group(2)) - y) <= tolerance:
            return
    raise Failure(f"no '{pattern}' at ({x}, {y}) in:\n{text}")


def expect_failure(path, *extra):
    result = run(path, *extra)
    if result.returncode == 0:
        raise Failure(f"exit 0 on {os.path.basename(path)}:\n{result.stdout}")
    if "error:" not in result.stderr:
        raise Failure(f"no error message on {os.path.basename(path)}: {result.stderr.strip()}")


# LU.b

def test_lub_violation(folder):
    found, text = figures(cases.lub_violation(folder))
    expect(found, lub_regions=2, lub_violations=1, lub_worst_um=math.hypot(19, 15), wide_space_violations=0)
    expect_point(text, "has its point", 20, 16)
    expect_point(text, "worst point", 20, 16)


def test_lub_clean(folder):
    found, _ = figures(cases.lub_clean(folder))
    expect(found, lub_regions=1, lub_violations=0, lub_worst_um=6.0)


def test_lub_interior_worst(folder):
    found, text = figures(cases.lub_ring(folder))
    expect(found, lub_regions=1, lub_violations=1, lub_worst_um=30.0)
    expect_point(text, "worst point", 0, 0)


def test_lub_nwell_activ_is_no_tie(folder):
    found, _ = figures(cases.lub_nwell_tie(folder))
    expect(found, lub_regions=1, lub_violations=1, lub_worst_um=30.0)


def test_lub_worst_in_both_orders(folder):
    for far_first, far_y in ((True, 11), (False, -11)):
        found, text = figures(cases.lub_order(folder, far_first))
        expect(found, lub_regions=2, lub_violations=0, lub_worst_um=18.0)
        expect_point(text, "worst point", 19, far_y)


def test_lub_without_tie(folder):
    found, text = figures(cases.lub_no_tie(folder))
    expect(found, lub_regions=1, lub_violations=1)
    if found["lub_worst_um"] < 1000:
        raise Failure(f"lub_worst_um = {found['lub_worst_um']} with no tie at all")
    if "no substrate tie" not in text:
        raise Failure("no note on the missing tie")


# Wide-metal spacing

def test_metal2_wide_line(folder):
    found, text = figures(cases.wide_pair(folder, "m2_close", "Metal2", 0.5, 0.23, 0.2, 2.0))
    expect(found, m2_e_violations=1, m2_f_violations=0, wide_space_violations=1)
    expect_point(text, r"M2\.e: space 0\.230 um beside a wide Metal2 line at", 0.615, 2.0)

    found, _ = figures(cases.wide_pair(folder, "m2_far", "Metal2", 0.5, 0.25, 0.2, 2.0))
    expect(found, wide_space_violations=0)


def test_metal2_narrow_lines(folder):
    found, _ = figures(cases.wide_pair(folder, "m2_narrow", "Metal2", 0.3, 0.23, 0.3, 2.0))
    expect(found, wide_space_violations=0)


def test_metal2_parallel_run(folder):
    found, _ = figures(cases.wide_pair(folder, "m2_run_1000", "Metal2", 0.5, 0.23, 0.2, 1.0))
    expect(found, wide_space_violations=0)
    found, _ = figures(cases.wide_pair(folder, "m2_run_1010", "Metal2", 0.5, 0.23, 0.2, 1.01))
    expect(found, m2_e_violations=1, wide_space_violations=1)


def test_two_wide_lines_count_once(folder):
    found, _ = figures(cases.wide_pair(folder, "m2_both_wide", "Metal2", 0.5, 0.23, 0.5, 2.0))
    expect(found, m2_e_violations=1, wide_space_violations=1)


def test_metal1_wide_line(folder):
    found, text = figures(cases.wide_pair(folder, "m1_close", "Metal1", 0.4, 0.2, 0.16, 2.0))
    expect(found, m1_e_violations=1, wide_space_violations=1)
    expect_point(text, r"M1\.e: space 0\.200 um beside a wide Metal1 line at", 0.5, 2.0)

    found, _ = figures(cases.wide_pair(folder, "m1_far", "Metal1", 0.4, 0.23, 0.16, 2.0))
    expect(found, wide_space_violations=0)


def test_every_metal_layer(folder):
    found, _ = figures(cases.wide_every_metal(folder))
    expect(found, m1_e_violations=1, m2_e_violations=1, m3_e_violations=1, m4_e_violations=1,
           m5_e_violations=1, wide_space_violations=5)


def test_ten_micron_rule(folder):
    found, _ = figures(cases.wide_pair(folder, "m3_plate", "Metal3", 12.0, 0.5, 0.5, 12.0))
    expect(found, m3_e_violations=0, m3_f_violations=1, wide_space_violations=1)

    found, _ = figures(cases.wide_pair(folder, "m3_plate_far", "Metal3", 12.0, 0.65, 0.5, 12.0))
    expect(found, wide_space_violations=0)

    found, _ = figures(cases.wide_pair(folder, "m3_plate_short", "Metal3", 12.0, 0.5, 0.5, 9.0))
    expect(found, wide_space_violations=0)


def test_topmetal2_rule(folder):
    found, _ = figures(cases.wide_pair(folder, "tm2_close", "TopMetal2", 6.0, 4.0, 2.5, 55.0))
    expect(found, tm2_br_violations=1, wide_space_violations=1)

    found, _ = figures(cases.wide_pair(folder, "tm2_far", "TopMetal2", 6.0, 5.2, 2.5, 55.0))
    expect(found, wide_space_violations=0)

    found, _ = figures(cases.wide_pair(folder, "tm2_short", "TopMetal2", 6.0, 4.0, 2.5, 45.0))
    expect(found, wide_space_violations=0)


def test_rule_values_match_kit(folder):
    table = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                         "rule_decks", "sg13g2_tech_default.json")
    with open(table) as stream:
        kit = json.load(stream)["drc_rules"]

    spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)

    if script.LUB_LIMIT_UM != kit["LU_b"]:
        raise Failure(f"LU.b limit {script.LUB_LIMIT_UM}, kit {kit['LU_b']}")
    for rule, _, _, width, run, space in script.WIDE_RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule).replace(".", "_")
        if (width, run, space) != (kit[key + "_w"], kit[key + "_cr"], kit[key]):
            raise Failure(f"{rule}: {width}, {run}, {space} against the kit's {key}")


# Inputs that cannot be judged

def test_bad_inputs(folder):
    expect_failure(os.path.join(folder, "missing.gds"))
    expect_failure(cases.garbled(folder))
    expect_failure(cases.no_activ(folder))

    two_tops = cases.two_tops(folder)
    expect_failure(two_tops)
    expect_failure(two_tops, "NOCELL")
    found, _ = figures(two_tops, "FIRST")
    expect(found, lub_regions=1, lub_violations=0, lub_worst_um=4.0)


# A device drawn by the kit's own generator

def test_magic_hv_nmos(folder):
    environment = dict(os.environ, LUB_OUT=folder)
    environment.pop("DISPLAY", None)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, MAGIC_SCRIPT],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment, cwd=folder)
    if result.returncode != 0:
        raise Failure(f"magic exited {result.returncode}: {result.stderr[-2000:]}")

    for distance in (15, 25):
        path = os.path.join(folder, f"lub_tie{distance}.gds")

        # The known answer needs the diffusion at x 0 and the tie's left edge at the distance
        layout = db.Layout()
        layout.read(path)
        activ = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(1, 0))).merged()
        lefts = sorted(round(polygon.bbox().left * layout.dbu, 3) for polygon in activ.each())
        if lefts != [0.0, float(distance)]:
            raise Failure(f"Activ left edges {lefts} in lub_tie{distance}, expected 0 and {distance}")

        found, _ = figures(path)
        expect(found, lub_regions=1, lub_worst_um=float(distance), lub_violations=int(distance > 20))


def main():
    tests = [(name, test) for name, test in globals().items() if name.startswith("test_") and callable(test)]
    passed = failed = 0
    for name, test in tests:
        with tempfile.TemporaryDirectory(prefix="layout_rules_") as folder:
            try:
                test(folder)
            except Exception as error:
                failed += 1
                print(f"FAIL {name[5:]}")
                detail = str(error) if isinstance(error, Failure) else traceback.format_exc()
                print("    " + detail.strip().replace("\n", "\n    "))
            else:
                passed += 1
                print(f"ok   {name[5:]}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not tests else 0


if __name__ == "__main__":
    sys.exit(main())
