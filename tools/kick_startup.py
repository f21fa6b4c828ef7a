#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kick_startup.py   model start-up against the hold kick radius
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from titratedsine.measure import MeasurementError, startup_time
from titratedsine.model import BITS, OSDI, ModelError, model_deck, settled_tone
from titratedsine.spice import ROOT, SimulationError, run_ngspice
from titratedsine.trim import FTRIM_CODES
from titratedsine.waveform import WaveformError, read_wrdata

CORNERS     = ("tt", "slow", "fast")
RADII_UV    = (5000, 2000, 1000, 500, 200, 100, 50, 20, 10, 5, 2)
HOLD        = 5e-3      # V, V1 below VM while EN is low
LIMIT       = 20e-6     # s, start-up limit
STOP        = 80e-6     # s, of each model run
VMID        = 0.9       # V
JOBS        = 3         # ngspice runs side by side
JOURNAL     = "model_steps.log"
MODEL       = "Verilog-A model"

# equilibrium spread over startup_mismatch's 10 samples at tt
SIGMA_V1    = 3.2e-3    # V
SIGMA_V2    = 4.9e-3    # V
CORRELATION = 0.77

# quadrature over the disc
RADIAL_NODES = 64
ANGLES       = 256

PARAMETERS = ("gm1", "lag1", "gm2", "lag2", "g22", "g_inner", "g_inner_dc", "g_high", "g_low", "e_high", "e_low",
              "lag_clip", "gain_out",
              *(f"c{state}_{part}" for state in (1, 2) for part in ("code0", *(f"bit{bit}" for bit in range(BITS)))))

TRIMMED = re.compile(r"^trimmed to FTRIM\s+(\S+)\s+ATRIM\s+(\S+)\s*$", re.M)

KICK = """\
The kick is the distance in (V1, V2) of the held point (VM - 5 mV, VM) from the
part's own equilibrium. Both states are voltages against VM, V(v1, vm) and
V(v2, vm) in the model, so the radius is in volts on both axes. The model holds
no offsets and its equilibrium is VM on both states, so each run starts from
V1 = VM - r and V2 = VM, along V1 as the hold gives, with the integrators'
lagged currents at their held values. EN is released at 0, and the start-up is
the time until OUT's half-cycle envelope reaches 90 % of its final peak."""


class KickError(RuntimeError):
    pass


FAILURES = (KickError, ModelError, MeasurementError, SimulationError, WaveformError, OSError)


@dataclasses.dataclass(frozen=True)
class Law:
    """Start-up = offset + ln(reference / r) / growth, fitted over the runs."""

    offset: float       # s, start-up at the reference radius
    growth: float       # 1/s
    residual: float     # s, largest distance of a run from the law
    reference: float = HOLD

    def startup(self, radius):
        return self.offset + math.log(self.reference / radius) / self.growth

    def radius(self, startup):
        return self.reference * math.exp(-(startup - self.offset) * self.growth)


# ==============================================================================
# Model bench journal
# ==============================================================================

def journal_path(runs, corner, whole=False):
    """The journal that signoff sim ... model --corner CORNER --out RUNS/model_CORNER leaves.

    With whole, RUNS is the folder of a whole signoff run, which keeps every
    corner's model bench under spec/model.
    """
    if whole:
        return Path(runs) / "spec" / "model" / corner / JOURNAL
    return Path(runs) / f"model_{corner}" / "spec" / "model" / corner / JOURNAL


