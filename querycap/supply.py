"""Supply current of each block over one whole-macro conversion at the corner, for the datasheet."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from querycap import convert, trim
from querycap.ngspice import SimulationError, corner_header, signoff_bench, write_spiceinit

CX_PF = 2.00
BASE = 30
# Instances of the macro's top level, grouped as the datasheet counts them
GROUPS = {
    "ota1_bias": ("xint1", "xbias"),
    "ota2": ("xint2",),
    "comparator": ("xcmp",),
    "clock_generator": ("xclk",),
    "excitation": ("xexc",),
    "logic_buffers": ("xlogic", "xbs"),
}


def split_macro(text):
    """The macro's top level with each instance's vdd behind a 0 V source of its own.

    Instance lines are joined with their continuations first; every instance must take vdd, so a
    changed top level that adds one without it is caught here.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, sources = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            name = fields[0].lower()
            if "vdd" not in fields[1:-1]:
                raise SimulationError(f"{name} of the macro takes no vdd")
            fields = [fields[0]] + [f"vdd_{name}" if node == "vdd" else node for node in fields[1:-1]] + [fields[-1]]
            sources.append(f"v_{name} vdd vdd_{name} 0")
            line = " ".join(fields)
        if line.strip().lower().startswith(".ends"):
            out += ["", "* SUPPLY OF EACH INSTANCE"] + sources
        out.append(line)
    names = {source.split()[0][2:] for source in sources}
    missing = {member for members in GROUPS.values() for member in members} - names
    if missing or names - {member for members in GROUPS.values() for member in members}:
        raise SimulationError(f"the macro's instances {sorted(names)} are not the datasheet's groups")
    return "\n".join(out) + "\n"


def supply_deck(conversion, header_path, netlist_path, macro_path):
    text = convert.deck(conversion, header_path, netlist_path)
    include = f".include {convert.ROOT / 'spice/querycap.spice'}"
    if text.count(include) != 1:
        raise SimulationError("the conversion's deck does not include the macro once")
    text = text.replace(include, f".include {macro_path}")
    vectors = " ".join(f"i(v.xq.v_{name})" for members in GROUPS.values() for name in members)
    text = text.replace("\n.tran ", f"\n.save {vectors}\n.tran ", 1)
    text = text.replace("\nwrdata bits.txt", f"\nwrdata supply.txt {vectors}\nwrdata bits.txt", 1)
    return text


def average_ua(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    t, i = time[window], current[window]
    if len(t) < 2:
        raise SimulationError("no samples within the busy cycles")
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2) / (t[-1] - t[0]) * 1e6)


def block_currents(folder, conversion):
    """Average current of each group over the busy cycles, in uA, and the whole macro's."""
    try:
        waves = np.loadtxt(folder / "bits.txt")
        table = np.loadtxt(folder / "supply.txt")
    except (OSError, ValueError) as error:
        raise SimulationError(f"{folder}: no waveform ({error})") from None
    members = [name for names in GROUPS.values() for name in names]
    if table.ndim != 2 or table.shape[1] != 2 * len(members):
        raise SimulationError(f"{folder}: expected {len(members)} currents, got shape {table.shape}")
    if waves.ndim != 2 or waves.shape[1] < 6:
        raise SimulationError(f"{folder}: expected BUSY and VDD's current, got shape {waves.shape}")
    high = np.flatnonzero(waves[:, 3] > conversion.conditions.vdd / 2)
    if len(high) == 0:
        raise SimulationError(f"{folder}: BUSY never rose")
    start, stop = waves[high[0], 0], waves[high[-1], 0]
    if stop - start < (conversion.cycles - 0.5) * convert.PERIOD_US * 1e-6:
        raise SimulationError(f"{folder}: BUSY was high for less than {conversion.cycles} cycles")
    average = {name: average_ua(table[:, 0], table[:, 2 * index + 1], start, stop)
               for index, name in enumerate(members)}
    groups = {group: sum(average[name] for name in names) for group, names in GROUPS.items()}
    return groups, average_ua(waves[:, 0], -waves[:, 5], start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        bench = signoff_bench()
    except ValueError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    conversion = convert.Conversion("supply_200", CX_PF, BASE, trim.TRIM_CYCLES, bench.corner)
    folder = Path(bench.folder) / conversion.name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    try:
        macro = folder / "querycap_split.spice"
        macro.write_text(split_macro((convert.ROOT / "spice/querycap.spice").read_text()))
        (folder / "header.spice").write_text(corner_header(bench.header, conversion.conditions))
        (folder / "run.sp").write_text(supply_deck(conversion, folder / "header.spice", bench.netlist, macro))
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            raise SimulationError(f"{folder}: ngspice exited with {status.returncode}; see run.log")
        groups, idd_ua = block_currents(folder, conversion)
    except SimulationError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"Average current from VDD over the {conversion.cycles} busy cycles of one conversion, "
          f"Cx = {CX_PF} pF, Cp1 = Cp2 = 5 pF, BASE {BASE}; the 1 uA bench bias into IBIAS is not counted.")
    for group, value in groups.items():
        print(f"idd_{group}_uA = {value:.6g}")
    print(f"idd_sum_uA = {sum(groups.values()):.6g}")
    print(f"idd_uA = {idd_ua:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
