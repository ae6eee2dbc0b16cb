"""The largest device contributions to ota1_noise's input noise at 100 kHz, from the noise plot it writes."""

import os
import re
import sys
from pathlib import Path

FREQUENCY_HZ = 100e3
LARGEST = 6
DEVICE = re.compile(r"^x\S+\s.*?\b(sg13_lv_[np]mos|rhigh|rppd|rsil)\b(.*)$", re.IGNORECASE)


class NoisePlotError(ValueError):
    """The noise plot is missing, garbled or lacks the frequency."""


def read_ascii_raw(text):
    """Vectors of an ngspice ASCII raw file, by name (lower case), real parts only."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = next(i for i, line in enumerate(lines) if line.startswith("Variables:"))
        values_at = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise NoisePlotError("not an ngspice ASCII raw file") from None
    # names may hold spaces ("nr1_body 1/f noise"): the fields are tab-separated
    names = [lines[start + 1 + k].strip().split("\t")[1].lower() for k in range(count)]
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoisePlotError(f"expected {points} points of {count} values, got {len(numbers)} numbers")
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, [float(numbers[point * (count + 1) + 1 + column].split(",")[0])
                                  for point in range(points)])
    return vectors


def contributions(vectors, frequency=FREQUENCY_HZ):
    """Each device's total noise at `frequency`, referred to the input, in V/rtHz.

    ngspice lists a device's total as onoise_DEVICE and each of its sources as
    onoise_DEVICE_SOURCE; only the totals are taken, so no source counts twice.
    """
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise NoisePlotError(f"the noise plot has no {needed}")
    index = min(range(len(vectors["frequency"])), key=lambda k: abs(vectors["frequency"][k] - frequency))
    if abs(vectors["frequency"][index] / frequency - 1.0) > 1e-3:
        raise NoisePlotError(f"no point at {frequency:g} Hz")
    gain = vectors["onoise_spectrum"][index] / vectors["inoise_spectrum"][index]
    spectra = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in spectra
              if not any(name != other and name.startswith((other + "_", other + " ")) for other in spectra)]
    if not totals:
        raise NoisePlotError("the noise plot has no device spectra")
    return {name[len("onoise_"):]: vectors[name][index] / gain for name in totals}


def sizes(netlist_text):
    """Model and size of each instance line of a netlist, by instance name (lower case)."""
    found = {}
    for line in netlist_text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            words = dict(re.findall(r"\b(w|l|m)=(\S+)", match.group(2).lower()))
            found[line.split()[0].lower()] = f"{match.group(1).lower()} {words.get('w', '?')}/{words.get('l', '?')}"
    return found


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = folder / "noise1.raw"
    try:
        parts = contributions(read_ascii_raw(raw.read_text()))
    except (OSError, NoisePlotError) as error:
        print(f"noise_parts: {raw}: {error}", file=sys.stderr)
        return 1
    cells = folder / "cells.spice"
    known = sizes(cells.read_text()) if cells.is_file() else {}
    # Devices of one size under one parent are one part: the extraction splits m into instances.
    groups = {}
    for device, value in parts.items():
        path = device.split(".")
        instance = path[-2] if len(path) >= 2 else device
        size = known.get(instance, device)
        key = (".".join(path[:-2]), size)
        count, power = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, power + value ** 2)
    ranked = sorted(groups.items(), key=lambda item: -item[1][1])[:LARGEST]
    for rank, ((parent, size), (count, power)) in enumerate(ranked, start=1):
        print(f"vn_part{rank}_nV = {power ** 0.5 * 1e9:.4g}")
        print(f"part {rank} is {count} x {size} in {parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
