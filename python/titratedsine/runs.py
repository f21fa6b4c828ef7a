# ------------------------------------------------------------------------------
# runs.py   mismatch and corner-crossing runs outside the sign-off
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .benches import FAILURES, TRIM_TEMP, TRIM_VDD, Corner, Journal, held_point, trim_figures, trim_macro
from .main import leaf_cells
from .spice import ROOT, TIMEOUT, SimulationError, corner_header
from .trim import BANK_RATIO, PEAK_HIGH, PEAK_LOW, TrimRangeError

SEEDS    = "101-130"    # the sign-off run draws seeds 1 to 10
JOBS     = 4            # samples side by side, one ngspice thread each
VMID     = 0.9
IBIAS    = 10e-6


@dataclasses.dataclass(frozen=True)
class Crossing:
    process: str
    passives: str           # res and cap at the same level
    vdd: float
    temp: float


CROSSINGS = {
    "ff_high_1v62_0c":  Crossing("ff", "high", 1.62, 0),
    "ff_high_1v98_70c": Crossing("ff", "high", 1.98, 70),
    "ss_low_1v62_0c":   Crossing("ss", "low",  1.62, 0),
    "ss_low_1v98_70c":  Crossing("ss", "low",  1.98, 70),
}

MISMATCH_COLUMNS = ("seed", "status", "freq_mhz", "ftrim_code", "atrim_code", "peak_nominal_mv", "amplitude_mv",
                    "thd_dbc", "h2_dbc", "out_level_mv", "seconds", "error")
CROSSING_COLUMNS = ("crossing", "status", "ftrim_code", "atrim_code", "peak_nominal_mv", "freq_mhz", "amplitude_mv",
                    "thd_dbc", "drift_pct", "seconds", "error")


class RunError(RuntimeError):
    pass


# ==============================================================================
# Options
# ==============================================================================

def seed_list(text):
    """Seeds from a list of numbers and ranges, such as 101-130 or 101,105,110-112."""
    seeds = []
    for part in text.split(","):
        found = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not found:
            raise argparse.ArgumentTypeError(f"{part.strip()!r} is not a seed or a range of seeds")
        first, last = int(found[1]), int(found[2] or found[1])
        if last < first:
            raise argparse.ArgumentTypeError(f"the range {part.strip()} runs backwards")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"{text} names a seed twice")
    return seeds


def crossing_list(text):
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        raise argparse.ArgumentTypeError(f"no crossing {', '.join(unknown)}; there are {', '.join(CROSSINGS)}")
    return names


def _positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("needs one or more")
    return value


# ==============================================================================
# Rows and summary
# ==============================================================================

def _failed(row, error):
    """Status and message of a part that the trim refused or that could not be simulated or measured."""
    row["status"] = "refused" if isinstance(error, TrimRangeError) else "failed"
    row["error"] = str(error) if isinstance(error, FAILURES) else f"{type(error).__name__}: {error}"
    return row


def summary(rows, low=PEAK_LOW, high=PEAK_HIGH):
    """Spread of the peak at ATRIM 4 and the count of parts whose verified peak lies outside the window."""
    nominal = [row["peak_nominal_mv"] for row in rows if "peak_nominal_mv" in row]
    verified = [row["amplitude_mv"] for row in rows if "amplitude_mv" in row]
    figures = {"parts": len(rows), "trimmed": sum(row["status"] == "trimmed" for row in rows),
               "refused": sum(row["status"] == "refused" for row in rows),
               "failed": sum(row["status"] == "failed" for row in rows),
               "outside_window": sum(not low * 1e3 <= value <= high * 1e3 for value in verified),
               "peak_nominal_count": len(nominal), "peak_nominal_mean_mv": math.nan,
               "peak_nominal_sigma_mv": math.nan, "peak_nominal_sigma_over_mean": math.nan}
    if nominal:
        figures["peak_nominal_mean_mv"] = statistics.fmean(nominal)
    if len(nominal) > 1:
        figures["peak_nominal_sigma_mv"] = statistics.stdev(nominal)
        figures["peak_nominal_sigma_over_mean"] = figures["peak_nominal_sigma_mv"] / figures["peak_nominal_mean_mv"]
    return figures


