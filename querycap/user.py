"""The user's flow: trim the die once at the tester's conditions, then measure elements with its coefficients.

`make trim` and `make measure` run the two commands below as command benches of
user/querycap.toml, through `signoff sim`, which assembles the cells (qc_int1 extracted):

    python3 -m querycap.user trim       the trim of querycap.trim on transistor conversions, the
                                        same as the convert bench's; writes BASE, gain, offset and
                                        the chopped mode's offset, with the identity of the
                                        netlists that it ran
    python3 -m querycap.user measure    one conversion of the element with those coefficients,
                                        chopped where QUERYCAP_CHOP is 1

    python3 -m querycap.user measure --check
                                        the checks that need no sign-off, before it starts

Both read the coefficient file's path from QUERYCAP_COEFFICIENTS, and measure reads the element
from QUERYCAP_CX, _CP1, _CP2 (pF), _RX (GOhm), _LEN (cycles) and _CHOP (0 or 1). Every check of the arguments,
the coefficient file and the netlists' identity comes before the first simulation; a failed
check exits with 2 and simulates nothing.
"""

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import resource
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from querycap import convert, trim
from querycap.ngspice import STDCELLS, SimulationError, signoff_bench

ROOT = Path(__file__).resolve().parent.parent

DEFAULT_COEFFICIENTS = ROOT / "build/trim/coefficients.json"
CX_PF = (1.9, 2.1)        # the specification's element
CP_MAX_PF = 5.0           # the specification's parasitic on each plate
RX_MIN_GOHM = 10.0        # the specification's least shunt of the element
LENGTHS = tuple(convert.LEN_CODE)   # lengths that the LEN pins select
TOLERANCE = 1e-9          # a bound given with its own digits is within it

# The files that a conversion's deck includes besides the sign-off's cell netlist, by the name
# that the coefficient file records them under.
MACRO_FILES = {
    "spice/querycap.spice": ROOT / "spice/querycap.spice",
    "spice/qc_logic.spice": ROOT / "spice/qc_logic.spice",
    "build/cosim/qc_logic.vvp": ROOT / "build/cosim/qc_logic.vvp",
    "sg13g2_stdcell.spice": STDCELLS,
}
CELLS = "cells"           # the sign-off's netlist of the six leaf cells, qc_int1 extracted
DIE_KEYS = ("process", "res", "cap", "hbt", "seed")


class UsageError(ValueError):
    """A check before any simulation failed: nothing was simulated."""


# IDENTITY OF THE NETLISTS

def _read_bytes(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        hint = "; run make first" if Path(path).suffix == ".vvp" else ""
        raise UsageError(f"{path} can't be read ({error.strerror}){hint}") from None


def file_sha256(path):
    return hashlib.sha256(_read_bytes(path)).hexdigest()


def cells_sha256(path):
    """SHA-256 of the sign-off's cell netlist without its comment lines, as `grep -v '^\\*' FILE | sha256sum`
    gives it: the first line names the bench that the netlist was assembled for, so that the same
    cells read alike in the trim and in a measurement."""
    lines = _read_bytes(path).decode("utf-8", errors="replace").splitlines()
    return hashlib.sha256("".join(line + "\n" for line in lines if not line.startswith("*")).encode()).hexdigest()


def vvp_sha256(path):
    """SHA-256 of Icarus's compiled logic with its memory addresses numbered in order of first
    appearance: iverilog names each object by the address that it had in the compiler's run, so
    two builds of the same sources differ only there."""
    numbers = {}
    text = re.sub(r"0x[0-9a-f]+", lambda match: f"0x{numbers.setdefault(match.group(0), len(numbers))}",
                  _read_bytes(path).decode("utf-8", errors="replace"))
    return hashlib.sha256(text.encode()).hexdigest()


def macro_identity(files=None):
    """SHA-256 of each file that the decks include besides the cell netlist."""
    files = MACRO_FILES if files is None else files
    return {name: (vvp_sha256 if name.endswith(".vvp") else file_sha256)(path) for name, path in files.items()}


def netlist_identity(cells_path, files=None):
    return {CELLS: cells_sha256(cells_path), **macro_identity(files)}


# ARGUMENTS

@dataclass(frozen=True)
class Element:
    cx_pf: float
    cp1_pf: float = convert.CP1_PF
    cp2_pf: float = convert.CP2_PF
    rx_gohm: float = convert.RX_OHM / 1e9
    cycles: int = trim.TRIM_CYCLES
    chopped: bool = False


def _number(environ, name, default, unit):
    text = environ.get(f"QUERYCAP_{name}", "").strip()
    if not text:
        if default is None:
            raise UsageError(f"no element given: {name} is the element's capacitance in pF, as make measure CX=2.031")
        return default
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"{name} = {text!r} is not a number of {unit}") from None
    if not math.isfinite(value):
        raise UsageError(f"{name} = {text!r} is not a finite number of {unit}")
    return value


