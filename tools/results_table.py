#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py   README table of results from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
MODEL_BENCHES = {"model"}


class TableError(RuntimeError):
    pass


def rows_of(configuration):
    """Every [[spec]] row of a configuration and of the files it includes, paths from the project's root."""
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}: run signoff run first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and netlist columns")
        values = {}
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: {line['row']} at {line['where']} has no number") from None
            corner = line["where"].split()[0].rstrip(",")
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["where"], line["netlist"]))
    return values


def margin(value, row):
    """Distance inside the nearer limit, negative outside, scaled by the limit."""
    found = []
    for key, sign in (("min", 1), ("max", -1)):
        if key in row:
            limit = row[key]
            found.append(sign * (value - limit) / (abs(limit) or 1))
    return min(found) if found else math.inf


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def figure_text(entries, row):
    numbers = [value for value, _, _ in entries]
    if row.get("samples") and not row.get("statistic") and len(numbers) > 1:
        return f"{min(numbers):.4g} to {max(numbers):.4g}"
    worst = min(numbers, key=lambda value: margin(value, row))
    return f"{worst:.4g}"


def drawn_cells(configuration):
    data = tomllib.loads(Path(configuration).read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def source(entries, row, drawn):
    """The run calls a netlist schematic while any cell is, so the drawn cells are named here."""
    netlists = {netlist for _, _, netlist in entries}
    if netlists == {"schematic"} and drawn:
        text = f"{', '.join(drawn)} extracted, other blocks schematic"
    else:
        text = ", ".join(sorted(netlists))
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return f"model against transistors ({text})"
    return text


HEADINGS = ("Row", "Limit", "tt", "slow", "fast", "Source", "Bench")


def markdown(rows):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def restructured(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 12 12 12 12 10", ""]
    for cells in [HEADINGS, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table(configuration, values, run, form="markdown"):
    drawn = drawn_cells(configuration)
    rows = []
    for row in rows_of(configuration):
        found = values.get(row["name"])
        if not found:
            raise TableError(f"row {row['name']} has no figure in the run")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        notes = [note for note, key in (("stretch", "stretch"), ("out of reach", "out_of_reach")) if row.get(key)]
        if row.get("samples"):
            notes.append(f"{row['samples']} samples" + (f", {row['statistic']}" if row.get("statistic") else ""))
        name = f"{row['name']}{unit}" + (f", {', '.join(notes)}" if notes else "")
        cells = []
        for corner in CORNERS:
            entries = found.get(corner)
            if not entries:
                cells.append("")
                continue
            text = figure_text(entries, row)
            if min(margin(value, row) for value, _, _ in entries) < 0:
                text += ", missed"
            cells.append(text)
        everything = [entry for entries in found.values() for entry in entries]
        rows.append((name, limit_text(row), *cells, source(everything, row, drawn), row["figure"].split(".")[0]))
    lines = markdown(rows) if form == "markdown" else restructured(rows)
    return "\n".join(lines) + f"\n\nRun: {run}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the README's table of results from a sign-off run.")
    parser.add_argument("--configuration", default="signoff/titratedsine.toml")
    parser.add_argument("--values", default="build/signoff/titratedsine/spec/values.csv")
    parser.add_argument("--run", required=True, help="words that name the run, printed under the table")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.configuration, read_values(arguments.values), arguments.run, arguments.format), end="")
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