def read_journal(path):
    """(model parameters, trimmed FTRIM) from the model bench's journal at one corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KickError(f"{path}: can't be read ({error.strerror}); run the model bench at this corner first "
                        "(make plots_model)") from None

    # parameters
    lines = [line for line in text.splitlines() if line.startswith("model: ")]
    if len(lines) != 1:
        raise KickError(f"{path}: holds {len(lines)} lines of model parameters, not one")
    words = lines[0].split()[1:]
    if not words or len(words) % 2:
        raise KickError(f"{path}: the model line is not pairs of a name and a value")
    values = {}
    for name, word in zip(words[::2], words[1::2]):
        if name in values:
            raise KickError(f"{path}: the model line gives {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise KickError(f"{path}: the model line gives {name} = {word!r}, not a number") from None
        if not math.isfinite(value):
            raise KickError(f"{path}: the model line gives {name} = {word}")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise KickError(f"{path}: the model line gives no {', '.join(missing)}")
    unknown = [name for name in values if name not in PARAMETERS]
    if unknown:
        raise KickError(f"{path}: the model line gives {', '.join(unknown)}, which the model does not take")

    # trimmed code
    trims = TRIMMED.findall(text)
    if len(trims) != 1:
        raise KickError(f"{path}: holds {len(trims)} trimmed codes, not one")
    try:
        ftrim = int(trims[0][0])
    except ValueError:
        raise KickError(f"{path}: the trimmed FTRIM {trims[0][0]!r} is not a code") from None
    if not 0 <= ftrim < FTRIM_CODES:
        raise KickError(f"{path}: the trimmed FTRIM {ftrim} is outside 0 to {FTRIM_CODES - 1}")
    return values, ftrim


# ==============================================================================
# Model runs
# ==============================================================================

def kick_deck(values, ftrim, radius, stop, osdi, output, vmid=VMID):
    """The model bench's deck with both states held at the kick."""
    text = model_deck(values, [ftrim], stop, vmid, osdi, [output])
    held = f".ic v(v1)={vmid - radius:.12g} v(v2)={vmid:.12g}"
    text, count = re.subn(r"(?m)^\.ic .*$", lambda match: held, text)
    if count != 1:
        raise KickError(f"the model deck holds {count} .ic lines, not the one that this tool moves")
    return text


