"""The datasheet's plots from the folder of a sign-off run (needs matplotlib)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from querycap import datasheet, decoder, model, trim  # noqa: E402

CX_SWEEP_PF = np.round(np.arange(1.90, 2.1001, 0.005), 3)
SEED = 11


def resolution_plot(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, color in zip(datasheet.CORNERS, ("C0", "C1", "C2")):
        figures = datasheet.read_figures(Path(run) / f"spec/model/{corner}/command.log")
        axes.loglog(datasheet.LENGTHS, [figures[f"resolution_{n}_aF"] for n in datasheet.LENGTHS], "o-",
                    color=color, label=corner)
        axes.loglog(datasheet.LENGTHS, [figures[f"resolution_chop_{n}_aF"] for n in datasheet.LENGTHS], "o:",
                    color=color, markerfacecolor="none", label=f"{corner}, chopped")
    axes.axhline(20, color="k", linestyle="--", linewidth=0.8, label="limit at 1024 cycles")
    axes.set_xticks(datasheet.LENGTHS, [str(n) for n in datasheet.LENGTHS])
    axes.set_yticks([10, 20, 40, 80, 160], ["10", "20", "40", "80", "160"])
    axes.minorticks_off()
    axes.set_xlabel("conversion length (cycles)")
    axes.set_ylabel("resolution (aF rms)")
    axes.set_title("Resolution, Cp1 = Cp2 = 5 pF (model)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def error_plot(run, out):
    """The model's error after its die's trim over the element's range at tt, 96 cycles, with the
    transistors' test points at each corner."""
    folder = Path(run) / "spec/model/tt"
    work = Path("build/plots")
    tt = model.Conditions(*datasheet.read_corners(Path(__file__).resolve().parent.parent)["tt"])
    params = model.block_parameters(work, (folder / "header.spice").read_text(), (folder / "cells.spice").resolve(), tt)
    coefficients = model.trim_die(params, SEED)
    errors = []
    for index, cx in enumerate(CX_SWEEP_PF):
        bits = model.convert(float(cx), coefficients.base, trim.TRIM_CYCLES, params, SEED * 1000 + index)
        errors.append((coefficients.capacitance(decoder.decode(bits, trim.TRIM_CYCLES)) - cx) * 1e3)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(CX_SWEEP_PF, errors, ".-", label="model, tt")
    for corner, marker in zip(datasheet.CORNERS, "osD"):
        figures = datasheet.read_figures(Path(run) / f"spec/convert/{corner}/command.log")
        points = [(cx / 100, figures[f"err_{cx}_fF"]) for cx in (192, 200, 208)]
        line, = axes.plot(*zip(*points), marker, label=f"transistors, {corner}")
        axes.plot(2.08, figures["chop_err_208_fF"], marker, color=line.get_color(), markerfacecolor="none",
                  label=f"chopped, {corner}")
    axes.axhspan(-4, 4, color="0.9", zorder=0, label="+-4 fF")
    axes.set_xlabel("Cx (pF)")
    axes.set_ylabel("decoded - Cx (fF)")
    axes.set_title("Error after the die's trim, 96 cycles", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def allan_plot(run, out):
    """The model's Allan deviation of consecutive 1024-cycle conversions, unchopped and chopped."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, color in zip(datasheet.CORNERS, ("C0", "C1", "C2")):
        figures = datasheet.read_figures(Path(run) / f"spec/model/{corner}/command.log")
        for mode, style in (("", "o-"), ("chop_", "o:")):
            found = sorted((int(name.split("_tau")[1][:-3]), value) for name, value in figures.items()
                           if name.startswith(f"adev_{mode}1024_tau") and name.endswith("_aF"))
            if not found:
                raise ValueError(f"no Allan deviation of the {mode or 'unchopped '}mode at {corner}")
            taus, values = zip(*found)
            rate = figures[f"conversion_rate_{mode}1024_Hz"]
            axes.loglog(np.array(taus) / rate, values, style, color=color, markersize=3,
                        markerfacecolor="none" if mode else color,
                        label=f"{corner}{', chopped' if mode else ''}")
    first = datasheet.read_figures(Path(run) / "spec/model/tt/command.log")
    span = np.array(axes.get_xlim())
    reference = first["adev_1024_tau1_aF"] * np.sqrt(1.0 / (first["conversion_rate_1024_Hz"] * span))
    axes.loglog(span, reference, "k--", linewidth=0.8, label="1 / sqrt(tau), tt")
    axes.set_xlabel("averaging time (s)")
    axes.set_ylabel("Allan deviation (aF)")
    axes.set_title(f"Consecutive 1024-cycle conversions, {first['adev_cx_pF']:g} pF (model)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, for example build/signoff/querycap")
    args = parser.parse_args(argv)
    try:
        resolution_plot(args.run, "doc/resolution.png")
        error_plot(args.run, "doc/trim_error.png")
        allan_plot(args.run, "doc/allan.png")
    except (OSError, KeyError, ValueError, model.SimulationError, trim.TrimError) as error:
        print(f"plots: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
