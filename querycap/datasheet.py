"""Datasheet arithmetic (energy per conversion, ENOB and energy per step) and its tables from a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

RANGE_FF = 200.0          # Cx from 1.9 to 2.1 pF
PERIOD_US = 5.0           # 200 kHz
RESET_CYCLES = 1          # the integrators' reset cycle ahead of the N busy cycles
CHOPPED_RESET_CYCLES = 2  # and a chopped conversion's half-way reset


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def enob(resolution_af, range_ff=RANGE_FF):
    """log2 of the range over the rms resolution."""
    return math.log2(_positive("range", range_ff) * 1e3 / _positive("resolution", resolution_af))


def energy_nj(idd_ua, vdd, cycles, period_us=PERIOD_US, chopped=False):
    """Supply energy of one conversion, its reset cycles included: VDD IDD (N + 1) T, or
    VDD IDD (N + 2) T chopped."""
    cycles = _positive("cycles", cycles) + (CHOPPED_RESET_CYCLES if chopped else RESET_CYCLES)
    return _positive("IDD", idd_ua) * _positive("VDD", vdd) * cycles * period_us * 1e-3


def step_energy_pj(energy, bits):
    """Energy per conversion step: energy / 2^ENOB."""
    return _positive("energy", energy) * 1e3 / 2.0 ** _positive("ENOB", bits)


# TABLES FROM A SIGN-OFF RUN

CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS = (96, 256, 512, 1024)
CONFIGURATION = ("signoff/querycap.limits.toml", "signoff/querycap.toml")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_rows(root):
    """The specification's rows and the project's own, in file order: name, limit text, unit, about, stretch."""
    rows = []
    for name in CONFIGURATION:
        with open(Path(root) / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                limits = []
                if "min" in row:
                    limits.append(f">= {row['min']:g}")
                if "max" in row:
                    limits.append(f"<= {row['max']:g}")
                rows.append({"name": row["name"], "limit": " and ".join(limits), "unit": row.get("unit", ""),
                             "about": row["about"], "stretch": row.get("stretch", False)})
    return rows


def read_corners(root):
    """Supply and temperature of each sign-off corner, from the locked limits file."""
    with open(Path(root) / CONFIGURATION[0], "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = set(CORNERS) - set(corners)
    if missing:
        raise ValueError(f"the limits file has no corner {sorted(missing)}")
    return {name: (float(corners[name]["vdd"]), float(corners[name]["temp"])) for name in CORNERS}


def read_values(path):
    """values.csv of a sign-off run: {row: {corner: [values]}}; samples of one corner are listed together."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has no number") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def read_figures(path):
    """The `name = value` lines that a command bench printed."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def _cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.3g}" if math.isclose(low, high) else f"{low:.3g} to {high:.3g}"


def _table(header, lines):
    widths = [max(len(str(line[i])) for line in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    render = lambda line: "  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip()
    return "\n".join([rule, render(header), rule] + [render(line) for line in lines] + [rule])


def rows_table(rows, values):
    lines = []
    for row in rows:
        measured = values.get(row["name"], {})
        status = "stretch" if row["stretch"] else "binding"
        lines.append([row["about"], f"{row['limit']} {row['unit']}".strip(), status]
                     + [_cell(measured.get(corner, [])) or "n/a" for corner in CORNERS])
    return _table(["Row", "Limit", "Kind"] + list(CORNERS), lines)


def energy_table(model_figures, convert_figures, vdd):
    """Energy per conversion, resolution, ENOB and energy per step at each length and corner."""
    lines = []
    for corner in CORNERS:
        idd = convert_figures[corner]["idd_uA"]
        for cycles in LENGTHS:
            resolution = model_figures[corner][f"resolution_{cycles}_aF"]
            energy = energy_nj(idd, vdd[corner], cycles)
            bits = enob(resolution)
            lines.append([corner, cycles, f"{energy:.3g}", f"{resolution:.3g}", f"{bits:.2f}",
                          f"{step_energy_pj(energy, bits):.3g}"])
    return _table(["Corner", "Cycles", "Energy (nJ)", "Resolution (aF rms)", "ENOB", "Energy per step (pJ)"],
                  lines)


def trim_error_table(model_figures):
    """The model's largest mean error over the element's range with each die's 96-cycle trim
    coefficients, at each length and corner, unchopped and chopped (fF)."""
    lines = []
    for cycles in LENGTHS:
        line = [cycles]
        for mode in ("", "chop_"):
            name = f"trim_err_{mode}{cycles}_fF"
            line += [f"{_positive(f'{name} at {corner}', model_figures[corner][name]):.3g}" for corner in CORNERS]
        lines.append(line)
    return _table(["Cycles"] + [f"{corner} (fF)" for corner in CORNERS]
                  + [f"{corner} chopped (fF)" for corner in CORNERS], lines)


def chopped_table(convert_figures):
    """The transistors' errors after the die's trim at 2.08 pF, unchopped and chopped, decoded
    and residue-free, at each corner (fF)."""
    names = [("err_208_fF", "unchopped"), ("chop_err_208_fF", "chopped"),
             ("free_err_208_fF", "unchopped, residue-free"), ("free_chop_err_208_fF", "chopped, residue-free")]
    lines = []
    for name, label in names:
        line = [label]
        for corner in CORNERS:
            value = convert_figures[corner][name]
            if not math.isfinite(value):
                raise ValueError(f"{name} at {corner} is not a number")
            line.append(f"{value:+.3f}")
        lines.append(line)
    return _table(["Error at 2.08 pF"] + [f"{corner} (fF)" for corner in CORNERS], lines)


ALLAN_CYCLES = 1024


def _output_corner(figures, label):
    """Where the decoded output's flicker corner lies, from the model's Allan record of one mode."""
    stem = f"adev_{label}{ALLAN_CYCLES}"
    if figures[f"{stem}_constant"]:
        return "none: every conversion decoded one code"
    hz = _positive(f"{stem}_corner_Hz", figures[f"{stem}_corner_Hz"])
    return f"{hz:.3g} Hz" if figures[f"{stem}_corner_found"] else f"below {hz:.3g} Hz"


def flicker_table(model_figures):
    """OTA1's own flicker corner and the decoded output's, unchopped and chopped, against the
    conversion rate at 1024 cycles, at each corner (model)."""
    lines = []
    for corner in CORNERS:
        figures = model_figures[corner]
        ota1 = _positive(f"flicker_corner_kHz at {corner}", figures["flicker_corner_kHz"])
        lines.append([corner, f"{ota1:.3g} kHz",
                      f"{_positive('rate', figures[f'conversion_rate_{ALLAN_CYCLES}_Hz']):.3g} Hz",
                      _output_corner(figures, ""),
                      f"{_positive('rate', figures[f'conversion_rate_chop_{ALLAN_CYCLES}_Hz']):.3g} Hz",
                      _output_corner(figures, "chop_")])
    return _table(["Corner", "OTA1's own", "Rate unchopped", "Output unchopped", "Rate chopped",
                   "Output chopped"], lines)


SUPPLY_GROUPS = (("ota1_bias", "OTA1 with its bias"), ("ota2", "OTA2"), ("comparator", "Comparator"),
                 ("clock_generator", "Clock generator"), ("excitation", "Excitation, 5 pF on the driven plate"),
                 ("logic_buffers", "Logic's output buffers"))


def supply_table(figures):
    """Each block's average current over one conversion (``querycap.supply``), its share of the
    sum, and the sum against the whole macro's current from VDD."""
    currents = [(label, _positive(f"idd_{group}_uA", figures[f"idd_{group}_uA"])) for group, label in SUPPLY_GROUPS]
    total = sum(value for _, value in currents)
    whole = _positive("idd_uA", figures["idd_uA"])
    if not math.isclose(total, figures["idd_sum_uA"], rel_tol=1e-3):
        raise ValueError(f"the blocks sum to {total:.4g} uA, the run printed {figures['idd_sum_uA']!r}")
    lines = [[label, f"{value:.3g}", f"{100 * value / total:.0f}"] for label, value in currents]
    lines += [["Sum of the blocks", f"{total:.3g}", "100"], ["Whole macro, from VDD", f"{whole:.3g}", ""]]
    return _table(["Block", "Current (uA)", "Share (%)"], lines)