def element_from(environ):
    """The element, length and mode that QUERYCAP_CX, _CP1, _CP2, _RX, _LEN and _CHOP give, within the specification."""
    cx = _number(environ, "CX", None, "pF")
    if not CX_PF[0] - TOLERANCE <= cx <= CX_PF[1] + TOLERANCE:
        raise UsageError(f"CX = {cx:g} pF lies outside the element's range of {CX_PF[0]} to {CX_PF[1]} pF")
    cp = {}
    for name, default in (("CP1", convert.CP1_PF), ("CP2", convert.CP2_PF)):
        cp[name] = _number(environ, name, default, "pF")
        if not -TOLERANCE <= cp[name] <= CP_MAX_PF + TOLERANCE:
            raise UsageError(f"{name} = {cp[name]:g} pF lies outside the specification's 0 to {CP_MAX_PF:g} pF")
    rx = _number(environ, "RX", convert.RX_OHM / 1e9, "GOhm")
    if rx < RX_MIN_GOHM - TOLERANCE:
        raise UsageError(f"RX = {rx:g} GOhm is below the specification's {RX_MIN_GOHM:g} GOhm")
    text = environ.get("QUERYCAP_LEN", "").strip()
    if not text:
        cycles = trim.TRIM_CYCLES
    elif re.fullmatch(r"\d+", text) and int(text) in LENGTHS:
        cycles = int(text)
    else:
        raise UsageError(f"LEN = {text!r}: a conversion runs {', '.join(map(str, LENGTHS[:-1]))} "
                         f"or {LENGTHS[-1]} cycles")
    text = environ.get("QUERYCAP_CHOP", "").strip()
    if text not in ("", "0", "1"):
        raise UsageError(f"CHOP = {text!r}: 0 converts unchopped, 1 chopped")
    return Element(cx, cp["CP1"], cp["CP2"], rx, cycles, text == "1")


def check_mode(path, coefficients, element):
    """A chopped measurement needs the chopped mode's coefficients in the file."""
    if element.chopped and coefficients.chopped_offset is None:
        raise UsageError(f"{path} holds no chopped offset, so a chopped conversion can't be decoded; "
                         f"run make trim again")


def coefficient_path(environ):
    text = environ.get("QUERYCAP_COEFFICIENTS", "").strip()
    return Path(text).resolve() if text else DEFAULT_COEFFICIENTS


def check_writable(path):
    """The trim's file can be written: its folder exists or can be made, and the path is no folder."""
    if path.is_dir():
        raise UsageError(f"{path} is a folder, not a coefficient file")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        probe = path.with_name(f".{path.name}.{os.getpid()}")
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise UsageError(f"{path} can't be written ({error.strerror})") from None


# THE COEFFICIENT FILE

def read_trim(path):
    """Coefficients and the whole record of a file from the trim; a missing, truncated or garbled
    file, or one without the netlists' identity, raises UsageError."""
    if not path.is_file():
        raise UsageError(f"no coefficient file at {path}; run make trim first")
    try:
        coefficients = trim.read_coefficients(path)
    except (OSError, ValueError) as error:
        raise UsageError(f"{error}; run make trim again") from None
    record = json.loads(path.read_text())
    netlists = record.get("netlists")
    names = {CELLS, *MACRO_FILES}
    if (not isinstance(netlists, dict) or set(netlists) != names
            or not all(isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value) for value in netlists.values())):
        raise UsageError(f"{path}: no SHA-256 of each of {', '.join(sorted(names))}, so its netlists are unknown; "
                         f"run make trim again")
    die = record.get("die")
    if not isinstance(die, dict) or set(die) != set(DIE_KEYS):
        raise UsageError(f"{path}: no record of the die that was trimmed ({', '.join(DIE_KEYS)}); run make trim again")
    return coefficients, record


