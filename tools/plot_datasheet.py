#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py   PNG plots of the datasheet
# ------------------------------------------------------------------------------

import argparse
import io
import math
import os
import sys
from pathlib import Path
from time import monotonic

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from titratedsine.benches import FAILURES, SETTLED
from titratedsine.main import leaf_cells
from titratedsine.measure import cycles, harmonic_dbc, harmonics, peak_change, thd_dbc
from titratedsine.spice import ATRIM_BITS, FTRIM_BITS, ROOT, Macro, bits, deck, run_ngspice, typical_header
from titratedsine.waveform import read_wrdata

VECTORS          = ("v(out)", "v(xdut.v1)", "v(xdut.v2)", "v(xdut.vm)")
ENABLE           = 2e-6     # s, EN rises here
STARTUP_STOP     = 60e-6    # s, start-up run, also the spectrum's record
STARTUP_SHOWN    = 30e-6    # s, of the start-up run on its plot
SPECTRUM_PERIODS = 16       # whole periods at the end of the start-up run
OUTSIDE          = 0.15     # V, on both states
OUTSIDE_STOP     = 30e-6    # s
TRANSISTORS      = "transistors, extracted int_pair, tt"
MODEL            = "Verilog-A model"
CORNERS          = ("tt", "slow", "fast")
SWEEP_HEADER     = "code,frequency_hz"
BAND_MHZ         = (0.99, 1.01)
PALETTE          = 64       # colours of each PNG


