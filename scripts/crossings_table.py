#!/usr/bin/env python3
"""Corner-crossing table from signoff's own verdicts at each crossing, as reStructuredText."""

import json
import re
import sys
import tomllib
from pathlib import Path

USAGE = """usage: crossings_table.py corners CONFIG
       crossings_table.py benches CONFIG
       crossings_table.py table CONFIG RUN_DIR SIM_DIR"""

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ROW_LINE = re.compile(r"^(?:stretch )?row (\S+), (.+?): ")


class CrossingsError(Exception):
    pass


# configuration
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}")


def load_config(path):
    """Corners of the file itself, and the spec rows and benches of it and all it includes."""
    top = read_toml(path)
    crossings = top.get("corner", [])
    if not crossings:
        raise CrossingsError(f"{path} adds no [[corner]]")

    # included rows first, as in signoff's own table
    rows, benches, cells = [], [], []

    def collect(config):
        includes = config.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            collect(read_toml(include))
        rows.extend(config.get("spec", []))
        benches.extend(bench["name"] for bench in config.get("bench", []))
        cells.extend(config.get("library", {}).get("cells", []))
        cells.extend(cell["name"] for cell in config.get("cell", []))

    collect(top)

    if not rows:
        raise CrossingsError(f"{path} holds no [[spec]] row")
    return crossings, rows, benches, cells


def applies(row, corner):
    return "corners" not in row or corner in row["corners"]


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def crossing_benches(crossings, rows, benches):
    wanted = []
    for row in rows:
        bench = bench_of(row)
        if bench in benches and bench not in wanted and any(applies(row, corner["name"]) for corner in crossings):
            wanted.append(bench)
    return wanted


# signoff output
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}")


