#!/usr/bin/env python3
"""Datasheet tables from signoff's spec values, as reStructuredText, and the README's results table."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings_table import escape, simple_table  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout", "schematic", "configured"}
SOURCE_TAG = re.compile(r"\(([^()]*)\)\s*$")
STATISTIC_3SIGMA = re.compile(r"\b3sigma of (\d+) samples\b")
SIMULATED_AS_SCHEMATIC = ": simulated from the SPICE netlist"

README_START = "<!-- results table start -->"
README_END = "<!-- results table end -->"

# design values that scale the budget's terms
VOUT_MV = 1800.0
FB_TO_VOUT = 1.5
VOLT_IN_MV = {"V": 1e3, "mV": 1.0, "uV": 1e-3}

# layout factors of the parts that are not drawn yet
PASS_FACTOR = 4.0
DIVIDER_FACTOR = 1.8
CAP_SPACE_UM = 1.8
CAP_EDGE_UM = 0.6

SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class TableError(Exception):
    pass


# configuration
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")


class Config:
    """Rows, benches and drawn cells of one configuration and all that it includes."""

    def __init__(self, path):
        self.path = str(path)
        top = read_toml(path)
        self.name = top.get("name", Path(path).stem)
        self.rows, self.benches, self.drawn = [], set(), set()
        self.collect(top, path)
        if not self.rows:
            raise TableError(f"{path} holds no [[spec]] row")
        self.by_name = {}
        for row in self.rows:
            if row["name"] in self.by_name:
                raise TableError(f"{path}: row {row['name']} is given twice")
            self.by_name[row["name"]] = row

    def collect(self, config, path):
        includes = config.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            self.collect(read_toml(include), include)

        locked = str(path).endswith(".limits.toml")
        for row in config.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise TableError(f"{path}: a [[spec]] row has no name or figure")
            self.rows.append(dict(row, locked=locked))
        self.benches.update(bench["name"] for bench in config.get("bench", []))

        library = config.get("library", {})
        if library.get("layout"):
            self.drawn.update(library.get("cells", []))
        for cell in config.get("cell", []):
            if cell.get("layout"):
                self.drawn.add(cell["name"])
            else:
                self.drawn.discard(cell["name"])


def source_of(row):
    """E, S, M or L from the tag that closes the row's about text."""
    about = row.get("about", "")
    match = SOURCE_TAG.search(about)
    if not match:
        raise TableError(f"row {row['name']} has no source tag at the end of its about text: {about!r}")
    tag = match.group(1)
    if tag == "drawn core":
        return "L"
    letters = {word for word in re.findall(r"\b([ESM])\b", tag)}
    if not letters or letters - {"E", "S", "M"}:
        raise TableError(f"row {row['name']}: unknown source tag ({tag})")
    for letter in ("M", "E", "S"):
        if letter in letters:
            return letter