def _text(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return "" if value is None else str(value)


def write_table(path, rows, columns):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_text(row.get(column)) for column in columns])


def print_table(rows, columns):
    shown = [column for column in columns if column != "error"]
    cells = [[_text(row.get(column)) or "-" for column in shown] for row in rows]
    widths = [max(len(column), *(len(line[index]) for line in cells)) for index, column in enumerate(shown)]
    print("  ".join(column.rjust(width) for column, width in zip(shown, widths)))
    for line in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))
    for row in rows:
        if row.get("error"):
            print(f"{row[columns[0]]}: {row['error']}")


# ==============================================================================
# Runs
# ==============================================================================

def mismatch_sample(seed, cells, folder, root, ratio, timeout):
    """Production trim of one mismatch sample at tt, 1.8 V and 27 C."""
    row, began, tones = {"seed": seed}, time.monotonic(), {}
    try:
        header = corner_header(os.environ["PDK_ROOT"], vdd=TRIM_VDD, temp=TRIM_TEMP, vmid=VMID, ibias=IBIAS,
                               seed=seed, mismatch=True)
        corner = Corner(header, cells, folder, TRIM_VDD, TRIM_TEMP, VMID)
        result = trim_macro(corner.macro(TRIM_VDD, TRIM_TEMP, root, timeout), ratio,
                            journal=Journal(folder / "trim_steps.log"), tones=tones)
        row.update(trim_figures(result, tones, VMID), status="trimmed")
    except Exception as error:
        if isinstance(error, TrimRangeError) and error.result is not None:
            row.update(trim_figures(error.result, tones, VMID))
        _failed(row, error)
    row["seconds"] = time.monotonic() - began
    return row


def crossing_sample(name, cells, folder, root, ratio, timeout):
    """The held bench's procedure at one crossing, on nominal devices."""
    crossing = CROSSINGS[name]
    row, began = {"crossing": name}, time.monotonic()
    try:
        header = corner_header(os.environ["PDK_ROOT"], crossing.process, crossing.passives, crossing.passives,
                               crossing.vdd, crossing.temp, VMID, IBIAS)
        corner = Corner(header, cells, folder, crossing.vdd, crossing.temp, VMID)
        result, final, figures = held_point(corner, root, ratio, timeout)
        row.update(ftrim_code=result.ftrim, atrim_code=result.atrim, peak_nominal_mv=result.peak_nominal * 1e3,
                   freq_mhz=final.frequency / 1e6, amplitude_mv=figures["amplitude_mv"],
                   thd_dbc=figures["thd_dbc"], drift_pct=figures["drift_pct"], status="measured")
    except Exception as error:
        if isinstance(error, TrimRangeError) and error.result is not None:
            row.update(ftrim_code=error.result.ftrim, atrim_code=error.result.atrim,
                       peak_nominal_mv=error.result.peak_nominal * 1e3)
        _failed(row, error)
    row["seconds"] = time.monotonic() - began
    return row


def run_all(run, names, folder_of, cells, arguments, label):
    """Every sample in its own folder, jobs at a time, each printed as it ends. Rows come back in order."""
    rows = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run, name, cells, folder_of(name), arguments.root, arguments.ratio,
                               arguments.timeout): name for name in names}
        for future in as_completed(futures):
            row = future.result()
            rows[futures[future]] = row
            print(f"{label} {futures[future]}: {row['status']} in {row['seconds']:.0f} s", flush=True)
    return [rows[name] for name in names]


