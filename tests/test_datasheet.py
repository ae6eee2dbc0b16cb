import math
from pathlib import Path

import pytest

from querycap import datasheet


def test_enob_of_the_plan():
    # 200 fF / 10 aF = 20000 steps, log2 = 14.2877
    assert datasheet.enob(10.0) == pytest.approx(14.28771, abs=1e-5)
    # 200 fF / 20 aF = 10000 steps
    assert datasheet.enob(20.0) == pytest.approx(13.28771, abs=1e-5)
    assert datasheet.enob(20.0, range_ff=400.0) == pytest.approx(datasheet.enob(10.0))


def test_energy_counts_the_reset_cycle():
    # 13 uA x 1.2 V x 1025 cycles x 5 us = 79.95 nJ
    assert datasheet.energy_nj(13.0, 1.2, 1024) == pytest.approx(79.95)
    # 96 cycles: 13 x 1.2 x 97 x 5e-3 = 7.566 nJ
    assert datasheet.energy_nj(13.0, 1.2, 96) == pytest.approx(7.566)
    assert datasheet.energy_nj(10.0, 1.0, 96) < datasheet.energy_nj(10.0, 1.0, 256)
    # chopped: two reset cycles, 13 x 1.2 x 98 x 5e-3 = 7.644 nJ
    assert datasheet.energy_nj(13.0, 1.2, 96, chopped=True) == pytest.approx(7.644)


def test_energy_per_step():
    # 79.95 nJ over 2^14.2877 = 20000 steps: 3.9975 pJ
    assert datasheet.step_energy_pj(79.95, datasheet.enob(10.0)) == pytest.approx(3.9975)
    # one more bit halves it
    assert datasheet.step_energy_pj(8.0, 11.0) == pytest.approx(datasheet.step_energy_pj(8.0, 10.0) / 2)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, None, "10"])
def test_garbled_figures_are_refused(bad):
    with pytest.raises(ValueError):
        datasheet.enob(bad)
    with pytest.raises(ValueError):
        datasheet.energy_nj(bad, 1.2, 96)
    with pytest.raises(ValueError):
        datasheet.step_energy_pj(bad, 12.0)


def test_values_grouped_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "int1_offset,tt sample 1,0.10,mV,schematic\n"
                    "int1_offset,tt sample 2,0.12,mV,schematic\n"
                    "ota1_gain,ff_hot,51.5,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values["int1_offset"]["tt"] == [0.10, 0.12]
    assert values["ota1_gain"] == {"ff_hot": [51.5]}
    path.write_text("row,where,value,unit,netlist\nota1_gain,tt,n/a,dB,schematic\n")
    with pytest.raises(ValueError, match="no number"):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no figures"):
        datasheet.read_values(path)


def test_figures_read_from_a_bench_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("The noise is an estimate.\nresolution_aF = 12.5\nenob = 13.97\nbits: 0101\n")
    assert datasheet.read_figures(path) == {"resolution_aF": 12.5, "enob": 13.97}
    path.write_text("model: ngspice exited with 1\n")
    with pytest.raises(ValueError, match="no figures"):
        datasheet.read_figures(path)


def test_energy_table_at_each_length():
    model = {corner: {f"resolution_{n}_aF": 10.0 for n in datasheet.LENGTHS} for corner in datasheet.CORNERS}
    convert = {corner: {"idd_uA": 13.0} for corner in datasheet.CORNERS}
    vdd = {corner: 1.2 for corner in datasheet.CORNERS}
    table = datasheet.energy_table(model, convert, vdd)
    # 1024 cycles at 13 uA and 1.2 V: 79.95 nJ, ENOB 14.29, 4.00 pJ a step
    line = next(line for line in table.splitlines() if line.startswith("tt") and " 1024 " in line)
    assert line.split()[2:] == ["80", "10", "14.29", "4"]