def check_identity(path, record, identity):
    """The file was made on these netlists: every SHA-256 that `identity` holds is the recorded one."""
    changed = [name for name, sha in identity.items() if record["netlists"].get(name) != sha]
    if changed:
        raise UsageError(f"{path} was trimmed on other netlists (changed since: {', '.join(changed)}); "
                         f"run make trim again")


def die_from(environ):
    """The die that the sign-off simulates: process, passives and mismatch seed of its corner."""
    try:
        return {key: environ[f"SIGNOFF_{key.upper()}"] for key in DIE_KEYS}
    except KeyError as error:
        raise UsageError(f"the sign-off environment is incomplete: {error!r}") from None


def check_die(path, record, die):
    if record["die"] != die:
        raise UsageError(f"{path} was trimmed on another die ({record['die']}), not this corner's ({die}); "
                         f"trim this die first")


# THE TWO COMMANDS

REPORT_LOCK = threading.Lock()


def report(line):
    """One progress line; conversions run in threads, so each line is written whole."""
    with REPORT_LOCK:
        sys.stdout.write(f"{datetime.datetime.now():%H:%M:%S} {line}\n")
        sys.stdout.flush()


def cpu_core_min():
    """CPU time of this command's finished ngspice runs (user plus system), in core-minutes."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60


def trim_bench(bench, path, die):
    """Trim the die as the convert bench does, and write BASE, gain and offset with the netlists' identity."""
    identity = netlist_identity(bench.netlist)
    check_writable(path)
    started = time.monotonic()
    mim, base, probe_results = convert.probe_die(bench.folder, bench.header, bench.netlist, bench.tester, report)
    report(f"probes estimate MIM at {mim:.4f} of nominal: BASE {base}")
    results = convert.run_all(convert.trim_conversions(base, bench.tester, chopped=True), bench.folder,
                              bench.header, bench.netlist, report)
    points = [(result.conversion.cx_pf, result.x) for result in results if not result.conversion.chopped]
    chopped_points = [(result.conversion.cx_pf, result.x) for result in results if result.conversion.chopped]
    coefficients = convert.fit_die(base, results, lambda result: result.x)
    figures = {"base": base, "mim_scale": mim, "gain_pF": coefficients.gain, "offset_pF": coefficients.offset,
               "chopped_offset_pF": coefficients.chopped_offset}
    figures.update({f"x_{result.conversion.name}": result.x for result in results})
    words = [abs(result.dout - convert.accumulate(result.conversion, result.bits))
             for result in results if result.dout is not None]
    if words:
        figures["dout_diff"] = max(words)
    figures["reruns"] = sum(result.reruns for result in probe_results + results)
    figures["wall_min"] = (time.monotonic() - started) / 60
    figures["cpu_core_min"] = cpu_core_min()

    extra = {
        "mim_scale": mim,
        "trim_points": [{"cx_pF": c, "x": x} for c, x in points],
        "chopped_trim_points": [{"cx_pF": c, "x": x} for c, x in chopped_points],
        "trimmed_at": {"corner": bench.corner_name, "vdd": bench.tester.vdd, "temp": bench.tester.temp},
        "die": die,
        "netlists": identity,
        "date": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        "cpu_core_min": figures["cpu_core_min"],
    }
    written = path.with_name(f".{path.name}.{os.getpid()}")
    trim.write_coefficients(written, coefficients, extra)
    os.replace(written, path)
    print(f"coefficients written to {path}, for the netlists")
    for name, sha in identity.items():
        print(f"  {name}: sha256 {sha}")
    return figures