class PlotError(RuntimeError):
    pass


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots.")
    parser.add_argument("--transistor", action="store_true",
                        help="start-up, spectrum and phase portrait from two transistor runs at tt")
    parser.add_argument("--model", action="store_true", help="frequency against FTRIM code from the model sweeps")
    parser.add_argument("--ftrim", type=int, default=26, help="frequency code of the transistor runs")
    parser.add_argument("--atrim", type=int, default=4, help="amplitude code of the transistor runs")
    parser.add_argument("--sweep", action="append", default=[], metavar="CORNER=PATH",
                        help="model sweep of one corner (tt, slow and fast), a CSV of code,frequency_hz")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/plots", help="run folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    arguments = parser.parse_args()
    if not (arguments.transistor or arguments.model):
        parser.error("choose --transistor, --model or both")
    if arguments.sweep and not arguments.model:
        parser.error("--sweep needs --model")

    try:
        # Sweeps are read ahead of the transistor runs to avoid a minute of simulation before a bad file stops it.
        sweeps = read_sweeps(arguments.sweep) if arguments.model else None
        arguments.doc.mkdir(parents=True, exist_ok=True)
        if arguments.transistor:
            transistor_plots(arguments.folder, arguments.doc, arguments.ftrim, arguments.atrim)
        if arguments.model:
            plot_trim_codes(sweeps, arguments.doc / "trim_codes.png")
    except (PlotError, *FAILURES) as error:
        print(f"plot_datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


# ==============================================================================
# Transistor runs
# ==============================================================================

def transistor_plots(folder, doc, ftrim, atrim):
    bits(ftrim, FTRIM_BITS)
    bits(atrim, ATRIM_BITS)
    if "PDK_ROOT" not in os.environ:
        raise PlotError("PDK_ROOT is not set")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = leaf_cells(ROOT, folder / "cells.spice")
    header = typical_header(os.environ["PDK_ROOT"])
    codes = f"FTRIM {ftrim}, ATRIM {atrim}"

    # runs
    macro = Macro(folder, header, [cells])
    inside = macro.transient("plot_enable", ftrim, atrim, STARTUP_STOP, enable_at=ENABLE, vectors=VECTORS)
    print(f"start-up run, {STARTUP_STOP * 1e6:g} us: {macro.seconds['plot_enable']:.1f} s")
    outside = run_outside(Macro(folder, header + f".param outside={OUTSIDE}\n", [cells]), ftrim, atrim)

    # start-up
    shown = inside.time <= STARTUP_SHOWN
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(inside.time[shown] * 1e6, inside["v(out)"][shown], linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title(f"Start-up from hold, EN at {ENABLE * 1e6:g} us, {codes}\n{TRANSISTORS}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(figure, doc / "startup_tt.png")

    # spectrum
    time, out = inside.time, inside["v(out)"]
    change = peak_change(time, out, SPECTRUM_PERIODS)
    if abs(change) > SETTLED:
        raise PlotError(f"OUT peak still moves {change * 100:.2f} % between the last two sets of "
                        f"{SPECTRUM_PERIODS} periods")
    found = cycles(time, out, SPECTRUM_PERIODS)
    magnitudes = harmonics(time, out, found)
    orders = range(1, len(magnitudes) + 1)
    levels = [harmonic_dbc(magnitudes, order) for order in orders]
    thd = thd_dbc(magnitudes)
    print(f"spectrum over {found.crossings[0] * 1e6:.2f} to {found.crossings[-1] * 1e6:.2f} us, "
          f"{found.frequency / 1e6:.6f} MHz, fundamental {magnitudes[0] * 1e3:.2f} mV, THD {thd:.2f} dBc")
    for order, level in zip(orders, levels):
        print(f"  H{order}  {level:8.2f} dBc")
    plot_spectrum(list(orders), levels, thd, found, codes, doc / "spectrum_tt.png")

    # phase portrait
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for waveform, label in ((inside, "from the hold kick"), (outside, f"from {OUTSIDE * 1e3:.0f} mV on both states")):
        vm = waveform["v(xdut.vm)"]
        axis.plot(1e3 * (waveform["v(xdut.v1)"] - vm), 1e3 * (waveform["v(xdut.v2)"] - vm), linewidth=0.5, label=label)
    axis.set_xlabel("V1 - VM (mV)")
    axis.set_ylabel("V2 - VM (mV)")
    axis.set_aspect("equal")
    axis.set_title(f"Phase portrait, {codes}\n{TRANSISTORS}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.legend(fontsize=8, loc="lower center", ncol=2, frameon=False, handlelength=1.5, columnspacing=1)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, doc / "phase_tt.png", layout=False)


def run_outside(macro, ftrim, atrim):
    """The measuring deck with its .ic moved out to OUTSIDE on both states."""
    header = macro.folder / "plot_outside.header.spice"
    header.write_text(macro.header)
    output = macro.folder / "plot_outside.txt"
    output.unlink(missing_ok=True)
    text = deck("titratedsine plot_outside", [header.resolve(), *macro.includes()], ftrim, atrim, OUTSIDE_STOP,
                output.name, None, VECTORS)
    text = text.replace(".ic v(xdut.v1)={vmid+0.1} v(xdut.v2)={vmid}",
                        ".ic v(xdut.v1)={vmid+outside} v(xdut.v2)={vmid+outside}")
    if "{vmid+outside}" not in text:
        raise PlotError("the measuring deck no longer holds the .ic line that this script moves")
    path = macro.folder / "plot_outside.sp"
    path.write_text(text)
    began = monotonic()
    run_ngspice(path)
    print(f"outside run, {OUTSIDE_STOP * 1e6:g} us: {monotonic() - began:.1f} s")
    return read_wrdata(output, VECTORS, end=OUTSIDE_STOP)


def plot_spectrum(orders, levels, thd, found, codes, path):
    floor = 10 * math.floor(min(level for level in levels if math.isfinite(level)) / 10) - 10
    shown = [max(level, floor) for level in levels]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.vlines(orders, floor, shown, linewidth=2)
    axis.plot(orders, shown, "o", markersize=4)
    for order, level, value in zip(orders[1:], shown[1:], levels[1:]):
        axis.annotate(f"{value:.1f}", (order, level), xytext=(0, 4), textcoords="offset points",
                      ha="center", fontsize=7)
    axis.set_xticks(orders)
    axis.set_xlim(0.4, orders[-1] + 0.6)
    axis.set_ylim(floor, 8)
    axis.set_xlabel("harmonic of OUT")
    axis.set_ylabel("level (dBc)")
    window = f"{found.crossings[0] * 1e6:.0f} to {found.crossings[-1] * 1e6:.0f} us"
    axis.set_title(f"Spectrum, THD {thd:.1f} dBc, last {len(found.crossings) - 1} periods ({window}), {codes}\n"
                   f"{TRANSISTORS}", fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    save(figure, path)


# ==============================================================================
# Model sweeps
# ==============================================================================

def read_sweeps(options):
    paths = {}
    for option in options:
        corner, equals, path = option.partition("=")
        if not equals or not path:
            raise PlotError(f"--sweep {option}: give CORNER=PATH")
        if corner not in CORNERS:
            raise PlotError(f"--sweep {option}: the corner must be one of {', '.join(CORNERS)}")
        if corner in paths:
            raise PlotError(f"--sweep {corner} is given twice")
        paths[corner] = Path(path)
    missing = [corner for corner in CORNERS if corner not in paths]
    if missing:
        raise PlotError(f"no --sweep for {', '.join(missing)}")
    return {corner: read_sweep(paths[corner]) for corner in CORNERS}


def read_sweep(path):
    """Frequency in Hz of every FTRIM code, from a CSV of code,frequency_hz."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: can't be read ({error.strerror})") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != SWEEP_HEADER:
        raise PlotError(f"{path}: the first line must be {SWEEP_HEADER}")

    codes = 2 ** FTRIM_BITS
    frequencies = {}
    for number, line in enumerate(lines[1:], 2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != 2:
            raise PlotError(f"{path}: line {number} is not two fields, a code and a frequency")
        try:
            code, frequency = int(words[0]), float(words[1])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not a code and a frequency") from None
        if not 0 <= code < codes:
            raise PlotError(f"{path}: line {number} has code {code}, outside 0 to {codes - 1}")
        if code in frequencies:
            raise PlotError(f"{path}: code {code} is given twice (line {number})")
        if not math.isfinite(frequency) or frequency <= 0:
            raise PlotError(f"{path}: line {number} has frequency {words[1]}, not a positive number")
        frequencies[code] = frequency
    missing = [str(code) for code in range(codes) if code not in frequencies]
    if missing:
        raise PlotError(f"{path}: no row for code {', '.join(missing)}")
    return [frequencies[code] for code in range(codes)]


def plot_trim_codes(sweeps, path):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.axhspan(*BAND_MHZ, color="0.8", linewidth=0, label=f"{BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz")
    for corner in CORNERS:
        frequencies = sweeps[corner]
        axis.plot(range(len(frequencies)), [value / 1e6 for value in frequencies], "o-", markersize=2.5,
                  linewidth=0.8, label=corner)
    axis.set_xlim(-1, 2 ** FTRIM_BITS)
    axis.set_xticks([*range(0, 2 ** FTRIM_BITS, 8), 2 ** FTRIM_BITS - 1])
    axis.set_xlabel("FTRIM code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency against FTRIM code, {MODEL}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="best")
    save(figure, path)


# ==============================================================================
# Output
# ==============================================================================

def save(figure, path, layout=True):
    """Write a figure as a PNG of PALETTE colours, which keeps each file small."""
    if layout:
        figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    image.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.1f} kB)")


if __name__ == "__main__":
    sys.exit(main())
