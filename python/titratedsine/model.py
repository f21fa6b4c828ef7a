# ------------------------------------------------------------------------------
# model.py   Verilog-A model parameters, runs and trim sweep
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from .measure import HIGHEST_HARMONIC, MeasurementError, cycles, harmonic_dbc, harmonics, peak_change, tone
from .spice import ROOT, STEP, SimulationError, run_ngspice
from .trim import FTRIM_CODES
from .waveform import read_wrdata

OSDI          = "build/model/titratedsine.osdi"
BLOCKS        = ("conductor", "bank", "buffer_loop")
BITS          = 6
F_REF         = 1e6     # Hz, of every figure taken at 1 MHz
SWEEP_STOP    = 60e-6   # s, from .ic near the cycle
SPECTRUM_STOP = 300e-6
SPECTRUM_RUNS = 200     # whole periods of the long spectra
SETTLED       = 0.002   # largest change of the peak between the last two sets of periods
LEAST_STEP    = 0.5     # of the mean step, the bank's own budget

# "name = number" as the decks echo it, one space each side
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)

# Figures that each block bench must print for the model.
NEEDED = {
    "conductor":   ("g0_us", "inner_g0", "outer_low_g0", "outer_high_g0", "e_minus_mv", "e_plus_mv",
                    "s2_1mhz_deg", "s3_1mhz_deg", "v1_conductance_us", "v1_cap_ff", "v2_conductance_us",
                    "v2_cap_ff", "int1_gm_us", "int1_lag_deg", "int2_gm_us", "int2_lag_deg"),
    "bank":        tuple(f"bank{bank}_bit{bit}_ff" for bank in (1, 2) for bit in range(BITS)),
    "buffer_loop": ("closed_loop_gain",),
}


class ModelError(RuntimeError):
    pass


# ==============================================================================
# Block benches
# ==============================================================================

def figures(text, names, source="the log"):
    """The figures a deck echoed, by name. Each one named must be there once, as a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ModelError(f"{source} prints {name} twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source} prints no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{source} prints {name} = {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source} prints {name} = {found[name]}")
        values[name] = value
    return values


def block_deck(bench, header, netlist, root=ROOT, settings=None):
    """A bench deck of the project with the corner's header and cells after its title line.

    settings gives new values to .param lines of the deck, each of which must
    stand there exactly once.
    """
    path = Path(root) / "benches" / f"{bench}.sp"
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError):
        raise ModelError(f"no bench deck {path}") from None
    body = body.replace("$ROOT", str(Path(root).resolve()))
    for name, value in (settings or {}).items():
        body, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", body)
        if count != 1:
            raise ModelError(f"the {bench} bench holds {count} lines .param {name}, not one")
    return "\n".join([title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', body])


def run_block(bench, header, netlist, folder, root=ROOT, timeout=None, settings=None):
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(block_deck(bench, header, netlist, root, settings))
    return figures(run_ngspice(path, timeout), NEEDED[bench], f"the {bench} bench")


# ==============================================================================
# Parameters
# ==============================================================================

def parameters(conductor, bank, buffer):
    """Model parameters from the block benches at one corner.

    The states' capacitance, the integrators' transconductance and the inner
    slope come from the conductor bench in place at FTRIM 63 and 1 MHz, with
    ATRIM at the code that the model runs, and the bank bench takes each bit
    off.
    """
    g0 = conductor["g0_us"] * 1e-6
    values = {
        "gm1":        conductor["int1_gm_us"] * 1e-6,
        "lag1":       conductor["int1_lag_deg"],
        "gm2":        conductor["int2_gm_us"] * 1e-6,
        "lag2":       conductor["int2_lag_deg"],
        "g22":        conductor["v2_conductance_us"] * 1e-6,
        "g_inner":    conductor["v1_conductance_us"] * 1e-6,
        "g_inner_dc": conductor["inner_g0"] * g0,
        "g_high":     conductor["outer_high_g0"] * g0,
        "g_low":      conductor["outer_low_g0"] * g0,
        "e_high":     conductor["e_plus_mv"] * 1e-3,
        "e_low":      conductor["e_minus_mv"] * 1e-3,
        "lag_clip":   180 - (conductor["s2_1mhz_deg"] + conductor["s3_1mhz_deg"]) / 2,
        "gain_out":   buffer["closed_loop_gain"],
    }
    for state in (1, 2):
        bits = [bank[f"bank{state}_bit{bit}_ff"] * 1e-15 for bit in range(BITS)]
        values[f"c{state}_code0"] = conductor[f"v{state}_cap_ff"] * 1e-15 - sum(bits)
        values.update({f"c{state}_bit{bit}": value for bit, value in enumerate(bits)})

    odd = [name for name, value in values.items() if not math.isfinite(value)]
    if odd:
        raise ModelError(f"model parameter {', '.join(odd)} is not finite")
    for name in ("gm1", "gm2", "c1_code0", "c2_code0", "e_high", "e_low", "gain_out"):
        if values[name] <= 0:
            raise ModelError(f"model parameter {name} = {values[name]:.4g} is not positive")
    for name in ("lag1", "lag2", "lag_clip"):
        if not 0 <= values[name] < 45:
            raise ModelError(f"model parameter {name} = {values[name]:.4g} degrees is outside 0 to 45")
    return values


# ==============================================================================
# Model runs
# ==============================================================================

def model_deck(values, codes, stop, vmid, osdi, outputs):
    """Transients of the model at each code, from both states near the cycle."""
    card = [f"+ {name}={value:.9g}" for name, value in values.items()]
    start = 2.5 * (values["e_high"] + values["e_low"]) / 2
    lines = ["* titratedsine model", ".model behaviour titratedsine_model", *card, "",
             f"vvm vm 0 {vmid:.9g}", "n1 v1 v2 vm out behaviour ftrim=0",
             f".ic v(v1)={vmid + start:.9g} v(v2)={vmid:.9g}", "",
             ".control", f"pre_osdi {Path(osdi).resolve()}", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    for code, output in zip(codes, outputs):
        lines += [f"alter @n1[ftrim] = {code}", f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {output} v(out)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_model(values, codes, stop, folder, name, vmid, osdi, timeout=None):
    """OUT of the model at each code, as waveforms."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}: run make model first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = [f"{name}_{code:02d}.txt" for code in codes]
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(model_deck(values, codes, stop, vmid, osdi, outputs))
    run_ngspice(path, timeout)
    return [read_wrdata(folder / output, ("v(out)",), end=stop) for output in outputs]