# signoff output
def read_values(run_dir, config):
    path = Path(run_dir) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise TableError(f"cannot read {path}: {error}")
    if not records or records[0] != VALUES_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields: {','.join(record)}")
        name, where, text, unit, netlist = record
        row = config.by_name.get(name)
        if row is None:
            raise TableError(f"{path}:{number}: row {name} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: row {name} has the value {text}")
        if unit != row.get("unit", ""):
            raise TableError(f"{path}:{number}: row {name} is in {unit!r} and {config.path} gives {row.get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append({"where": where, "value": value, "netlist": netlist})
    return values


def read_report(run_dir, config):
    path = Path(run_dir) / "report.json"
    try:
        report = json.loads(Path(path).read_text())
        figures = report["figures"]
        spec = report["checks"]["spec"]
        notes, items = spec["notes"], spec["items"]
        name, verdict, version = report["name"], report["verdict"], report["version"]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not a signoff report: {error!r}")
    if name != config.name:
        raise TableError(f"{path} is a run of {name}, not of {config.name}")
    return {"dir": str(run_dir), "figures": figures, "notes": notes, "items": items, "verdict": verdict, "version": version}


def schematic_cells(report):
    """Cells that the run's notes name as simulated from their schematic."""
    cells = set()
    for note in report["notes"]:
        subject, found, _ = note.partition(SIMULATED_AS_SCHEMATIC)
        if found:
            cells.update(token for token in re.split(r", | and ", subject) if token)
    return cells


class Run:
    """One finished sign-off run with the configuration that it ran."""

    def __init__(self, config_path, run_dir):
        self.config = Config(config_path)
        self.report = read_report(run_dir, self.config)
        self.values = read_values(run_dir, self.config)

    def describe(self):
        return f"{self.report['dir']} (signoff {self.report['version']}, verdict {self.report['verdict']})"

    def not_run(self, row):
        return row["name"] not in self.values and bench_of(row) not in self.config.benches


def bench_of(row):
    return row["figure"].split(".", 1)[0]


# figures of one row
def margin(row, value):
    """Distance inside the nearer limit, negative past it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def labelled(row, entries):
    """Where texts as printed, with the bound that signoff records for a 3sigma row."""
    if row.get("statistic") != "3sigma":
        return [entry["where"] for entry in entries]
    groups = {}
    for entry in entries:
        groups.setdefault(entry["where"], []).append(entry["value"])
    for where, group in groups.items():
        if len(group) != 2:
            raise TableError(f"row {row['name']} has {len(group)} values at {where}, not mean - 3 sigma and mean + 3 sigma")
    texts = []
    for entry in entries:
        low, high = sorted(groups[entry["where"]])
        if low == high:
            bound = "mean"
        else:
            bound = "mean + 3 sigma" if entry["value"] == high else "mean - 3 sigma"
        where = entry["where"]
        replaced = STATISTIC_3SIGMA.sub(lambda match: f"{bound} of {match.group(1)} samples", where)
        texts.append(replaced if replaced != where else f"{where}, {bound}")
    return texts


def not_measured(run, row):
    """True where signoff judged the row an error, so that no value of it reached values.csv."""
    items = [item for item in run.report["items"] if item.get("name") == row["name"]]
    return bool(items) and items[0].get("status") == "error"


def without_values(run, row):
    """Why a row has no values: "not run" where its bench is not configured, "not measured" where signoff
    judged it an error. Any other row without values is a broken input."""
    if run.not_run(row):
        return "not run"
    if not_measured(run, row):
        return "not measured"
    raise TableError(f"row {row['name']} has a bench in {run.config.path} but no value in {run.report['dir']}/spec/values.csv")


def summary(run, row):
    """Least, greatest and worst of a row, None when the row was not run, or a mark where it ran and
    signoff judged it an error with no value."""
    entries = run.values.get(row["name"])
    if not entries:
        return None if without_values(run, row) == "not run" else {"not_measured": True}

    figures = [entry["value"] for entry in entries]
    wheres = labelled(row, entries)
    least, greatest = min(figures), max(figures)
    worst_at = ""
    if margin(row, figures[0]) is not None:
        worst = min(range(len(figures)), key=lambda index: margin(row, figures[index]))
        worst_at = wheres[worst] if least != greatest or len(figures) == 1 else f"all {len(figures)} equal"

        recorded = run.report["figures"].get(f"spec.{row['name']}")
        if not isinstance(recorded, (int, float)) or not math.isclose(recorded, figures[worst], rel_tol=1e-9, abs_tol=1e-12):
            raise TableError(f"row {row['name']}: the worst value {figures[worst]:g} differs from the figure {recorded!r} in {run.report['dir']}/report.json")

    check_source(run, row, entries)
    return {"least": least, "greatest": greatest, "worst_at": worst_at}


def check_source(run, row, entries):
    source = source_of(row)
    netlists = {entry["netlist"] for entry in entries}
    allowed = {"E": NETLISTS, "S": {"schematic", "configured"}, "M": NETLISTS, "L": {"layout", "configured"}}[source]
    if netlists - allowed:
        raise TableError(f"row {row['name']} is tagged {source} but ran on the netlist {', '.join(sorted(netlists - allowed))}")
    if source == "E":
        if not run.config.drawn:
            raise TableError(f"row {row['name']} is tagged E but {run.config.path} gives no cell a layout")
        undrawn = run.config.drawn & schematic_cells(run.report)
        if undrawn:
            raise TableError(f"row {row['name']} is tagged E but {', '.join(sorted(undrawn))} ran as schematic")


# text
def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def with_unit(text, unit):
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return with_unit(f"{number(row['min'])} to {number(row['max'])}", unit)
    if "min" in row:
        return with_unit(f"at least {number(row['min'])}", unit)
    if "max" in row:
        return with_unit(f"at most {number(row['max'])}", unit)
    return "none"


def row_label(row):
    label = row["name"]
    if row.get("stretch"):
        label += " (stretch)"
    elif not row["locked"]:
        label += " (project)"
    return label


def markdown_table(header, body):
    def line(record):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in record) + " |"

    return [line(header), "|" + "---|" * len(header)] + [line(record) for record in body]


def sentence_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def generated_by(runs):
    sources = " and ".join(run.describe() for run in runs)
    return f"Generated by scripts/datasheet_tables.py from {sources}. Do not edit."


# electrical
ELECTRICAL_HEADER = ["Row", "Limit", "Least", "Greatest", "Worst at", "Source"]


def electrical_rows(runs):
    body, not_run, missed, unmeasured = [], [], [], []
    for run in runs:
        items = {item.get("name"): item for item in run.report["items"]}
        for row in run.config.rows:
            unit = row.get("unit", "")
            found = summary(run, row)
            if found is None:
                not_run.append(f"{row['name']} (no bench {bench_of(row)} in {run.config.path})")
                body.append([row_label(row), limit_text(row), "not run", "", "", source_of(row)])
                continue
            # signoff judges stretch rows in its notes only
            if not row.get("stretch"):
                item = items.get(row["name"])
                if item is None:
                    raise TableError(f"row {row['name']} is not judged in {run.report['dir']}/report.json")
                if item.get("status") != "pass" and not found.get("not_measured"):
                    missed.append(row["name"])
            if found.get("not_measured"):
                unmeasured.append(row["name"])
                body.append([row_label(row), limit_text(row), "not measured", "", "", source_of(row)])
                continue
            body.append([row_label(row), limit_text(row), with_unit(number(found["least"]), unit),
                         with_unit(number(found["greatest"]), unit), found["worst_at"], source_of(row)])
    return body, not_run, missed, unmeasured


def electrical_notes(runs, missed, unmeasured=()):
    notes = [
        "The worst figure of a row is the one closest to its limit or furthest past it. "
        "Source E means the core (bias, hold, error amplifier, Cc with Rz, reference filter, power-good) extracted from its layout, "
        "S the schematic, M the model and L the drawn geometry. The tags are those of the rows themselves."
    ]
    drawn = sorted(set().union(*(run.config.drawn for run in runs)))
    schematics = sorted(set().union(*(schematic_cells(run.report) for run in runs)))
    if drawn:
        verb = "was" if len(drawn) == 1 else "were"
        ran = f"Every bench ran with the netlists that its configuration sets, so {sentence_list(drawn)} {verb} extracted wherever a bench holds it"
        notes[0] += " " + ran + (f", and {sentence_list(schematics)} were schematics." if schematics else ".")
    sampled = sorted({row["samples"] for run in runs for row in run.config.rows if row.get("samples")})
    if sampled:
        counts = sentence_list([str(count) for count in sampled])
        text = (f"Mismatch rows use {counts} fixed-seed samples. For a row with statistic 3sigma, signoff records two values "
                "at each corner, the mean - 3 sigma and the mean + 3 sigma of its samples (sigma with n - 1), so its least "
                "and greatest figures are such bounds and never single samples. A mismatch row without a statistic "
                "records every sample.")
        notes.append(text)
    if missed:
        notes.append("Rows that missed their limit in this run: " + sentence_list(missed) + ".")
    if unmeasured:
        notes.append("Rows that gave no value in this run, which signoff judges as errors: " + sentence_list(unmeasured) + ".")
    return notes


def write_electrical(runs, out):
    body, not_run, missed, unmeasured = electrical_rows(runs)
    text = [".. " + generated_by(runs), ""]
    text += simple_table(ELECTRICAL_HEADER, body)
    text += [""] + [escape(note) + "\n" for note in electrical_notes(runs, missed, unmeasured)]
    out.write("\n".join(text).rstrip("\n") + "\n")
    return not_run


# corners
CORNERS = ("tt", "slow", "fast")
CORNERS_HEADER = ["Row", "Limit", *CORNERS, "Source"]
CORNER_NAME = re.compile(r"([A-Za-z_]+)\b")


def corner_of(row, where):
    match = CORNER_NAME.match(where)
    if not match or match.group(1) not in CORNERS:
        raise TableError(f"row {row['name']}: {where!r} does not begin with a corner of {', '.join(CORNERS)}")
    return match.group(1)


def corner_worst(row, entries):
    """The worst figure of a row at each corner at which it ran."""
    worst = {}
    for entry in entries:
        corner = corner_of(row, entry["where"])
        held = worst.get(corner)
        if held is None or margin(row, entry["value"]) < margin(row, held):
            worst[corner] = entry["value"]
    return worst


def corner_rows(runs):
    body = []
    for run in runs:
        for row in run.config.rows:
            if not row["locked"]:
                continue
            entries = run.values.get(row["name"])
            if not entries:
                body.append([row_label(row), limit_text(row), without_values(run, row), "", "", source_of(row)])
                continue
            check_source(run, row, entries)
            worst = corner_worst(row, entries)
            unit = row.get("unit", "")
            cells = [with_unit(number(worst[corner]), unit) if corner in worst else "-" for corner in CORNERS]
            body.append([row_label(row), limit_text(row), *cells, source_of(row)])
    return body


def write_corners(runs, out):
    text = [".. " + generated_by(runs), ""]
    text += simple_table(CORNERS_HEADER, corner_rows(runs))
    note = ("Each column gives the row's worst figure at that corner, over the loads, supplies, temperatures and "
            "samples that the row names, and a dash marks a corner at which the row does not run. The corners are "
            "tt (3.3 V, 27 C), slow (ss, 2.2 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives).")
    text += ["", escape(note)]
    out.write("\n".join(text) + "\n")


def readme_block(runs):
    body, not_run, missed, unmeasured = electrical_rows(runs)
    lines = [f"<!-- {generated_by(runs)} -->", ""]
    lines += markdown_table(ELECTRICAL_HEADER, body)
    for note in electrical_notes(runs, missed, unmeasured):
        lines += ["", note]
    return lines, not_run


def rewrite_readme(runs, path):
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines(keepends=True)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")

    stripped = [line.rstrip("\r\n") for line in lines]
    starts = [index for index, line in enumerate(stripped) if line == README_START]
    ends = [index for index, line in enumerate(stripped) if line == README_END]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise TableError(f"{path} needs one line {README_START} and, below it, one line {README_END}")

    block, not_run = readme_block(runs)
    ending = "\r\n" if lines[starts[0]].endswith("\r\n") else "\n"
    middle = [line + ending for line in block] + [ending]
    write_atomic(path, "".join(lines[:starts[0] + 1] + middle + lines[ends[0]:]))
    return not_run


# budget
def row_values(runs, name):
    for run in runs:
        row = run.config.by_name.get(name)
        if row is not None:
            entries = run.values.get(name)
            if not entries:
                raise TableError(f"the budget needs row {name}, which has no value in {run.report['dir']}/spec/values.csv")
            return run, row, entries
    raise TableError(f"the budget needs row {name}, which no configuration has")


def in_unit(row, units):
    unit = row.get("unit", "")
    if unit not in units:
        raise TableError(f"row {row['name']} is in {unit!r}, and the budget reads it in {' or '.join(units)}")
    return units[unit]


def budget_terms(runs):
    terms = []

    def span(row, entries):
        values = [entry["value"] for entry in entries]
        return with_unit(f"{number(min(values))} to {number(max(values))}", row.get("unit", ""))

    def largest_magnitude(run, row, entries):
        wheres = labelled(row, entries)
        index = max(range(len(entries)), key=lambda index: abs(entries[index]["value"]))
        return entries[index]["value"], f"{run.config.name}, {wheres[index]}"

    run, row, entries = row_values(runs, "core_offset")
    scale = in_unit(row, VOLT_IN_MV)
    value, where = largest_magnitude(run, row, entries)
    terms.append(["offset", f"{row['name']}, {span(row, entries)} at FB, times {number(FB_TO_VOUT)}",
                  where, abs(value) * scale * FB_TO_VOUT])

    run, row, entries = row_values(runs, "divider_ratio_error")
    in_unit(row, {"%": 1.0})
    value, where = largest_magnitude(run, row, entries)
    terms.append(["divider ratio", f"{row['name']}, {span(row, entries)} of the ratio", where, abs(value) / 100 * VOUT_MV])

    run, row, entries = row_values(runs, "loop_dc_gain")
    in_unit(row, {"dB": 1.0})
    lowest = min(entries, key=lambda entry: entry["value"])
    terms.append(["loop gain", f"{row['name']}, lowest {number(lowest['value'])} dB",
                  f"{run.config.name}, {lowest['where']}", VOUT_MV / 10 ** (lowest["value"] / 20)])

    for term, name in (("line", "line_regulation"), ("load", "load_regulation")):
        run, row, entries = row_values(runs, name)
        scale = in_unit(row, VOLT_IN_MV)
        value, where = largest_magnitude(run, row, entries)
        terms.append([term, f"{row['name']}, largest {with_unit(number(value), row['unit'])}", where, abs(value) * scale])

    # VOUT at 27 C is vout_typical's, at the same corner, VIN and load, and counts too in case VOUT bows.
    run, row, entries = row_values(runs, "vout_temperature")
    scale = in_unit(row, VOLT_IN_MV)
    typical_run, typical_row, typical_entries = row_values(runs, "vout_typical")
    points = [(entry["value"] * scale, entry["where"]) for entry in entries]
    points += [(entry["value"] * in_unit(typical_row, VOLT_IN_MV), f"{entry['where']} (vout_typical)") for entry in typical_entries]
    low, high = min(points), max(points)
    terms.append(["temperature", f"{row['name']} with vout_typical, {number(low[0] / 1e3)} to {number(high[0] / 1e3)} V",
                  f"{run.config.name}, {low[1]} to {high[1]}", high[0] - low[0]])
    return terms


def simulated_spread(runs):
    spread = []
    for name, pick, sign in (("vout_high", max, 1), ("vout_low", min, -1)):
        run, row, entries = row_values(runs, name)
        scale = in_unit(row, VOLT_IN_MV)
        wheres = labelled(row, entries)
        worst = pick(range(len(entries)), key=lambda index: entries[index]["value"])
        value = entries[worst]["value"]
        spread.append([name, with_unit(number(value), row["unit"]), f"{run.config.name}, {wheres[worst]}",
                       sign * (value * scale - VOUT_MV)])
    return spread


def comparison(linear, rss, spread, samples):
    high, low = spread[0][3], spread[1][3]
    largest = max(high, low)
    if largest <= rss:
        place = "within the root-sum-square"
    elif largest <= linear:
        place = "between the root-sum-square and the linear sum"
    else:
        place = "beyond even the linear sum"
    return (f"The {samples}-sample runs put VOUT {high:.2f} mV above and {low:.2f} mV below 1.8 V at worst, "
            f"which lies {place} of the budget ({rss:.2f} and {linear:.2f} mV).")


def write_budget(runs, out):
    terms = budget_terms(runs)
    errors = [term[3] for term in terms]
    linear = sum(errors)
    rss = math.sqrt(sum(error ** 2 for error in errors))
    spread = simulated_spread(runs)
    samples = sentence_list(sorted({str(row_values(runs, name)[1].get("samples", 1)) for name in ("vout_high", "vout_low")}))

    text = [".. " + generated_by(runs), ""]
    text.append("Each term of the untrimmed VOUT error comes from one simulated row. A mismatch term takes the larger "
                "magnitude of its mean - 3 sigma and mean + 3 sigma, the offset at FB counts 1.5 times at VOUT, the "
                "divider's ratio error counts as a share of 1.8 V, and the loop-gain term is 1.8 V over the lowest DC "
                "loop gain.")
    text.append("")
    body = [[term, figure, run, f"{error:.2f}"] for term, figure, run, error in terms]
    body += [["linear sum", "", "", f"{linear:.2f}"], ["root-sum-square", "", "", f"{rss:.2f}"]]
    text += simple_table(["Term", "Figure", "Run", "VOUT error (mV)"], body)
    text += ["", f"The regulation rows give VOUT itself over line, load and every corner, with {samples} "
             "mismatch samples.", ""]
    text += simple_table(["Row", "Figure", "Run", "From 1.8 V (mV)"], [[a, b, c, f"{d:.2f}"] for a, b, c, d in spread])
    text += ["", escape(comparison(linear, rss, spread, samples))]
    out.write("\n".join(text) + "\n")


# area
def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise TableError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SI_SUFFIX.get(match.group(2) or "", 1.0)


def devices(path, model):
    """(w, l, m) in um of every instance of one model in a netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or model not in words:
            continue
        keys = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            found.append((si_value(keys["w"]) * 1e6, si_value(keys["l"]) * 1e6, int(keys.get("m", "1"))))
        except (KeyError, ValueError) as error:
            raise TableError(f"{path}: cannot read the size of {words[0]}: {error}")
    if not found:
        raise TableError(f"{path} holds no {model}")
    return found


def grid(count):
    rows = int(math.isqrt(count))
    while count % rows:
        rows -= 1
    return rows, count // rows


def write_area(core_run_dir, spice_dir, out):
    report_path = Path(core_run_dir) / "report.json"
    try:
        report = json.loads(report_path.read_text())
        core = report["figures"]["ldo_core.area_um2"]
        describe = f"{core_run_dir} (signoff {report['version']}, verdict {report['verdict']})"
    except OSError as error:
        raise TableError(f"cannot read {report_path}: {error}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{report_path} gives no ldo_core.area_um2: {error!r}")
    if not isinstance(core, (int, float)) or core <= 0:
        raise TableError(f"{report_path}: ldo_core.area_um2 is {core!r}")

    spice = Path(spice_dir)
    passes = devices(spice / "ldo_pass.spice", "sg13_hv_pmos")
    pass_gate = sum(w * l * m for w, l, m in passes)
    pass_text = ", ".join(f"W {number(w)} um, L {number(l)} um" for w, l, _ in passes)

    resistors = devices(spice / "ldo_divider.spice", "rppd")
    divider_body = sum(w * l * m for w, l, m in resistors)
    units = sum(m for _, _, m in resistors)
    sizes = {(w, l) for w, l, _ in resistors}
    divider_text = f"{units} rppd units" + (", {} x {} um".format(*map(number, sizes.pop())) if len(sizes) == 1 else "")

    capacitors = devices(spice / "ldo_cout.spice", "cap_cmim")
    sizes = {(w, l) for w, l, _ in capacitors}
    if len(sizes) != 1:
        raise TableError(f"{spice / 'ldo_cout.spice'}: the cap_cmim units differ in size")
    width, length = sizes.pop()
    count = sum(m for _, _, m in capacitors)
    across, down = grid(count)
    cap_area = ((across * width + (across - 1) * CAP_SPACE_UM + 2 * CAP_EDGE_UM)
                * (down * length + (down - 1) * CAP_SPACE_UM + 2 * CAP_EDGE_UM))

    rest = [
        ["pass device (estimate)", f"{pass_text}, W·L {pass_gate:,.0f} um²", f"{number(PASS_FACTOR)} x W·L", pass_gate * PASS_FACTOR],
        ["divider (estimate)", f"{divider_text}, W·L {divider_body:,.0f} um²", f"{number(DIVIDER_FACTOR)} x W·L", divider_body * DIVIDER_FACTOR],
        ["output capacitor (estimate)", f"{count} cap_cmim {number(width)} x {number(length)} um in {across} x {down}",
         f"{number(CAP_SPACE_UM)} um apart, {number(CAP_EDGE_UM)} um edge", cap_area],
    ]
    total = core + sum(part[3] for part in rest)

    text = [f".. Generated by scripts/datasheet_tables.py from {describe} and {spice}. Do not edit.", ""]
    text.append(f"The drawn core (ldo_core) covers {core:,.0f} um², the area that LVS reports for build/gds/ldo_core.gds. "
                "The pass device, divider and output capacitor are not drawn yet, so their areas below are estimates "
                "from their schematic geometry.")
    text.append("")
    body = [["core (drawn)", "ldo_core", "", f"{core:,.0f}"]]
    body += [[part, geometry, basis, f"{area:,.0f}"] for part, geometry, basis, area in rest]
    body.append(["total (estimate)", "", "", f"{total:,.0f}"])
    text += simple_table(["Part", "Geometry", "Layout factor", "Area (um²)"], body)
    text.append("")
    text.append(f"The pass device is taken at {number(PASS_FACTOR)} times its W·L. The kit's generator places hv fingers of "
                "L 0.4 um about 0.9 um apart, which makes the bare array about 2.5 times its W·L, and its NWell with a tie "
                f"ring adds about half again. The divider is taken at {number(DIVIDER_FACTOR)} times its W·L, as the core's "
                "Rz group of four 2 x 43.5 um rppd units is drawn. The capacitor units are spaced as the generator spaces "
                f"the core's Cc and C_f arrays, {number(CAP_SPACE_UM)} um apart with {number(CAP_EDGE_UM)} um at the edge.")
    out.write("\n".join(text) + "\n")


# output
# model parameters
MODEL_CORNERS = ["tt", "slow", "fast"]
MODEL_PARAMETERS = [
    ("gm1", "first-stage transconductance", "uS", 1e6),
    ("itail", "first-stage saturation current", "uA", 1e6),
    ("cc", "Miller capacitor Cc", "pF", 1e12),
    ("rz", "nulling resistor Rz", "kOhm", 1e-3),
    ("c_core_gate", "core's own gate capacitance", "fF", 1e15),
    ("c_gs", "pass gate to VIN", "pF", 1e12),
    ("c_gd", "pass gate to VOUT", "fF", 1e15),
    ("c2", "output capacitor", "pF", 1e12),
    ("c_out", "other VOUT capacitance", "fF", 1e15),
    ("div_ratio", "divider ratio FB/VOUT", "", 1),
    ("r_div", "divider resistance", "kOhm", 1e-3),
    ("vin_on", "bias turn-on VIN", "V", 1),
    ("rf", "reference filter resistance", "kOhm", 1e-3),
    ("cf", "reference filter capacitance", "pF", 1e12),
]


def read_model_parameters(path):
    """Scalars of a model parameter file (name i j value lines)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    scalars = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(" ")
        if len(fields) != 4:
            raise TableError(f"{path}:{number}: not four fields: {line}")
        try:
            value = float(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {line}")
        if fields[1:3] == ["0", "0"] and fields[0] not in scalars:
            scalars[fields[0]] = value
    return scalars


def write_model(run_dir, out):
    folders = {corner: Path(run_dir) / "spec" / "model" / corner for corner in MODEL_CORNERS}
    parameters = {corner: read_model_parameters(folder / "params.txt") for corner, folder in folders.items()}
    body = []
    for name, meaning, unit, scale in MODEL_PARAMETERS:
        record = [f"{name} ({unit})" if unit else name, meaning]
        for corner in MODEL_CORNERS:
            if name not in parameters[corner]:
                raise TableError(f"{folders[corner]}/params.txt has no {name}")
            record.append(f"{parameters[corner][name] * scale:.4g}")
        body.append(record)
    out.write(f".. Generated by scripts/datasheet_tables.py from the parameter files of the model bench in {run_dir}. Do not edit.\n\n")
    out.write("\n".join(simple_table(["Parameter", "Meaning"] + MODEL_CORNERS, body)) + "\n")


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, newline="")
    os.replace(partial, path)


class Collector:
    def __init__(self):
        self.parts = []

    def write(self, text):
        self.parts.append(text)


def emit(writer, out_path, *args):
    collected = Collector()
    result = writer(*args, collected)
    text = "".join(collected.parts)
    if out_path:
        write_atomic(out_path, text)
    else:
        sys.stdout.write(text)
    return result


def report_not_run(not_run):
    if not_run:
        print("not run: " + "; ".join(not_run), file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("electrical", "corners", "budget", "readme"):
        sub = commands.add_parser(command)
        sub.add_argument("config")
        sub.add_argument("run_dir")
        sub.add_argument("core_config")
        sub.add_argument("core_run_dir")
        if command == "readme":
            sub.add_argument("readme")
        else:
            sub.add_argument("--out")
    sub = commands.add_parser("model")
    sub.add_argument("run_dir")
    sub.add_argument("--out")
    sub = commands.add_parser("area")
    sub.add_argument("core_run_dir")
    sub.add_argument("spice_dir")
    sub.add_argument("--out")
    args = parser.parse_args(argv[1:])

    try:
        if args.command == "area":
            emit(write_area, args.out, args.core_run_dir, args.spice_dir)
            return 0
        if args.command == "model":
            emit(write_model, args.out, args.run_dir)
            return 0
        runs = [Run(args.config, args.run_dir), Run(args.core_config, args.core_run_dir)]
        if args.command == "electrical":
            report_not_run(emit(write_electrical, args.out, runs))
        elif args.command == "corners":
            emit(write_corners, args.out, runs)
        elif args.command == "budget":
            emit(write_budget, args.out, runs)
        else:
            report_not_run(rewrite_readme(runs, args.readme))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