def read_spec_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingsError(f"{path} has no table")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingsError(f"{path}: not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(lines[0]) != TABLE_HEADER:
        raise CrossingsError(f"{path}: unexpected header: {lines[0]}")
    if set(lines[1]) - set("|-: "):
        raise CrossingsError(f"{path}: no separator line under the header")

    table = []
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise CrossingsError(f"{path}: expected {len(TABLE_HEADER)} cells: {line}")
        table.append(dict(zip(TABLE_HEADER, fields)))
    return table


def read_sim_log(path):
    judged = []
    for line in read_text(path).splitlines():
        if line.startswith(("row ", "stretch row ")):
            match = ROW_LINE.match(line)
            if not match:
                raise CrossingsError(f"{path}: unreadable row line: {line}")
            judged.append(match.groups())
    return judged


def verdict(status):
    if status.startswith("met"):
        word = "pass"
    elif status.startswith(("missed", "not measured")):
        word = "fail"
    else:
        raise CrossingsError(f"unknown status: {status}")
    return word + " (stretch)" if status.endswith("(stretch)") else word


def judged_at(corner, rows, sim_dir):
    """Row name to its line of signoff's table at one crossing.

    The table names rows by their about text, so its lines are paired in order with the row lines of
    the same run's output, and each pair must agree on the status and the text."""
    log = Path(sim_dir) / f"{corner}.log"
    table_path = Path(sim_dir) / corner / "spec" / "table.md"
    judged = read_sim_log(log)
    table = read_spec_table(table_path)
    if len(judged) != len(table):
        raise CrossingsError(f"{log} judges {len(judged)} rows and {table_path} holds {len(table)}")

    by_name = {row["name"]: row for row in rows}
    lines = {}
    for (name, status), line in zip(judged, table):
        if name not in by_name:
            raise CrossingsError(f"{log}: row {name} is not in the configuration")
        if line["Status"] not in (status, status + " (stretch)"):
            raise CrossingsError(f"{corner}: row {name} is {status} in {log} and {line['Status']} in {table_path}")
        if line["Row"] not in (by_name[name].get("about"), name):
            raise CrossingsError(f"{corner}: row {name} does not match the table line {line['Row']}")
        lines[name] = line
    return lines


def run_notes(run_dir, cells):
    """signoff's notes on the netlists and on the benches, from the whole run's report."""
    report_path = Path(run_dir) / "report.json"
    try:
        notes = json.loads(read_text(report_path))["checks"]["spec"]["notes"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CrossingsError(f"{report_path} has no spec notes: {error}")

    netlists, benches = [], []
    for note in notes:
        subject, _, statement = note.partition(": ")
        if not statement:
            continue
        if subject.startswith("bench "):
            found = benches
        elif all(token in cells or re.fullmatch(r"\d+ more", token) for token in re.split(r", | and ", subject)):
            found = netlists
        else:
            continue
        if note not in found:
            found.append(note)
    if not netlists:
        raise CrossingsError(f"{report_path} says nothing about the netlists that were simulated")
    return netlists, benches


# reStructuredText
def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def simple_table(header, body):
    records = [[escape(cell) for cell in record] for record in [header] + body]
    widths = [max(len(record[column]) for record in records) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(record):
        return "  ".join(cell.ljust(width) for cell, width in zip(record, widths)).rstrip()

    return [border, line(records[0]), border] + [line(record) for record in records[1:]] + [border]


def passives(corner):
    kinds = {key: corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    if len(set(kinds.values())) == 1:
        return kinds["res"]
    return ", ".join(f"{key} {kind}" for key, kind in kinds.items())


def sentence_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def worst_at(where, corner):
    if where in ("", corner):
        return ""
    if not where.startswith((corner + " ", corner + ", ")):
        raise CrossingsError(f"the worst of a row at {corner} is placed at {where}")
    return where[len(corner):].lstrip(", ")


def write_table(config_path, run_dir, sim_dir, out):
    crossings, rows, benches, cells = load_config(config_path)
    netlists, bench_notes = run_notes(run_dir, cells)

    results = []
    for corner in crossings:
        name = corner["name"]
        lines = judged_at(name, rows, sim_dir)
        for row in rows:
            if not applies(row, name) or bench_of(row) not in benches:
                continue
            if row["name"] not in lines:
                raise CrossingsError(f"row {row['name']} was not judged at {name}")
            line = lines[row["name"]]
            worst = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] else "none"
            where = worst_at(line["Where"], name)
            results.append([name, row["name"], line["Limit"], worst, where, line["Status"], verdict(line["Status"])])

    names = [corner["name"] for corner in crossings]
    tied = [f"{row['name']} ({', '.join(row['corners'])})" for row in rows if not any(applies(row, n) for n in names)]
    unbuilt = [row["name"] for row in rows if bench_of(row) not in benches and any(applies(row, n) for n in names)]
    failed, stretch_failed = {}, {}
    for result in results:
        if result[-1] == "fail":
            failed.setdefault(result[1], []).append(result[0])
        elif result[-1] == "fail (stretch)":
            stretch_failed.setdefault(result[1], []).append(result[0])

    text = [
        ".. Generated by make crossings with scripts/crossings_table.py from signoff's output. Do not edit.",
        "",
        "Corner crossings",
        "================",
        "",
        "The locked corners put slow transistors with slow passives at the cold end and the lowest VIN, and fast "
        "transistors with fast passives at the hot end and the highest VIN. The crossings below mix those extremes "
        "within the ranges of the specification. Every row that the specification sets at all corners is run once "
        "at each crossing alone (signoff sim with --corner), and each verdict below is the one that signoff gave at that crossing. "
        "The crossings are run by make crossings and never in CI.",
        "",
    ]
    text += simple_table(
        ["Crossing", "MOS", "VIN", "Temperature", "Resistors, capacitors, HBTs"],
        [[c["name"], c.get("process", "tt"), f"{c['vdd']:g} V", f"{c['temp']:g} C", passives(c)] for c in crossings],
    )
    text += ["", "The netlists, as signoff noted them: " + escape("; ".join(netlists)) + "."]
    if bench_notes:
        text += ["", "signoff also noted on the whole run (the locked corners and the crossings together):", ""]
        text += ["- " + escape(note) for note in bench_notes]
    if tied:
        text += ["", "Rows that the specification ties to named corners are not run at the crossings: " + escape(sentence_list(tied)) + "."]
    if unbuilt:
        text += ["", "Rows whose bench does not exist yet are left out: " + escape(sentence_list(unbuilt)) + "."]

    text += ["", "Results", "-------", ""]
    summary = f"{sum(len(where) for where in failed.values())} of {len(results)} rows failed at the crossings"
    if failed:
        summary += ": " + sentence_list([f"{row} ({', '.join(where)})" for row, where in failed.items()])
    text += [escape(summary) + "."]
    if stretch_failed:
        missed = sentence_list([f"{row} ({', '.join(where)})" for row, where in stretch_failed.items()])
        text += ["Stretch rows gate nothing, and these missed: " + escape(missed) + "."]
    text += [""]
    text += simple_table(["Crossing", "Row", "Limit", "Worst", "Worst at", "signoff status", "Verdict"], results)
    out.write("\n".join(text) + "\n")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] in ("corners", "benches"):
            crossings, rows, benches, _ = load_config(argv[2])
            names = [c["name"] for c in crossings] if argv[1] == "corners" else crossing_benches(crossings, rows, benches)
            if not names:
                raise CrossingsError(f"{argv[2]}: no {argv[1]} to run")
            print(" ".join(names))
        elif len(argv) == 5 and argv[1] == "table":
            write_table(*argv[2:], sys.stdout)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except CrossingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
