# ------------------------------------------------------------------------------
# spice.py   testbench decks of the macro and ngspice runs
# ------------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
import time
from pathlib import Path

from .waveform import read_wrdata

ROOT        = Path(__file__).resolve().parents[2]
DESIGN      = ("spice/conductor.spice", "spice/titratedsine.spice")
STEP        = 5e-9      # s, also the largest time step
TIMEOUT     = None      # runs are bounded by signoff's own time-out, not here
EDGE        = 2e-9      # s, of EN and the trim inputs
SOURCE_OHMS = 1e3       # of EN and the trim inputs
FTRIM_BITS  = 6
ATRIM_BITS  = 3

# Settings of signoff's own runs, used where no start-up file is given.
SIMULATOR_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|can't find model|"
                   r"Could not find include file|unknown subckt", re.M)


class SimulationError(RuntimeError):
    pass


# ==============================================================================
# Headers
# ==============================================================================

def retarget_header(text, vdd, temp):
    """A copy of a signoff header at another supply and temperature.

    Only values change, so a mismatch sample keeps its draw.
    """
    text, temps = re.subn(r"(?im)^(\.temp\s+)\S+", lambda match: f"{match[1]}{temp:g}", text)
    text, supplies = re.subn(r"(?im)^(\.param\b.*?\bvdd\s*=\s*)[^\s}]+",
                             lambda match: f"{match[1]}{vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"the header holds {temps} .temp and {supplies} vdd lines, not one of each")
    return text


def typical_header(pdk_root, vdd=1.8, temp=27, vmid=0.9, ibias=10e-6, options="reltol=1e-4"):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no model library at {library}")
    return "\n".join([f".lib {library} tt", f".option seed=1 {options}", f".temp {temp:g}",
                      f".param vdd={vdd:g}", f".param vmid={vmid:g}", f".param ibias={ibias:g}"]) + "\n"


# The kit's files for each process and each level of the passives, as signoff's
# own headers include them. The rescap files call the nominal level typical.
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
PROCESSES   = ("tt", "ss", "ff", "sf", "fs")
PASSIVES    = {"low": "low", "nom": "typical", "high": "high"}


def corner_header(pdk_root, process="tt", res="nom", cap="nom", vdd=1.8, temp=27, vmid=0.9, ibias=10e-6,
                  seed=1, mismatch=False, options="reltol=1e-4"):
    """A header as signoff writes it for a corner, or for the mismatch sample of that seed."""
    if process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
        raise SimulationError(f"no corner {process} with res {res} and cap {cap}")
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    rescap = f"rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", *(f"continuous/{name}.spice" for name in MODEL_FILES),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise SimulationError(f"no model file {', '.join(missing)} in {combined}")

    title = f"* {process} res {res} cap {cap} temp={temp:g} vdd={vdd:g}" + (f" sample {seed}" if mismatch else "")
    lines = [title, f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={seed} {options}", f".temp {temp:g}", f".param vdd={vdd:g}", f".param vmid={vmid:g}",
              f".param ibias={ibias:g}"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Decks
# ==============================================================================

def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def _pins(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def deck(title, includes, ftrim, atrim, stop, output, enable_at=None, vectors=("v(out)",)):
    """A transient of the macro with static codes.

    With enable_at None, EN is high throughout and the states start from .ic
    near the cycle. Otherwise EN is low, holding both states, until enable_at.
    Runs differ only in parameter values, analysis and output, never in
    devices, so a mismatch sample draws the same in each.
    """
    inputs = ["en", *_pins("ftrim", FTRIM_BITS), *_pins("atrim", ATRIM_BITS)]
    levels = dict(zip(inputs[1:], bits(ftrim, FTRIM_BITS) + bits(atrim, ATRIM_BITS)))
    lines = [f"* {title}", *(f'.include "{path}"' for path in includes), ""]

    # codes and enable
    lines += [".param " + " ".join(f"{pin}_code={level}" for pin, level in levels.items())]
    lines += [f".param en_low={0 if enable_at is None else 1} en_time={enable_at or 1e-6:g}", ""]

    # supply, midrail and bias
    lines += ["vdd   vdd  0  {vdd}",
              "vvmid vmid_source  0  {vmid}",
              "rvmid vmid_source  vmid  10k",
              "ibias 0  ibias  {ibias}",
              "rbias ibias  0  10meg",
              "cbias ibias  0  1p", ""]

    # digital inputs through their source resistance
    high = "{vdd*(1-en_low)}"
    lines += [f"ven en_source 0 pwl(0 {high} {{en_time}} {high} {{en_time+{EDGE:g}}} {{vdd}})",
              f"ren en_source en {SOURCE_OHMS:g}"]
    for pin in inputs[1:]:
        level = f"{{vdd*{pin}_code}}"
        lines += [f"v{pin} {pin}_source 0 pwl(0 {level} 1 {level})", f"r{pin} {pin}_source {pin} {SOURCE_OHMS:g}"]
    lines += [""]

    # load
    lines += ["rload out load 10k", "vload load 0 0.9", "cload out 0 20p", ""]

    lines += [f"xdut vdd 0 vmid ibias {' '.join(inputs)} out titratedsine"]
    if enable_at is None:
        lines += [".ic v(xdut.v1)={vmid+0.1} v(xdut.v2)={vmid}"]
    lines += ["", ".control", "set num_threads=1", "option klu", f"save {' '.join(vectors)}",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
# Runs
# ==============================================================================

def run_ngspice(path, timeout=TIMEOUT):
    """Run a deck in its own folder and return the log. Any error raises."""
    path = Path(path)
    log = path.with_suffix(".log")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (path.parent / ".spiceinit").write_text("\n".join(SIMULATOR_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(path.parent)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                  stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {timeout} s on {path}") from None
    except OSError as error:
        raise SimulationError(f"ngspice can't be started: {error}") from None
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"ngspice failed on {path}: {line}; see {log}")
    if done.returncode:
        raise SimulationError(f"ngspice exited with code {done.returncode} on {path}; see {log}")
    return text


@dataclasses.dataclass
class Macro:
    """The macro with its testbench at one corner, sample, supply and temperature."""

    folder: Path
    header: str             # models, .temp and parameters
    netlists: list          # leaf cells
    root: Path = ROOT
    timeout: float = TIMEOUT
    seconds: dict = dataclasses.field(default_factory=dict)     # wall time of each run

    def includes(self):
        design = [self.root / name for name in DESIGN]
        missing = [str(path) for path in design + [Path(path) for path in self.netlists] if not path.is_file()]
        if missing:
            raise SimulationError(f"missing netlist {', '.join(missing)}")
        return [Path(path).resolve() for path in self.netlists] + design

    def transient(self, name, ftrim, atrim, stop, enable_at=None, vectors=("v(out)",)):
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / f"{name}.header.spice"
        header.write_text(self.header)
        output = self.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(deck(f"titratedsine {name}", [header.resolve(), *self.includes()], ftrim, atrim, stop,
                             output.name, enable_at, vectors))
        began = time.monotonic()
        run_ngspice(path, self.timeout)
        self.seconds[name] = time.monotonic() - began
        return read_wrdata(output, vectors, end=stop)
