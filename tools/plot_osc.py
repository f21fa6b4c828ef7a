#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_osc.py   start-up and phase portrait plots at tt
# ------------------------------------------------------------------------------
"""Write doc/startup_tt.png and doc/phase_tt.png from two schematic runs at tt.

Both runs use the trimmed codes given on the command line. The first starts
from hold with EN rising at 2 us, the second from both states 150 mV from VM
with EN high, outside the cycle.
"""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from titratedsine.main import leaf_cells
from titratedsine.spice import ROOT, Macro, typical_header

VECTORS = ("v(out)", "v(xdut.v1)", "v(xdut.v2)", "v(xdut.vm)")
OUTSIDE = 0.15      # V, on both states


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ftrim", type=int, default=26)
    parser.add_argument("--atrim", type=int, default=4)
    arguments = parser.parse_args()

    folder = ROOT / "build/plots"
    folder.mkdir(parents=True, exist_ok=True)
    cells = leaf_cells(ROOT, folder / "cells.spice")
    macro = Macro(folder, typical_header(os.environ["PDK_ROOT"]), [cells])
    inside = macro.transient("plot_enable", arguments.ftrim, arguments.atrim, 30e-6, enable_at=2e-6, vectors=VECTORS)

    # outside start, as the deck gives it but with both states moved out
    outside_macro = Macro(folder, typical_header(os.environ["PDK_ROOT"]) +
                          f".param outside={OUTSIDE}\n", [cells])
    outside = run_outside(outside_macro, arguments.ftrim, arguments.atrim)

    # start-up
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(inside.time * 1e6, inside["v(out)"], linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title(f"Start-up from hold, EN at 2 us, tt, FTRIM {arguments.ftrim}, ATRIM {arguments.atrim}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup_tt.png")

    # phase portrait
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for waveform, label in ((inside, "from the hold kick"), (outside, f"from {OUTSIDE * 1e3:.0f} mV on both states")):
        vm = waveform["v(xdut.vm)"]
        axis.plot(1e3 * (waveform["v(xdut.v1)"] - vm), 1e3 * (waveform["v(xdut.v2)"] - vm), linewidth=0.5, label=label)
    axis.set_xlabel("V1 - VM (mV)")
    axis.set_ylabel("V2 - VM (mV)")
    axis.set_aspect("equal")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Phase portrait, tt", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/phase_tt.png")
    return 0


def run_outside(macro, ftrim, atrim):
    """The measuring deck with its .ic moved out to OUTSIDE on both states."""
    from titratedsine.spice import deck, run_ngspice
    from titratedsine.waveform import read_wrdata

    header = macro.folder / "plot_outside.header.spice"
    header.write_text(macro.header)
    text = deck("titratedsine plot_outside", [header.resolve(), *macro.includes()], ftrim, atrim, 30e-6,
                "plot_outside.txt", None, VECTORS)
    text = text.replace(".ic v(xdut.v1)={vmid+0.1} v(xdut.v2)={vmid}",
                        ".ic v(xdut.v1)={vmid+outside} v(xdut.v2)={vmid+outside}")
    if "{vmid+outside}" not in text:
        raise RuntimeError("the measuring deck no longer holds the .ic line that this script moves")
    path = macro.folder / "plot_outside.sp"
    path.write_text(text)
    run_ngspice(path)
    return read_wrdata(macro.folder / "plot_outside.txt", VECTORS, end=30e-6)


if __name__ == "__main__":
    sys.exit(main())
