"""What every ngspice run of the project shares: the kit's files, the run's settings and the corner's header."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    """An ngspice run failed or printed no usable result."""


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float


def write_spiceinit(folder):
    """One thread a run, and the kit's compiled device models."""
    osdi = KIT / "libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def corner_header(text, conditions, seed=None):
    """The corner's header at `conditions` (same die, same models); with a seed, the kit's
    mismatch models of MOS and MIM and that seed."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {conditions.temp:g}", text)
    text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={conditions.vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise SimulationError("the corner header must set .temp and .param vdd exactly once")
    if seed is not None:
        text, libs = re.subn(r"(?im)^(\.lib\s+\S+corner(?:MOSlv|CAP)\.lib\s+)(mos_\w\w|cap_\w+?)\s*$",
                             r"\1\2_mismatch", text)
        text, seeds = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
        if libs != 2 or seeds != 1:
            raise SimulationError("the corner header must load the MOS and MIM corners and set a seed once")
    return text


@dataclass(frozen=True)
class Bench:
    """What the sign-off gives a command bench: the corner's header, the cells, the run folder and conditions."""
    header: str
    netlist: Path
    folder: Path
    corner_name: str
    corner: Conditions
    tester: Conditions


def signoff_bench(environ=os.environ):
    """The command bench's environment; a missing or garbled entry raises ValueError."""
    try:
        return Bench(
            header=Path(environ["SIGNOFF_HEADER"]).read_text(),
            netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
            folder=Path(environ["SIGNOFF_DIR"]).resolve(),
            corner_name=environ["SIGNOFF_CORNER"],
            corner=Conditions(float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])),
            tester=Conditions(float(environ["SIGNOFF_VTRIM"]), float(environ["SIGNOFF_TTRIM"])))
    except (KeyError, OSError, ValueError) as error:
        raise ValueError(f"the sign-off environment is incomplete: {error!r}") from None
