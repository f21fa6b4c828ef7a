# ------------------------------------------------------------------------------
# benches.py   trim and held command benches for signoff
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model
from .measure import MeasurementError, frequency_change, largest_magnitude, peak_change, startup_time, tone
from .spice import EDGE, ROOT, TIMEOUT, Macro, SimulationError, retarget_header
from .trim import ATRIM_TABLE, BANK_RATIO, FTRIM_CODES, FTRIM_MID, production_trim

TRIM_VDD      = 1.8
TRIM_TEMP     = 27
MEASURE_STOP  = 16e-6   # s, from .ic near the cycle
HELD_ENABLE   = 2e-6    # s, EN rises here
HELD_STOP     = 40e-6
SETTLED       = 0.01    # largest change of OUT peak between the last two sets of periods
POINT_STOP    = 40e-6   # s, transistor runs that the model is compared with
POINT_SETTLED = 1e-3    # largest change of their frequency between the last two sets of periods
PARALLEL_RUNS = 5       # ngspice runs side by side in the model bench


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, SimulationError, model.ModelError, ValueError, OSError)


def _setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def _number(name):
    try:
        return float(_setting(name))
    except ValueError:
        raise BenchError(f"{name} = {os.environ[name]!r} is not a number") from None


@dataclasses.dataclass(frozen=True)
class Corner:
    """The corner or mismatch sample that a bench runs at, as signoff gives it."""

    header: str             # models, seed, .temp and parameters
    netlist: Path           # leaf cells
    folder: Path            # run folder
    vdd: float
    temp: float
    vmid: float

    @classmethod
    def from_signoff(cls):
        return cls(Path(_setting("SIGNOFF_HEADER")).read_text(), Path(_setting("SIGNOFF_NETLIST")),
                   Path(_setting("SIGNOFF_DIR")), _number("SIGNOFF_VDD"), _number("SIGNOFF_TEMP"),
                   _number("SIGNOFF_VMID"))

    def macro(self, vdd, temp, root=ROOT, timeout=TIMEOUT):
        return Macro(self.folder, retarget_header(self.header, vdd, temp), [self.netlist], root, timeout)


class Journal:
    """Lines about every run, kept in the run folder and, with echo, printed as they come."""

    def __init__(self, path, echo=False):
        self.path = Path(path)
        self.echo = echo
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")

    def __call__(self, line):
        with open(self.path, "a") as stream:
            stream.write(line + "\n")
        if self.echo:
            print(line, flush=True)


# ==============================================================================
# Trim
# ==============================================================================

def measured(macro, name, ftrim, atrim, stop=MEASURE_STOP):
    waveform = macro.transient(name, ftrim, atrim, stop)
    return tone(waveform.time, waveform["v(out)"])


def trim_macro(macro, ratio=BANK_RATIO, table=ATRIM_TABLE, journal=None, tones=None):
    """The production trim on the macro. tones, if given, collects each run's measurement by its codes."""
    def measure(ftrim, atrim):
        name = f"trim_f{ftrim:02d}_a{atrim}"
        found = measured(macro, name, ftrim, atrim)
        if tones is not None:
            tones[ftrim, atrim] = found
        if journal:
            journal(f"FTRIM {ftrim:2d}  ATRIM {atrim}  {found.frequency / 1e6:.6f} MHz  {found.peak * 1e3:.2f} mV  "
                    f"spread {found.spread_pct:.4f} %  THD {found.thd_dbc:.2f} dBc  {macro.seconds[name]:.1f} s")
        return found.frequency, found.peak

    result = production_trim(measure, ratio, table)
    if journal:
        journal(f"trimmed to FTRIM {result.ftrim}  ATRIM {result.atrim}")
    return result


def out_level_mv(found, vmid):
    return (found.level - vmid) * 1e3


def trim_figures(result, tones, vmid):
    """Figures of a trim from its result and the tones of its runs, kept by their codes."""
    final = tones[result.ftrim, result.atrim]
    return {"freq_mhz": result.frequency / 1e6, "ftrim_code": result.ftrim, "atrim_code": result.atrim,
            "peak_nominal_mv": result.peak_nominal * 1e3, "amplitude_mv": result.peak * 1e3,
            "thd_dbc": final.thd_dbc, "h2_dbc": final.h2_dbc, "out_level_mv": out_level_mv(final, vmid)}