def settled_tone(waveform, periods, settle_periods=8):
    """The tone over the last periods, once the peak moves less than SETTLED over the last settle_periods."""
    change = peak_change(waveform.time, waveform["v(out)"], settle_periods)
    if abs(change) > SETTLED:
        raise MeasurementError(f"{waveform.path.name}: the model's OUT peak still moves {change * 100:.2f} %")
    return tone(waveform.time, waveform["v(out)"], periods)


def harmonic_orders(waveform, periods):
    """Each harmonic of OUT from the second to the highest, in dBc, over the last whole periods."""
    time, out = waveform.time, waveform["v(out)"]
    magnitudes = harmonics(time, out, cycles(time, out, periods))
    return {order: harmonic_dbc(magnitudes, order) for order in range(2, HIGHEST_HARMONIC + 1)}


# ==============================================================================
# Figures of the sweep
# ==============================================================================

def trim_steps(frequencies):
    """(monotonic, largest step in %) of a sweep over every code, lowest code first.

    A step counts only when it lowers the frequency by at least half the mean
    step, the bank's own budget. Steps are taken on the period, which is linear
    in the code, so that the budget reads C(k+1) - C(k) of at least half dC at
    both ends of the range alike.
    """
    frequencies = [float(value) for value in frequencies]
    if len(frequencies) != FTRIM_CODES:
        raise ModelError(f"the sweep holds {len(frequencies)} codes, not {FTRIM_CODES}")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise ModelError("a frequency of the sweep is not a positive number")
    periods = [1 / value for value in frequencies]
    mean = (periods[-1] - periods[0]) / (FTRIM_CODES - 1)
    steps = [longer - shorter for shorter, longer in zip(periods, periods[1:])]
    monotonic = mean > 0 and all(step >= LEAST_STEP * mean for step in steps)
    largest = max(100 * (high / low - 1) for high, low in zip(frequencies, frequencies[1:]))
    return int(monotonic), largest


def error_pct(model, transistors):
    if model <= 0 or transistors <= 0:
        raise ModelError("frequencies must be positive")
    return 100 * (model / transistors - 1)