def render(root, run, run_name, supply=None, supply_name=None):
    """The datasheet's generated tables from the sign-off run folder `run`."""
    run = Path(run)
    values = read_values(run / "spec/values.csv")
    model_figures = {corner: read_figures(run / f"spec/model/{corner}/command.log") for corner in CORNERS}
    convert_figures = {corner: read_figures(run / f"spec/convert/{corner}/command.log") for corner in CORNERS}
    vdd = {name: supply for name, (supply, _) in read_corners(root).items()}
    text = [
        ".. Generated by `python3 -m querycap.datasheet` from the folder of a sign-off run; edit the",
        "   generator, not this file.",
        "",
        f"Figures of {run_name}.",
        "",
        ".. table:: Rows of the specification and the project's own rows",
        "",
        _indent(rows_table(read_rows(root), values)),
        "",
        ".. table:: Energy and resolution at each conversion length (energy from convert's supply current"
        " over the 2.00 pF test point, resolution from the model)",
        "",
        _indent(energy_table(model_figures, convert_figures, vdd)),
        "",
        ".. table:: Accuracy of the 96-cycle trim at each conversion length: the largest error of the mean"
        " decoded Cx over 21 elements from 1.90 to 2.10 pF, 16 conversions each, with each die's 96-cycle"
        " coefficients, worst of three mismatch seeds, unchopped and chopped (model)",
        "",
        _indent(trim_error_table(model_figures)),
        "",
        ".. table:: Error of the 2.08 pF test point after the die's trim, 96 cycles, unchopped and chopped,"
        " decoded as a tester reads it and residue-free (transistors, qc_int1 extracted)",
        "",
        _indent(chopped_table(convert_figures)),
        "",
        ".. table:: Flicker corners: OTA1's own, from its .noise spectrum, and the decoded output's, from"
        f" the Allan deviation of consecutive {ALLAN_CYCLES}-cycle conversions of one element on the worst"
        " die, unchopped and chopped, beside the conversion rate (model); 'below' means that the"
        " deviation still fell as 1/sqrt(tau) at the record's longest averaging length",
        "",
        _indent(flicker_table(model_figures)),
        "",
    ]
    if supply is not None:
        text += [
            f".. table:: Supply current by block at tt over one 96-cycle conversion of 2.00 pF, Cp1 = Cp2 = 5 pF"
            f" (transistors, qc_int1 extracted; {supply_name})",
            "",
            _indent(supply_table(read_figures(supply))),
            "",
        ]
    return "\n".join(text)


def _indent(text):
    return "\n".join("   " + line if line else line for line in text.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("run", help="the run's folder, for example build/signoff/querycap")
    parser.add_argument("--name", required=True, help="how the datasheet names the run")
    parser.add_argument("--supply", help="command.log of a `make supply` run, for the table of current by block")
    parser.add_argument("--supply-name", help="how the datasheet names that run")
    parser.add_argument("--out", default="doc/datasheet_tables.rst")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        if (args.supply is None) != (args.supply_name is None):
            raise ValueError("--supply and --supply-name go together")
        text = render(root, args.run, args.name, args.supply, args.supply_name)
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error!r}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
