import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("noise_parts", Path(__file__).resolve().parent.parent / "bench/noise_parts.py")
noise_parts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_parts)


def raw(columns, points):
    """An ngspice ASCII raw file with the named columns, frequency first."""
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(columns)]
    lines.append("Values:")
    for number, row in enumerate(points):
        lines.append(f" {number}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum",
           "onoise_n.x1.xa.nsg13_lv_pmos", "onoise_n.x1.xa.nsg13_lv_pmos_flicker",
           "onoise_n.x1.xa.nsg13_lv_pmos_idid", "onoise_n.x1.xb.nr1", "onoise_n.x1.xb.nr1_body 1/f noise"]
# gain 10 at 100 kHz: device a 30 nV at the output (its sources 20 and 22.4 nV), b 40 nV
POINTS = [(1e4, 9e-9, 90e-9, 1e-7, 1e-7, 1e-7, 1e-7, 1e-7),
          (1e5, 5e-9, 50e-9, 30e-9, 20e-9, 22.36e-9, 40e-9, 1e-9)]


def test_totals_referred_to_input_without_sources_twice():
    parts = noise_parts.contributions(noise_parts.read_ascii_raw(raw(COLUMNS, POINTS)))
    assert parts == pytest.approx({"n.x1.xa.nsg13_lv_pmos": 3e-9, "n.x1.xb.nr1": 4e-9}, rel=1e-6)


def test_column_order_does_not_matter():
    order = [0, 2, 1, 7, 6, 5, 4, 3]
    columns = [COLUMNS[k] for k in order]
    points = [tuple(row[k] for k in order) for row in POINTS]
    parts = noise_parts.contributions(noise_parts.read_ascii_raw(raw(columns, points)))
    assert parts == pytest.approx({"n.x1.xa.nsg13_lv_pmos": 3e-9, "n.x1.xb.nr1": 4e-9}, rel=1e-6)


def test_missing_frequency_point_fails():
    points = [POINTS[0], (2e5,) + POINTS[1][1:]]
    with pytest.raises(noise_parts.NoisePlotError, match="100000 Hz"):
        noise_parts.contributions(noise_parts.read_ascii_raw(raw(COLUMNS, points)))


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\n", raw(COLUMNS, POINTS).replace("\t1.000000e-07\n", "\n", 1)])
def test_garbled_plot_fails(text):
    with pytest.raises(noise_parts.NoisePlotError):
        noise_parts.read_ascii_raw(text)


def test_no_device_spectra_fails():
    with pytest.raises(noise_parts.NoisePlotError, match="no device"):
        noise_parts.contributions(noise_parts.read_ascii_raw(raw(COLUMNS[:3], [row[:3] for row in POINTS])))


def test_sizes_from_netlist():
    text = "XMPIN xp vg vp vdd sg13_lv_pmos w=160u l=1u ng=1 m=1\nX12 a b c d sg13_lv_nmos w=2u l=4u\nC1 a b 1p\n"
    assert noise_parts.sizes(text) == {"xmpin": "sg13_lv_pmos 160u/1u", "x12": "sg13_lv_nmos 2u/4u"}


def test_main_fails_without_plot(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_parts.main() == 1