def measure_bench(bench, path, element, coefficients):
    """Convert the element at the corner's conditions with the trim's BASE, and decode it with the
    gain and offset of its mode."""
    mode = "chop_" if element.chopped else ""
    conversion = convert.Conversion(
        f"measure_{mode}{int(round(element.cx_pf * 1000))}_{element.cycles}", element.cx_pf, coefficients.base,
        element.cycles, bench.corner, element.cp1_pf, element.cp2_pf, element.rx_gohm * 1e9, element.chopped)
    offset = coefficients.chopped_offset if element.chopped else coefficients.offset
    gain = coefficients.chopped_gain if element.chopped and coefficients.chopped_gain is not None else coefficients.gain
    print(f"element Cx {element.cx_pf:g} pF, Cp1 {element.cp1_pf:g} pF, Cp2 {element.cp2_pf:g} pF, "
          f"Rx {element.rx_gohm:g} GOhm; {element.cycles} cycles{', chopped,' if element.chopped else ''} at "
          f"{bench.corner_name}, {bench.corner.vdd:g} V, {bench.corner.temp:g} C; BASE {coefficients.base}, gain "
          f"{gain:.6f} pF, {'chopped ' if element.chopped else ''}offset {offset:.6f} pF from {path}", flush=True)
    started = time.monotonic()
    result = convert.run(conversion, bench.folder, bench.header, bench.netlist, report)
    decoded = coefficients.capacitance(result.x, chopped=element.chopped)
    figures = {"cx_pF": decoded, "err_fF": (decoded - element.cx_pf) * 1e3, "x": result.x,
               "x_free": result.x_free, "base": coefficients.base, "cycles": element.cycles,
               "chop": int(element.chopped), "idd_uA": result.idd_ua}
    if result.dout is not None:
        figures["dout"] = result.dout
        figures["dout_diff"] = abs(result.dout - convert.accumulate(conversion, result.bits))
    figures["reruns"] = result.reruns
    figures["wall_min"] = (time.monotonic() - started) / 60
    figures["cpu_core_min"] = cpu_core_min()
    return figures, result


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def precheck(command, environ):
    """What can be checked before the sign-off assembles the cells: arguments, the coefficient
    file and the identity of the files that the decks include besides the cells."""
    path = coefficient_path(environ)
    if command == "trim":
        macro_identity()
        check_writable(path)
        return f"trim: coefficients go to {path}"
    element = element_from(environ)
    coefficients, record = read_trim(path)
    check_mode(path, coefficients, element)
    check_identity(path, record, macro_identity())
    return (f"measure: Cx {element.cx_pf:g} pF, Cp1 {element.cp1_pf:g} pF, Cp2 {element.cp2_pf:g} pF, "
            f"Rx {element.rx_gohm:g} GOhm, {element.cycles} cycles{', chopped' if element.chopped else ''}, "
            f"BASE {coefficients.base} from {path}")


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=("trim", "measure"))
    parser.add_argument("--check", action="store_true", help="check the arguments and the coefficient file only")
    args = parser.parse_args(argv)
    # The sign-off writes the output to a file that make follows: each line as it comes.
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        if args.check:
            print(precheck(args.command, environ))
            return 0
        path = coefficient_path(environ)
        if args.command == "measure":
            element = element_from(environ)
            coefficients, record = read_trim(path)
            check_mode(path, coefficients, element)
        try:
            bench = signoff_bench(environ)
        except ValueError as error:
            raise UsageError(str(error)) from None
        die = die_from(environ)
        if args.command == "trim":
            figures = trim_bench(bench, path, die)
        else:
            check_identity(path, record, netlist_identity(bench.netlist))
            check_die(path, record, die)
            figures, result = measure_bench(bench, path, element, coefficients)
    except UsageError as error:
        print(f"{args.command}: {error}; nothing was simulated", file=sys.stderr, flush=True)
        return 2
    except (SimulationError, trim.TrimError, ValueError, OSError) as error:
        print(f"{args.command}: {error}", file=sys.stderr, flush=True)
        return 1
    print_figures(figures)
    if args.command == "measure" and abs(result.x) >= trim.USABLE_X:
        print(f"measure: x = {result.x:.4f} is beyond the loop's usable range of +-{trim.USABLE_X}, "
              f"so the decoded Cx means nothing", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
