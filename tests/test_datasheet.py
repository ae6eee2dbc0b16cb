import math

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