def _prepare(arguments, default):
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    root = arguments.root.resolve()
    folder = (arguments.folder or root / default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, leaf_cells(root, folder / "cells.spice")


def mismatch(arguments):
    folder, cells = _prepare(arguments, "build/mismatch")
    print(f"production trim at tt, {TRIM_VDD:g} V, {TRIM_TEMP:g} C on {len(arguments.seeds)} mismatch samples "
          f"in {folder}, {arguments.jobs} at a time", flush=True)
    began = time.monotonic()
    rows = run_all(mismatch_sample, arguments.seeds, lambda seed: folder / f"seed_{seed:03d}", cells, arguments,
                   "seed")
    write_table(folder / "mismatch.csv", rows, MISMATCH_COLUMNS)
    figures = summary(rows)
    write_table(folder / "summary.csv", [{"name": name, "value": value} for name, value in figures.items()],
                ("name", "value"))

    print()
    print_table(rows, MISMATCH_COLUMNS)
    print()
    print(f"parts             {figures['parts']}  ({figures['trimmed']} trimmed, {figures['refused']} refused, "
          f"{figures['failed']} failed)")
    print(f"peak at ATRIM 4   mean {figures['peak_nominal_mean_mv']:.2f} mV  "
          f"sigma {figures['peak_nominal_sigma_mv']:.2f} mV  "
          f"sigma/mean {figures['peak_nominal_sigma_over_mean'] * 100:.2f} %  "
          f"over {figures['peak_nominal_count']} parts")
    print(f"outside window    {figures['outside_window']} parts outside {PEAK_LOW * 1e3:g} to {PEAK_HIGH * 1e3:g} mV "
          f"at the final codes")
    print(f"tables            {folder / 'mismatch.csv'}, {folder / 'summary.csv'}")
    print(f"wall time         {time.monotonic() - began:.0f} s")
    return 1 if figures["failed"] else 0


def crossings(arguments):
    folder, cells = _prepare(arguments, "build/crossings")
    print(f"held procedure at {len(arguments.crossings)} crossings in {folder}, {arguments.jobs} at a time",
          flush=True)
    began = time.monotonic()
    rows = run_all(crossing_sample, arguments.crossings, lambda name: folder / name, cells, arguments, "crossing")
    write_table(folder / "crossings.csv", rows, CROSSING_COLUMNS)

    print()
    print_table(rows, CROSSING_COLUMNS)
    print()
    print(f"table             {folder / 'crossings.csv'}")
    print(f"wall time         {time.monotonic() - began:.0f} s")
    return 1 if any(row["status"] == "failed" for row in rows) else 0


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m titratedsine.runs",
                                     description="Runs of the macro that the sign-off does not make.")
    commands = parser.add_subparsers(dest="command", required=True)
    sampled = commands.add_parser("mismatch", help="production trim on mismatch samples at tt, 1.8 V, 27 C")
    sampled.add_argument("--seeds", type=seed_list, default=seed_list(SEEDS), help=f"seeds, default {SEEDS}")
    crossed = commands.add_parser("crossings", help="trim at 1.8 V and 27 C, then the held point, at each crossing")
    crossed.add_argument("--crossings", type=crossing_list, default=list(CROSSINGS),
                         help=f"comma-separated, default all of {', '.join(CROSSINGS)}")
    for command in (sampled, crossed):
        command.add_argument("--jobs", type=_positive, default=JOBS, help=f"samples side by side, default {JOBS}")
        command.add_argument("--folder", type=Path, help="parent of the run folders (default build/mismatch "
                                                         "or build/crossings)")
        command.add_argument("--root", type=Path, default=ROOT, help="project holding spice/, signoff/ and build/")
        command.add_argument("--ratio", type=float, default=BANK_RATIO, help="C(32)/dC of the frequency banks")
        command.add_argument("--timeout", type=float, default=TIMEOUT,
                             help="seconds before an ngspice run fails, none by default")
    arguments = parser.parse_args(argv)

    try:
        return {"mismatch": mismatch, "crossings": crossings}[arguments.command](arguments)
    except (RunError, SimulationError, OSError) as error:
        print(f"titratedsine.runs {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