def test_trim_error_table_at_each_length_and_corner():
    model = {corner: {f"trim_err_{n}_fF": 0.01 * n / 96 for n in datasheet.LENGTHS} for corner in datasheet.CORNERS}
    for corner in datasheet.CORNERS:
        model[corner].update({f"trim_err_chop_{n}_fF": 0.5 + n / 1024 for n in datasheet.LENGTHS})
    model["ff_hot"]["trim_err_512_fF"] = 0.55
    model["tt"]["trim_err_chop_96_fF"] = 0.325
    table = datasheet.trim_error_table(model)
    # rows by length, columns tt, ss_cold, ff_hot unchopped, then chopped: 256 cycles reads 0.0267, 0.75
    rows = {line.split()[0]: line.split()[1:] for line in table.splitlines() if line[:1].isdigit()}
    assert rows["256"] == ["0.0267", "0.0267", "0.0267", "0.75", "0.75", "0.75"]
    assert rows["512"] == ["0.0533", "0.0533", "0.55", "1", "1", "1"]
    assert rows["96"][3:] == ["0.325", "0.594", "0.594"]
    assert list(rows) == ["96", "256", "512", "1024"]
    del model["ss_cold"]["trim_err_1024_fF"]
    with pytest.raises(KeyError):
        datasheet.trim_error_table(model)
    model["ss_cold"]["trim_err_1024_fF"] = 0.1
    model["ss_cold"]["trim_err_chop_1024_fF"] = math.nan
    with pytest.raises(ValueError):
        datasheet.trim_error_table(model)


def test_chopped_table_side_by_side():
    figures = {corner: {"err_208_fF": 0.6, "chop_err_208_fF": -0.25, "free_err_208_fF": 0.55,
                        "free_chop_err_208_fF": -0.05} for corner in datasheet.CORNERS}
    figures["ss_cold"]["chop_err_208_fF"] = 1.234
    table = datasheet.chopped_table(figures)
    rows = {line.split("  ")[0]: line.split()[-3:] for line in table.splitlines() if line[:1].isalpha()}
    assert rows["unchopped"] == ["+0.600", "+0.600", "+0.600"]
    assert rows["chopped"] == ["-0.250", "+1.234", "-0.250"]
    assert rows["chopped, residue-free"] == ["-0.050", "-0.050", "-0.050"]
    del figures["tt"]["free_chop_err_208_fF"]
    with pytest.raises(KeyError):
        datasheet.chopped_table(figures)
    figures["tt"]["free_chop_err_208_fF"] = math.nan
    with pytest.raises(ValueError):
        datasheet.chopped_table(figures)


def test_corners_read_from_the_limits_file():
    root = Path(__file__).resolve().parent.parent
    corners = datasheet.read_corners(root)
    assert corners["tt"] == (1.2, 27.0)
    assert corners["ss_cold"] == (1.08, -40.0)
    assert corners["ff_hot"] == (1.32, 105.0)


def test_flicker_table_states_each_mode():
    figures = {corner: {"flicker_corner_kHz": 12.0, "conversion_rate_1024_Hz": 195.1,
                        "conversion_rate_chop_1024_Hz": 194.7,
                        "adev_1024_constant": 0, "adev_1024_corner_found": 1, "adev_1024_corner_Hz": 2.5,
                        "adev_chop_1024_constant": 0, "adev_chop_1024_corner_found": 0,
                        "adev_chop_1024_corner_Hz": 0.19} for corner in datasheet.CORNERS}
    figures["ss_cold"]["adev_chop_1024_constant"] = 1
    table = datasheet.flicker_table(figures)
    rows = {line.split()[0]: line for line in table.splitlines() if line[:1].isalpha()}
    assert "12 kHz" in rows["tt"] and "2.5 Hz" in rows["tt"] and "below 0.19 Hz" in rows["tt"]
    assert "none: every conversion decoded one code" in rows["ss_cold"]
    figures["ff_hot"]["adev_1024_corner_Hz"] = -1.0
    with pytest.raises(ValueError):
        datasheet.flicker_table(figures)
    del figures["ff_hot"]["adev_1024_corner_Hz"]
    with pytest.raises(KeyError):
        datasheet.flicker_table(figures)


def test_supply_table_by_block():
    figures = {"idd_ota1_bias_uA": 5.0, "idd_ota2_uA": 2.0, "idd_comparator_uA": 0.5,
               "idd_clock_generator_uA": 1.5, "idd_excitation_uA": 3.0, "idd_logic_buffers_uA": 0.5,
               "idd_sum_uA": 12.5, "idd_uA": 12.6}
    table = datasheet.supply_table(figures)
    rows = {line[:30].strip(): line.split()[-2:] for line in table.splitlines() if line[:1].isalpha()}
    assert rows["OTA1 with its bias"] == ["5", "40"]
    assert rows["Sum of the blocks"] == ["12.5", "100"]
    assert rows["Whole macro, from VDD"][-1] == "12.6"
    figures["idd_sum_uA"] = 13.0
    with pytest.raises(ValueError):
        datasheet.supply_table(figures)
    figures["idd_sum_uA"] = 12.5
    del figures["idd_comparator_uA"]
    with pytest.raises(KeyError):
        datasheet.supply_table(figures)
