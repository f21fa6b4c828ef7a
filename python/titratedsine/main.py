# ------------------------------------------------------------------------------
# main.py   whole oscillator at the typical corner
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from .benches import FAILURES, MEASURE_STOP, Journal, measured, trim_macro
from .spice import ROOT, TIMEOUT, Macro, SimulationError, typical_header
from .trim import ATRIM_NOMINAL, BANK_RATIO, FTRIM_MID

CONFIGURATION = "signoff/titratedsine.toml"
EXTRACTED     = "build/extracted/int_pair.spice"


def leaf_cells(root, target):
    """The leaf netlists that the sign-off configuration lists, and the extracted int_pair, as one file."""
    library = tomllib.loads((root / CONFIGURATION).read_text())["library"]
    paths = [root / library["schematic"].format(cell=cell) for cell in library["cells"]]
    missing = [str(path.relative_to(root)) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"no netlist {', '.join(missing)}: run make netlists first")
    if not (root / EXTRACTED).is_file():
        raise SimulationError(f"no netlist {EXTRACTED}: run make extracted first")
    paths.append(root / EXTRACTED)
    text = [f"* leaf cells of {CONFIGURATION}"]
    for path in paths:
        text += [line for line in path.read_text().splitlines() if not re.fullmatch(r"(?i)\s*\.end\s*", line)]
    target.write_text("\n".join(text) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m titratedsine.main",
                                     description="Simulate titratedsine at tt, 1.8 V, 27 C and measure OUT.")
    parser.add_argument("--ftrim", type=int, default=FTRIM_MID, help="frequency code, 0 to 63")
    parser.add_argument("--atrim", type=int, default=ATRIM_NOMINAL, help="amplitude code, 0 to 7")
    parser.add_argument("--trim", action="store_true", help="run the production trim first")
    parser.add_argument("--stop", type=float, default=MEASURE_STOP, help="transient length, s")
    parser.add_argument("--folder", type=Path, help="run folder (default build/main)")
    parser.add_argument("--root", type=Path, default=ROOT, help="project holding spice/, signoff/ and build/xschem/")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds before an ngspice run fails, none by default")
    arguments = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise SimulationError("PDK_ROOT is not set")
        root = arguments.root.resolve()
        folder = (arguments.folder or root / "build/main").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cells = leaf_cells(root, folder / "cells.spice")
        macro = Macro(folder, typical_header(os.environ["PDK_ROOT"]), [cells], root, arguments.timeout)

        if arguments.trim:
            tones = {}
            # Each run takes 10 to 20 s, so every step is printed as it ends.
            journal = Journal(folder / "trim_steps.log", echo=True)
            journal(f"production trim at tt, 1.8 V, 27 C in {folder}")
            result = trim_macro(macro, BANK_RATIO, journal=journal, tones=tones)
            ftrim, atrim = result.ftrim, result.atrim
            found = tones[ftrim, atrim]
        else:
            ftrim, atrim = arguments.ftrim, arguments.atrim
            found = measured(macro, f"main_f{ftrim:02d}_a{atrim}", ftrim, atrim, arguments.stop)
    except FAILURES as error:
        print(f"titratedsine.main: error: {error}", file=sys.stderr)
        return 1

    print(f"ftrim_code        = {ftrim}")
    print(f"atrim_code        = {atrim}")
    print(f"freq_mhz          = {found.frequency / 1e6:.6f}")
    print(f"period_spread_pct = {found.spread_pct:.4f}")
    print(f"amplitude_mv      = {found.peak * 1e3:.2f}")
    print(f"fundamental_mv    = {found.fundamental * 1e3:.2f}")
    print(f"thd_dbc           = {found.thd_dbc:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
