import numpy as np
import pytest

from querycap import convert, supply

TT = convert.Conditions(1.2, 27.0)


def test_every_instance_gets_its_own_supply():
    text = supply.split_macro((convert.ROOT / "spice/querycap.spice").read_text())
    assert "xint1 cxs out1 out1 p1 p1b p2 p2b p1d p1db p2d p2db bsi bsbi int_rst nbf pb vdd_xint1 vss qc_int1" in text
    assert "xbs bs bsi vdd_xbs vss sg13g2_buf_1" in text
    for name in ("xlogic", "xclk", "xbias", "xexc", "xint1", "xint2", "xcmp", "xbs"):
        assert f"v_{name} vdd vdd_{name} 0" in text
    # the sources sit inside the subcircuit, and the port list keeps vdd
    assert text.index("v_xbs vdd") < text.index(".ends querycap")
    assert text.splitlines()[2].startswith(".subckt querycap vdd vss ibias")


def test_a_changed_top_level_is_refused():
    macro = (convert.ROOT / "spice/querycap.spice").read_text()
    with pytest.raises(convert.SimulationError, match="takes no vdd"):
        supply.split_macro(macro.replace("xbs bs bsi vdd vss sg13g2_buf_1", "xbs bs bsi vdd2 vss sg13g2_buf_1"))
    with pytest.raises(convert.SimulationError, match="groups"):
        supply.split_macro(macro.replace(".ends querycap", "xnew a b vdd vss sg13g2_buf_1\n.ends querycap"))


def test_deck_saves_each_supply():
    conversion = convert.Conversion("supply_200", 2.0, 30, 96, TT)
    text = supply.supply_deck(conversion, "header.spice", "cells.spice", "split.spice")
    assert ".include split.spice" in text and "spice/querycap.spice" not in text
    assert "wrdata supply.txt i(v.xq.v_xint1) i(v.xq.v_xbias)" in text


def test_block_averages_over_the_busy_cycles(tmp_path):
    # BUSY high from 12.5 to 492.5 us; block k draws k + 1 uA while busy and 100 uA before
    conversion = convert.Conversion("supply_200", 2.0, 30, 96, TT)
    names = [name for members in supply.GROUPS.values() for name in members]
    time = np.arange(0.0, 493.5e-6, 10e-9)
    busy = np.where((time >= 12.5e-6) & (time < 492.5e-6), 1.2, 0.0)
    columns = []
    for index, _ in enumerate(names):
        columns += [time, np.where(busy > 0, (index + 1) * 1e-6, 100e-6)]
    np.savetxt(tmp_path / "supply.txt", np.column_stack(columns))
    total = np.where(busy > 0, -36e-6, -800e-6)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, busy, time, busy, time, total]))
    groups, idd = supply.block_currents(tmp_path, conversion)
    expected = {}
    for index, name in enumerate(names):
        group = next(g for g, members in supply.GROUPS.items() if name in members)
        expected[group] = expected.get(group, 0.0) + index + 1
    assert groups == pytest.approx(expected, rel=1e-3)
    assert groups["ota1_bias"] == pytest.approx(expected["ota1_bias"], rel=1e-3) and expected["ota1_bias"] == 3
    assert idd == pytest.approx(36.0, rel=1e-3)


def test_short_or_missing_records_are_refused(tmp_path):
    conversion = convert.Conversion("supply_200", 2.0, 30, 96, TT)
    with pytest.raises(convert.SimulationError, match="no waveform"):
        supply.block_currents(tmp_path, conversion)
    time = np.arange(0.0, 100e-6, 10e-9)
    busy = np.where(time >= 12.5e-6, 1.2, 0.0)
    names = [name for members in supply.GROUPS.values() for name in members]
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, time * 0] * len(names)))
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, busy, time, busy, time, busy]))
    with pytest.raises(convert.SimulationError, match="less than 96 cycles"):
        supply.block_currents(tmp_path, conversion)
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, time * 0] * 3))
    with pytest.raises(convert.SimulationError, match="currents"):
        supply.block_currents(tmp_path, conversion)