def trim_bench(root=ROOT, ratio=BANK_RATIO, timeout=TIMEOUT, corner=None):
    corner = corner or Corner.from_signoff()
    macro = corner.macro(TRIM_VDD, TRIM_TEMP, root, timeout)
    tones = {}
    result = trim_macro(macro, ratio, journal=Journal(corner.folder / "trim_steps.log"), tones=tones)
    return trim_figures(result, tones, corner.vmid)


# ==============================================================================
# Held codes at the point
# ==============================================================================

def held_point(corner, root=ROOT, ratio=BANK_RATIO, timeout=TIMEOUT):
    """Production trim at 1.8 V and 27 C, then start-up from hold at the corner's own supply and temperature.

    Returns the trim, OUT's tone at the point and the bench's figures.
    """
    journal = Journal(corner.folder / "held_steps.log")
    result = trim_macro(corner.macro(TRIM_VDD, TRIM_TEMP, root, timeout), ratio, journal=journal)

    # start-up from hold
    point = corner.macro(corner.vdd, corner.temp, root, timeout)
    waveform = point.transient("held", result.ftrim, result.atrim, HELD_STOP, enable_at=HELD_ENABLE)
    time, out = waveform.time, waveform["v(out)"]
    final = tone(time, out)
    change = peak_change(time, out)
    journal(f"held at {corner.vdd:g} V, {corner.temp:g} C: {final.frequency / 1e6:.6f} MHz  "
            f"{final.peak * 1e3:.2f} mV  THD {final.thd_dbc:.2f} dBc  peak change {change * 100:.3f} %  "
            f"{point.seconds['held']:.1f} s")

    # A start-up still under way by the end would be timed against a low final amplitude.
    if abs(change) > SETTLED:
        raise MeasurementError(f"OUT peak still moves {change * 100:.2f} % between the last two sets of "
                               f"periods at {HELD_STOP * 1e6:g} us")
    startup = startup_time(time, out, HELD_ENABLE + EDGE / 2, final.level, final.peak)

    figures = {"drift_pct": 100 * (final.frequency / result.frequency - 1), "amplitude_mv": final.peak * 1e3,
               "thd_dbc": final.thd_dbc, "h2_dbc": final.h2_dbc, "h3_dbc": final.h3_dbc,
               "startup_us": startup * 1e6, "out_level_mv": out_level_mv(final, corner.vmid)}
    return result, final, figures


def held_bench(root=ROOT, ratio=BANK_RATIO, timeout=TIMEOUT, corner=None):
    result, final, figures = held_point(corner or Corner.from_signoff(), root, ratio, timeout)
    return figures


# ==============================================================================
# Model against the transistors
# ==============================================================================

