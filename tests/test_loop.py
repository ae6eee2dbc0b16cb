import numpy as np
import pytest

from querycap import loop

GRID = np.linspace(-0.75, 0.75, 151)


def test_first_cycles_by_hand():
    run = loop.simulate(0.3, 2)
    # d0 = -1 (U2 = 0): U1 = 0.3 + 1, U2 = 1.3 + 1; d1 = +1: U1 = 1.3 + 0.3 - 1, U2 = 2.3 + 0.6 - 1
    assert run.bits == (0, 1)
    assert run.u1 == pytest.approx([0.0, 1.3, 0.6])
    assert run.u2 == pytest.approx([0.0, 2.3, 1.9])


def test_forced_first_decision():
    run = loop.simulate(0.3, 2, first=1)
    assert run.bits[0] == 1
    assert run.u1[1] == pytest.approx(-0.7)
    assert run.u2[1] == pytest.approx(-1.7)
    with pytest.raises(ValueError):
        loop.simulate(0.3, 2, first=0)


def test_mean_decision_tracks_input():
    for x in (-0.6, -0.1, 0.45):
        run = loop.simulate(x, 1024)
        # U1[N] = N x - sum d, and U1 stays bounded
        assert run.decisions.mean() == pytest.approx(x, abs=2.5 / 1024)
        assert run.u1[-1] == pytest.approx(1024 * x - run.decisions.sum(), abs=1e-9)


def test_states_bounded_over_usable_range():
    worst_u1 = worst_u2 = 0.0
    for x in GRID:
        run = loop.simulate(x, 1024)
        worst_u1 = max(worst_u1, np.abs(run.u1).max())
        worst_u2 = max(worst_u2, np.abs(run.u2).max())
    # swing budget: |U1| <= 2.4 and |U2| about 6.0 at |x| = 0.75
    assert 2.0 < worst_u1 <= 2.4
    assert 5.5 < worst_u2 <= 6.0
    assert worst_u1 <= 2.5 and worst_u2 <= 7.0


def test_states_bounded_over_centred_range():
    worst_u2 = max(np.abs(loop.simulate(x, 1024).u2).max() for x in np.linspace(-0.55, 0.55, 111))
    assert 4.0 < worst_u2 <= 4.5


def wrong_sign_peak(x, cycles, polarity):
    """Peak |U2| with Cref2 stepped like Cref: U2' = U2 + g U1' + d."""
    u1 = u2 = peak = 0.0
    for _ in range(cycles):
        decision = polarity * (1.0 if u2 > 0.0 else -1.0)
        u1 = u1 + x - decision
        u2 = u2 + u1 + decision
        peak = max(peak, abs(u2))
    return peak


@pytest.mark.parametrize("polarity", [1, -1])
def test_wrong_cref2_sign_is_unbounded(polarity):
    for x in (-0.5, 0.0, 0.5):
        short = wrong_sign_peak(x, 96, polarity)
        long = wrong_sign_peak(x, 1024, polarity)
        assert short > 50.0
        assert long > 5.0 * short
