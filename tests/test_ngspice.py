import pytest

from querycap import ngspice


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.08",
              "SIGNOFF_TEMP": "-40", "SIGNOFF_VTRIM": "1.2", "SIGNOFF_TTRIM": "27"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_bench_environment_read(tmp_path):
    bench = ngspice.signoff_bench(environment(tmp_path))
    assert bench.corner == ngspice.Conditions(1.08, -40.0)
    assert bench.tester == ngspice.Conditions(1.2, 27.0)
    assert bench.corner_name == "ss_cold"
    assert bench.header.startswith(".temp 27")


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_TEMP", "cold"),
                                         ("SIGNOFF_CORNER", None), ("SIGNOFF_HEADER", "/nonexistent/header")])
def test_incomplete_environment_refused(tmp_path, name, value):
    with pytest.raises(ValueError, match="incomplete"):
        ngspice.signoff_bench(environment(tmp_path, **{name: value}))


def test_spiceinit_one_thread_and_the_kits_models(tmp_path):
    ngspice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == len(ngspice.OSDI)