def model_bench(root=ROOT, ratio=BANK_RATIO, timeout=TIMEOUT):
    header, netlist = Path(_setting("SIGNOFF_HEADER")), Path(_setting("SIGNOFF_NETLIST"))
    folder = Path(_setting("SIGNOFF_DIR"))
    journal = Journal(folder / "model_steps.log")
    vdd, temp, vmid = _number("SIGNOFF_VDD"), _number("SIGNOFF_TEMP"), _number("SIGNOFF_VMID")

    def block(bench, settings=None):
        figures = model.run_block(bench, header, netlist, folder / "blocks", root, timeout, settings)
        journal(f"{bench}: " + "  ".join(f"{name} {value:.6g}" for name, value in figures.items()))
        return figures

    def point(code, atrim):
        name = f"point_f{code:02d}_a{atrim}"
        waveform = corner_macro.transient(name, code, atrim, POINT_STOP)
        time, out = waveform.time, waveform["v(out)"]
        frequency, change = tone(time, out).frequency, frequency_change(time, out)
        journal(f"transistors FTRIM {code:2d}  ATRIM {atrim}  {frequency / 1e6:.6f} MHz  "
                f"frequency change {change * 100:+.4f} %  {corner_macro.seconds[name]:.1f} s")
        if abs(change) > POINT_SETTLED:
            raise MeasurementError(f"{name}: the frequency still moves {change * 100:.3f} % between the last two "
                                   f"sets of periods at {POINT_STOP * 1e6:g} us")
        return frequency

    # Each ngspice run is one thread in its own folder, so the runs that do not
    # wait on each other go side by side.
    corner = Corner.from_signoff()
    corner_macro = corner.macro(vdd, temp, root, timeout)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        bank = pool.submit(block, "bank")
        buffer = pool.submit(block, "buffer_loop")

        # codes from the production trim at 1.8 V and 27 C
        trimmed = trim_macro(corner.macro(TRIM_VDD, TRIM_TEMP, root, timeout), ratio, journal=journal)
        ftrim, atrim = trimmed.ftrim, trimmed.atrim

        # conductor at the trimmed ATRIM, and the transistors at the corner's own supply and temperature
        conductor = pool.submit(block, "conductor", {"atrim": atrim})
        codes = sorted({0, FTRIM_MID, FTRIM_CODES - 1, ftrim})
        points = {code: pool.submit(point, code, atrim) for code in codes}
        values = model.parameters(conductor.result(), bank.result(), buffer.result())
        transistors = {code: future.result() for code, future in points.items()}
    journal("model: " + "  ".join(f"{name} {value:.6g}" for name, value in values.items()))

    # every code on the model
    osdi = root / model.OSDI
    sweep = model.run_model(values, range(FTRIM_CODES), model.SWEEP_STOP, folder / "model", "sweep", vmid, osdi, timeout)
    frequencies = [model.settled_tone(waveform, 8).frequency for waveform in sweep]
    (folder / "model_sweep.csv").write_text("code,frequency_hz\n" + "".join(
        f"{code},{frequency:.9g}\n" for code, frequency in enumerate(frequencies)))
    errors = {code: model.error_pct(frequencies[code], transistors[code]) for code in codes}
    for code in codes:
        journal(f"model FTRIM {code:2d}  {frequencies[code] / 1e6:.6f} MHz  error {errors[code]:+.3f} %")
    monotonic, largest_step = model.trim_steps(frequencies)

    # long spectra at the trimmed codes
    long_run, = model.run_model(values, [ftrim], model.SPECTRUM_STOP, folder / "model", "spectrum", vmid, osdi, timeout)
    spectrum = model.settled_tone(long_run, model.SPECTRUM_RUNS, 50)
    orders = model.harmonic_orders(long_run, model.SPECTRUM_RUNS)

    figures = {"freq_error_pct": largest_magnitude(errors.values()), "monotonic": monotonic,
               "max_trim_step_pct": largest_step, "ftrim_code": ftrim, "atrim_code": atrim}
    for code in codes:
        label = "trimmed" if code == ftrim else f"code{code}"
        figures[f"error_{label}_pct"] = errors[code]
        figures[f"transistor_{label}_mhz"] = transistors[code] / 1e6
        figures[f"model_{label}_mhz"] = frequencies[code] / 1e6
    figures.update({"model_amplitude_mv": spectrum.peak * 1e3, "model_thd_dbc": spectrum.thd_dbc})
    figures.update({f"model_h{order}_dbc": value for order, value in orders.items()})
    return figures


# ==============================================================================
# Command
# ==============================================================================

BENCHES = {"trim": trim_bench, "held": held_bench, "model": model_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m titratedsine.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--root", type=Path, default=ROOT, help="project holding spice/")
    parser.add_argument("--ratio", type=float, default=BANK_RATIO, help="C(32)/dC of the frequency banks")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds before an ngspice run fails, none by default")
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.root, arguments.ratio, arguments.timeout)
        odd = [name for name, value in figures.items() if not math.isfinite(value)]
        if odd:
            raise BenchError(f"{', '.join(odd)} is not a finite number")
    except FAILURES as error:
        print(f"titratedsine.benches {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