def run_kick(values, ftrim, radius, folder, osdi, stop=STOP):
    """(start-up in s, final tone) of the model released from a kick of radius r along V1."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"kick_{radius * 1e6:g}uv"
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(kick_deck(values, ftrim, radius, stop, osdi, output.name))
    run_ngspice(path)
    waveform = read_wrdata(output, ("v(out)",), end=stop)
    final = settled_tone(waveform, 8)
    return startup_time(waveform.time, waveform["v(out)"], 0.0, final.level, final.peak), final


# ==============================================================================
# Start-up law and spread
# ==============================================================================

def fit_law(radii, startups, reference=HOLD):
    """Least-squares fit of start-up against ln(reference / r)."""
    radii = np.asarray(radii, dtype=float)
    startups = np.asarray(startups, dtype=float)
    if radii.ndim != 1 or radii.shape != startups.shape:
        raise KickError("the radii and start-up times differ in number")
    if not (np.all(np.isfinite(radii)) and np.all(np.isfinite(startups))):
        raise KickError("a radius or start-up time is not finite")
    if np.any(radii <= 0):
        raise KickError("a radius is not positive")
    if len(np.unique(radii)) < 2:
        raise KickError("the law needs at least two radii")
    spread = np.log(reference / radii)
    slope, offset = np.polyfit(spread, startups, 1)
    if slope <= 0:
        raise KickError("the start-up does not grow as the radius falls")
    residual = float(np.max(np.abs(startups - (offset + slope * spread))))
    return Law(float(offset), float(1 / slope), residual, reference)


def fraction_within(radius, centre, sigma1=SIGMA_V1, sigma2=SIGMA_V2, correlation=CORRELATION,
                    nodes=RADIAL_NODES, angles=ANGLES):
    """Share of a zero-mean bivariate normal that lies within radius of centre.

    Polar quadrature about the centre: Gauss-Legendre in the radius and even
    steps in the angle, which converge fast on a smooth periodic integrand.
    """
    if not (math.isfinite(radius) and radius >= 0):
        raise KickError(f"radius {radius} is not a length")
    if not (sigma1 > 0 and sigma2 > 0 and math.isfinite(sigma1) and math.isfinite(sigma2)):
        raise KickError("each sigma must be positive")
    if not -1 < correlation < 1:
        raise KickError(f"correlation {correlation} is outside -1 to 1")
    roots, weights = np.polynomial.legendre.leggauss(nodes)
    distance = radius * (roots + 1) / 2
    angle = 2 * np.pi * np.arange(angles) / angles
    u = (centre[0] + np.outer(distance, np.cos(angle))) / sigma1
    v = (centre[1] + np.outer(distance, np.sin(angle))) / sigma2
    rest = 1 - correlation ** 2
    density = np.exp(-(u * u - 2 * correlation * u * v + v * v) / (2 * rest))
    density /= 2 * np.pi * sigma1 * sigma2 * math.sqrt(rest)
    ring = density.sum(axis=1) * 2 * np.pi / angles
    return float(np.sum(weights * radius / 2 * distance * ring))


@dataclasses.dataclass(frozen=True)
class Spread:
    """Normal spread of the equilibrium in (V1, V2) about its mean, VM by default."""

    sigma1: float = SIGMA_V1
    sigma2: float = SIGMA_V2
    correlation: float = CORRELATION
    mean1: float = 0.0
    mean2: float = 0.0

    def __post_init__(self):
        if not (self.sigma1 > 0 and self.sigma2 > 0 and math.isfinite(self.sigma1) and math.isfinite(self.sigma2)):
            raise KickError("each sigma of the spread must be positive")
        if not -1 < self.correlation < 1:
            raise KickError(f"correlation {self.correlation} is outside -1 to 1")

    def parts_under(self, radius):
        """Share of parts whose kick from the hold at (-HOLD, 0) is shorter than radius."""
        return fraction_within(radius, (-HOLD - self.mean1, -self.mean2), self.sigma1, self.sigma2,
                               self.correlation)


# ==============================================================================
# Output
# ==============================================================================

def write_table(path, radii, startups, spread):
    rows = ["radius_uv," + ",".join(f"startup_{corner}_us" for corner in startups) + ",parts_under"]
    for index, radius in enumerate(radii):
        times = ",".join(f"{startups[corner][index] * 1e6:.4f}" for corner in startups)
        rows.append(f"{radius * 1e6:g},{times},{spread.parts_under(radius):.4e}")
    path.write_text("\n".join(rows) + "\n")


def write_laws(path, laws, codes, spread):
    rows = ["corner,ftrim,offset_us,us_per_factor_e,largest_residual_us,radius_20us_uv,parts_under"]
    for corner, law in laws.items():
        radius = law.radius(LIMIT)
        rows.append(f"{corner},{codes[corner]},{law.offset * 1e6:.4f},{1e6 / law.growth:.4f},"
                    f"{law.residual * 1e6:.4f},{radius * 1e6:.3f},{spread.parts_under(radius):.4e}")
    path.write_text("\n".join(rows) + "\n")


def summary(radii, startups, laws, codes, peaks, sources, spread):
    lines = [KICK, "", f"Figures from the {MODEL} with the model bench's parameters:"]
    lines += [f"  {corner:<5} FTRIM {codes[corner]:2d}  {sources[corner]}" for corner in laws]
    lines += ["", f"Equilibrium spread, taken at every corner: mean {spread.mean1 * 1e3:.2f} mV on V1 and "
              f"{spread.mean2 * 1e3:.2f} mV on V2 from VM, sigma {spread.sigma1 * 1e3:.2f} mV "
              f"on V1, {spread.sigma2 * 1e3:.2f} mV on V2, correlation {spread.correlation:.2f}. The share of parts "
              "is its density integrated over the disc of each radius about the held point.", ""]

    # start-up table
    lines.append("radius (uV)" + "".join(f"{corner + ' (us)':>12}" for corner in startups) + "   parts under")
    for index, radius in enumerate(radii):
        times = "".join(f"{startups[corner][index] * 1e6:12.2f}" for corner in startups)
        lines.append(f"{radius * 1e6:11g}{times}   {spread.parts_under(radius):11.3g}")

    # laws
    lines += ["", f"start-up = offset + ln({HOLD * 1e3:g} mV / r) / sigma, fitted over the runs", "",
              "corner   OUT peak (mV)   offset (us)   1/sigma (us)   residual (us)   r for 20 us (uV)   parts under"]
    for corner, law in laws.items():
        radius = law.radius(LIMIT)
        outside = "" if min(radii) <= radius <= max(radii) else "   extrapolated"
        lines.append(f"{corner:<6} {peaks[corner] * 1e3:15.1f} {law.offset * 1e6:13.2f} {1e6 / law.growth:14.3f} "
                     f"{law.residual * 1e6:15.3f} {radius * 1e6:18.2f} {spread.parts_under(radius):13.3g}{outside}")
    return "\n".join(lines)


def plot(radii, startups, laws, paths):
    # Loaded here, so that the tests run without matplotlib.
    from plot_datasheet import plt, save

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    microvolts = [radius * 1e6 for radius in radii]
    for corner, times in startups.items():
        line, = axis.plot(microvolts, [value * 1e6 for value in times], "o", markersize=3.5, label=corner)
        shown = np.geomspace(min(radii), max(radii), 50)
        axis.plot(shown * 1e6, [laws[corner].startup(radius) * 1e6 for radius in shown], "-", linewidth=0.8,
                  color=line.get_color())
    axis.axhline(LIMIT * 1e6, color="0.5", linewidth=0.8, linestyle="--", label=f"{LIMIT * 1e6:g} us")
    axis.set_xscale("log")
    axis.set_xlabel("kick radius (uV)")
    axis.set_ylabel("start-up to 90 % (us)")
    axis.set_title(f"Start-up against kick radius, kick along V1, {MODEL}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="best")
    save(figure, paths[0])
    for path in paths[1:]:
        path.write_bytes(paths[0].read_bytes())
        print(f"wrote {path}")


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up of the model against the hold kick radius.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots",
                        help="folder holding model_CORNER, the model bench's runs (make plots_model)")
    parser.add_argument("--whole", action="store_true",
                        help="--runs is a whole signoff run's folder, such as build/signoff/titratedsine")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/kick", help="folder of the runs and results")
    parser.add_argument("--osdi", type=Path, default=ROOT / OSDI, help="compiled model")
    parser.add_argument("--radius", type=float, action="append", metavar="UV",
                        help="kick radius in uV, repeated (default 5000 down to 2)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side")
    parser.add_argument("--sigma-v1", type=float, default=SIGMA_V1 * 1e3, metavar="MV",
                        help="sigma of V1's equilibrium")
    parser.add_argument("--sigma-v2", type=float, default=SIGMA_V2 * 1e3, metavar="MV",
                        help="sigma of V2's equilibrium")
    parser.add_argument("--correlation", type=float, default=CORRELATION, help="of the two equilibria")
    parser.add_argument("--mean-v1", type=float, default=0.0, metavar="MV", help="mean of V1's equilibrium from VM")
    parser.add_argument("--mean-v2", type=float, default=0.0, metavar="MV", help="mean of V2's equilibrium from VM")
    parser.add_argument("--doc", action="store_true", help="also write doc/kick_startup.png")
    arguments = parser.parse_args(argv)
    radii = sorted({value * 1e-6 for value in (arguments.radius or RADII_UV)}, reverse=True)

    began = monotonic()
    try:
        if not arguments.osdi.is_file():
            raise KickError(f"no compiled model {arguments.osdi}: run make model first")
        if arguments.jobs < 1:
            raise KickError("--jobs must be at least 1")
        if any(not (math.isfinite(radius) and radius > 0) for radius in radii):
            raise KickError("every --radius must be a positive number of uV")
        spread = Spread(arguments.sigma_v1 * 1e-3, arguments.sigma_v2 * 1e-3, arguments.correlation,
                        arguments.mean_v1 * 1e-3, arguments.mean_v2 * 1e-3)

        # Every journal is read before the first run, so a missing corner stops it at once.
        sources = {corner: journal_path(arguments.runs, corner, arguments.whole) for corner in CORNERS}
        corners = {corner: read_journal(path) for corner, path in sources.items()}
        codes = {corner: ftrim for corner, (values, ftrim) in corners.items()}

        # runs
        folder = arguments.folder.resolve()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {(corner, radius): pool.submit(run_kick, values, ftrim, radius, folder / corner,
                                                     arguments.osdi.resolve())
                       for corner, (values, ftrim) in corners.items() for radius in radii}
            results = {key: future.result() for key, future in futures.items()}
        startups = {corner: [results[corner, radius][0] for radius in radii] for corner in CORNERS}
        peaks = {corner: results[corner, radii[0]][1].peak for corner in CORNERS}

        # The final peak must not depend on the kick.
        for corner in CORNERS:
            changes = [results[corner, radius][1].peak / peaks[corner] - 1 for radius in radii]
            if max(abs(value) for value in changes) > 1e-3:
                raise KickError(f"{corner}: the final OUT peak differs by {max(changes, key=abs) * 100:+.2f} % "
                                "between kicks")

        laws = {corner: fit_law(radii, startups[corner]) for corner in CORNERS}
        text = summary(radii, startups, laws, codes, peaks, sources, spread)
        write_table(folder / "kick_startup.csv", radii, startups, spread)
        write_laws(folder / "kick_law.csv", laws, codes, spread)
        (folder / "kick_startup.txt").write_text(text + "\n")
        print(text)
        print()
        paths = [folder / "kick_startup.png"] + ([ROOT / "doc/kick_startup.png"] if arguments.doc else [])
        plot(radii, startups, laws, paths)
    except FAILURES as error:
        print(f"kick_startup.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{len(radii) * len(CORNERS)} model runs in {monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
