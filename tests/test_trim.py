import functools
import itertools
import json

import pytest

from querycap import decoder, loop, trim

TEST_POINTS_PF = (1.92, 2.00, 2.08)
SWEEP = tuple(round(0.900 + 0.005 * step, 3) for step in range(41))


def ideal_x(capacitance, base, mim):
    """x of an ideal die whose MIM capacitors (baseline and Cref) are scaled by `mim`."""
    # Nominal values written out, so that a wrong constant in trim does not cancel here.
    return (capacitance - mim * (1.40 + 0.020 * base)) / (0.200 * mim)


def convert(capacitance, base, mim, cycles):
    """Decoded x of the ideal loop on that die."""
    return decoder.decode(loop.simulate(ideal_x(capacitance, base, mim), cycles).bits, cycles)


def probe(mim):
    return {
        code: [(c, convert(c, code, mim, trim.PROBE_CYCLES)) for c in (trim.C_LO_PF, trim.C_HI_PF)]
        for code in trim.probe_codes()
    }


def exact_probe(mim):
    return {code: [(c, ideal_x(c, code, mim)) for c in (1.90, 2.10)] for code in (41, 30, 21)}


def exact_code(mim):
    """Real-valued BASE that centres 2.00 pF on the die."""
    return (2.00 / mim - 1.40) / 0.020


@functools.lru_cache(maxsize=None)
def trim_die(mim):
    probes = probe(mim)
    base = trim.choose_base(probes)
    points = [(c, convert(c, base, mim, trim.TRIM_CYCLES)) for c in (trim.C_LO_PF, trim.C_HI_PF)]
    return probes, points, trim.fit(base, points)


def usable_points(probes):
    return sorted((code, c) for code, points in probes.items() for c, x in points if abs(x) < 0.75)


# PROBE CODES

def test_probe_code_centres_two_picofarads():
    assert trim.probe_codes() == (30,)
    assert abs(trim.nominal_coff(30) - 2.00) <= trim.BASE_STEP_PF / 2.0


@pytest.mark.parametrize("mim", SWEEP)
def test_probe_code_leaves_a_point_in_range(mim):
    # one of C_lo and C_hi within |x| <= 0.55 on every die from MIM 0.9 to 1.1
    assert min(abs(ideal_x(c, trim.probe_codes()[0], mim)) for c in (trim.C_LO_PF, trim.C_HI_PF)) <= 0.556


def test_nominal_baseline_and_reference():
    assert trim.nominal_coff(0) == pytest.approx(1.40)
    assert trim.nominal_coff(30) == pytest.approx(2.00)
    assert trim.nominal_coff(63) == pytest.approx(2.66)
    assert trim.CREF_PF == pytest.approx(0.200)


# STEP 1: CHOICE OF BASE

@pytest.mark.parametrize("mim, code", [(0.90, 41), (0.95, 35), (1.03, 27), (1.10, 21)])
def test_estimate_exact_on_ideal_points(mim, code):
    # Saturated points included: each die leaves two to three of the six in range.
    probes = exact_probe(mim)
    assert 2 <= len(usable_points(probes)) <= 3
    assert trim.estimate_mim(probes) == pytest.approx(mim, rel=1e-12)
    assert trim.choose_base(probes) == code


@pytest.mark.parametrize("mim", [0.95, 1.03])
def test_each_point_estimates_alone(mim):
    for code, points in exact_probe(mim).items():
        for index, (capacitance, x) in enumerate(points):
            if abs(x) >= 0.75:
                continue
            alone = [(capacitance, x), (points[1 - index][0], 0.9)]
            assert trim.estimate_mim({code: alone}) == pytest.approx(mim, rel=1e-12)
            swapped = [(points[1 - index][0], x), (capacitance, 0.9)]
            assert abs(trim.estimate_mim({code: swapped}) - mim) > 0.09


def test_choice_independent_of_order_to_the_bit():
    # six points in range whose estimates differ, so the mean needs all of them
    probes = {41: [(1.90, -0.6935), (2.10, 0.3121)], 30: [(1.90, -0.4047), (2.10, 0.5988)], 21: [(1.90, 0.7012), (2.10, 0.7493)]}
    estimates = [c / (0.2 * x + 1.40 + 0.020 * code) for code, points in probes.items() for c, x in points]
    mean = sum(estimates) / 6.0
    reference = trim.estimate_mim(probes)
    assert reference == pytest.approx(mean, rel=1e-12)
    assert reference == pytest.approx(0.9748, abs=1e-4)
    assert trim.choose_base(probes) == 33
    for order in itertools.permutations(probes.items()):
        for flip in itertools.product((False, True), repeat=3):
            reordered = {code: points[::-1] if f else points for (code, points), f in zip(order, flip)}
            assert trim.estimate_mim(reordered) == reference
            assert trim.choose_base(reordered) == 33


def test_saturated_points_left_out():
    # the 1.90 pF point alone would estimate 1.9 / 1.85 = 1.027 and move BASE to 29
    assert trim.estimate_mim({30: [(1.90, -0.75), (2.10, 0.5)]}) == pytest.approx(1.0, rel=1e-12)
    assert trim.choose_base({30: [(1.90, -0.75), (2.10, 0.5)]}) == 30
    assert trim.choose_base({30: [(2.10, 0.5), (1.90, 0.75)]}) == 30
    mean = (1.90 / (2.00 - 0.2 * 0.7499) + 1.0) / 2.0
    assert trim.estimate_mim({30: [(1.90, -0.7499), (2.10, 0.5)]}) == pytest.approx(mean, rel=1e-12)
    assert trim.choose_base({30: [(1.90, -0.7499), (2.10, 0.5)]}) == 29


def test_saturated_probe_codes_left_out():
    probes = {41: [(1.90, -0.98), (2.10, -0.76)], 30: [(1.90, -0.77), (2.10, 0.194)], 21: [(1.90, 0.123), (2.10, 1.06)]}
    expected = (2.10 / (0.2 * 0.194 + 2.00) + 1.90 / (0.2 * 0.123 + 1.82)) / 2.0
    for order in itertools.permutations(probes.items()):
        assert trim.estimate_mim(dict(order)) == pytest.approx(expected, rel=1e-12)
        assert trim.choose_base(dict(order)) == 27


def test_all_probes_saturated_raise():
    with pytest.raises(trim.TrimError, match="every probe point saturated"):
        trim.choose_base({41: [(1.90, -0.9), (2.10, 0.75)], 30: [(1.90, 0.8), (2.10, -0.75)], 21: [(1.90, 1.0), (2.10, 1.1)]})


def test_nan_probe_counts_as_saturated():
    assert trim.estimate_mim({41: [(1.90, float("nan")), (2.10, float("inf"))], 30: [(1.90, -0.5), (2.10, 0.5)]}) == (
        pytest.approx((1.90 / 1.90 + 2.10 / 2.10) / 2.0, rel=1e-12)
    )
    with pytest.raises(trim.TrimError, match="saturated"):
        trim.choose_base({30: [(1.90, float("nan")), (2.10, float("nan"))]})


@pytest.mark.parametrize(
    "probes, mim",
    [
        ({63: [(1.90, 0.0), (2.10, 0.9)]}, 1.90 / 2.66),   # needs BASE 70
        ({0: [(2.10, 0.0), (1.90, -0.9)]}, 2.10 / 1.40),   # needs BASE -3
    ],
)
def test_die_beyond_baseline_array_raises(probes, mim):
    assert trim.estimate_mim(probes) == pytest.approx(mim, rel=1e-12)
    with pytest.raises(trim.TrimError, match="outside 0 to 63"):
        trim.choose_base(probes)


@pytest.mark.parametrize(
    "probes, message",
    [
        ({}, "no probe"),
        ({64: [(1.90, 0.1), (2.10, -0.1)]}, "not a BASE code"),
        ({30: [(1.90, 0.1)]}, "needs x at C_lo and C_hi"),
        ({30: [(1.90, 0.1), (2.10, -0.1), (2.00, 0.0)]}, "needs x at C_lo and C_hi"),
        ({30: [(0.0, 0.1), (2.10, -0.1)]}, "not a known element"),
        ({30: [(1.90, 0.1), (float("nan"), -0.1)]}, "not a known element"),
    ],
)
def test_bad_probes_raise(probes, message):
    with pytest.raises(ValueError, match=message):
        trim.choose_base(probes)


# STEP 2: GAIN AND OFFSET

def test_fit_recovers_line_in_both_orders():
    gain, offset = 0.206, 2.003
    low = (1.90, (1.90 - offset) / gain)
    high = (2.10, (2.10 - offset) / gain)
    forward = trim.fit(30, [low, high])
    backward = trim.fit(30, [high, low])
    assert forward == backward
    assert forward.gain == pytest.approx(gain, rel=1e-12)
    assert forward.offset == pytest.approx(offset, rel=1e-12)
    assert forward.capacitance((2.08 - offset) / gain) == pytest.approx(2.08, abs=1e-12)


def test_fit_order_independent_to_the_bit():
    points = [(1.90, -0.48713), (2.10, 0.49137)]
    assert trim.fit(30, points) == trim.fit(30, points[::-1])


@pytest.mark.parametrize(
    "points, error, message",
    [
        ([(1.90, -0.75), (2.10, 0.5)], trim.TrimError, "saturated"),
        ([(1.90, 0.5), (2.10, -0.5)], trim.TrimError, "falls"),
        ([(1.90, -0.5), (1.90, 0.5)], ValueError, "line"),
        ([(1.90, 0.1), (2.10, 0.1)], ValueError, "line"),
        ([(1.90, -0.5)], ValueError, "exactly two"),
    ],
)
def test_bad_trim_points_raise(points, error, message):
    with pytest.raises(error, match=message):
        trim.fit(30, points)


# COEFFICIENT FILE

def test_coefficient_file_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    written = trim.Coefficients(27, 0.20612345678901234, 1.9987654321)
    trim.write_coefficients(path, written)
    assert trim.read_coefficients(path) == written
    assert json.loads(path.read_text()) == {"base": 27, "gain_pF": written.gain, "offset_pF": written.offset}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "{",
        '{"base": 30, "gain_pF": 0.2}',
        '{"base": 64, "gain_pF": 0.2, "offset_pF": 2.0}',
        '{"base": "30", "gain_pF": 0.2, "offset_pF": 2.0}',
        '{"base": 30, "gain_pF": -0.2, "offset_pF": 2.0}',
        '{"base": 30, "gain_pF": "fast", "offset_pF": 2.0}',
        '[30, 0.2, 2.0]',
    ],
)
def test_garbled_coefficient_file_raises(tmp_path, text):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="trim"):
        trim.read_coefficients(path)


# WHOLE TRIM ON IDEAL DIES

@pytest.mark.parametrize("mim, code", [(0.90, 41), (0.95, 35), (1.00, 30), (1.03, 27), (1.10, 21)])
def test_die_trimmed_and_test_points_decoded(mim, code):
    _, points, coefficients = trim_die(mim)
    assert coefficients.base == code
    assert coefficients.gain == pytest.approx(0.200 * mim, rel=0.01)
    assert coefficients.offset == pytest.approx(mim * (1.40 + 0.020 * code), abs=0.001)
    assert max(abs(x) for _, x in points) <= 0.6
    for capacitance in TEST_POINTS_PF:
        decoded = coefficients.capacitance(convert(capacitance, code, mim, trim.TRIM_CYCLES))
        assert abs(decoded - capacitance) * 1000.0 <= 0.5


def test_off_centre_die_plus_three_percent():
    # The probe code leaves this die's C_lo beyond |x| = 0.75; C_hi alone estimates the scale.
    probes, points, coefficients = trim_die(1.03)
    assert usable_points(probes) == [(30, 2.10)]
    assert trim.estimate_mim(probes) == pytest.approx(1.03, rel=1e-3)
    assert coefficients.base == 27
    assert points[0][1] == pytest.approx(-0.477, abs=0.005)
    assert points[1][1] == pytest.approx(0.494, abs=0.005)


# Listed miss: at MIM 0.93 the centring code lies at 37.53, and the probes at one code estimate
# the scale 0.03 % high, which rounds to BASE 37; 38 would leave |x| at 0.585 in place of 0.590.
# Both stay within the trim's 0.6.
@pytest.mark.parametrize(
    "mim",
    [
        pytest.param(m, marks=pytest.mark.xfail(raises=AssertionError, strict=True, reason="BASE one code off the best at MIM 0.93"))
        if m == 0.93 else m
        for m in SWEEP
    ],
)
def test_sweep_chosen_code_centres_die(mim):
    probes, points, coefficients = trim_die(mim)
    assert trim.estimate_mim(probes) == pytest.approx(mim, rel=1e-3)
    # within half a code of the real-valued centre, plus the probes' estimation error
    assert abs(coefficients.base - exact_code(mim)) <= 0.55
    # no code does better than half a step off centre: |x| <= 0.5 / m + 0.05
    (c_lo, x_lo), (c_hi, x_hi) = points
    assert (c_lo, c_hi) == (1.90, 2.10)
    assert x_lo < 0.0 < x_hi
    assert max(-x_lo, x_hi) <= 0.5 / mim + 0.05 + 0.003
    for neighbour in (coefficients.base - 1, coefficients.base + 1):
        assert max(abs(convert(c, neighbour, mim, trim.TRIM_CYCLES)) for c in (1.90, 2.10)) >= max(-x_lo, x_hi) - 0.003
    for capacitance in TEST_POINTS_PF:
        decoded = coefficients.capacitance(convert(capacitance, coefficients.base, mim, trim.TRIM_CYCLES))
        assert abs(decoded - capacitance) * 1000.0 <= 0.5


# Listed miss: at MIM 0.905 the centring code falls at 40.497, and both 40 and 41
# leave one trim point at |x| = 0.602; below MIM 0.909 half a BASE step can exceed 0.6.
@pytest.mark.parametrize(
    "mim",
    [
        pytest.param(m, marks=pytest.mark.xfail(raises=AssertionError, strict=True, reason="no BASE code keeps |x| <= 0.6 at MIM 0.905"))
        if m == 0.905 else m
        for m in SWEEP
    ],
)
def test_sweep_trim_points_within_0p6(mim):
    _, points, _ = trim_die(mim)
    assert max(abs(x) for _, x in points) <= 0.6


# CHOPPED MODE: ONE CHOPPED POINT, THE GAIN SHARED

def chopped_x(capacitance, base, mim, cycles, offset_x):
    """Decoded x of a chopped conversion on the ideal loop: the first half balances x + e, the
    second -x + e, each from reset; x = (D1 - D2) / (M (M + 1)), weights written out here."""
    half = cycles // 2
    x = ideal_x(capacitance, base, mim)
    sums = []
    for sense in (1.0, -1.0):
        decisions = loop.simulate(sense * x + offset_x, half).decisions
        sums.append(sum((half - j + 1) * d for j, d in enumerate(decisions)))
    return (sums[0] - sums[1]) / (half * (half + 1))


def unchopped_x(capacitance, base, mim, cycles, offset_x):
    return decoder.decode(loop.simulate(ideal_x(capacitance, base, mim) + offset_x, cycles).bits, cycles)


def test_chopped_fit_takes_the_offset_and_shares_the_gain():
    coefficients = trim.fit(30, [(1.90, -0.5), (2.10, 0.5)])
    chopped = trim.fit_chopped(coefficients, [(1.90, -0.47)])
    assert (chopped.base, chopped.gain, chopped.offset) == (coefficients.base, coefficients.gain, coefficients.offset)
    assert chopped.chopped_gain is None
    assert chopped.chopped_offset == pytest.approx(1.90 + 0.2 * 0.47, abs=1e-12)
    assert chopped.capacitance(0.4, chopped=True) == pytest.approx(1.994 + 0.08, abs=1e-12)
    assert chopped.capacitance(0.4) == pytest.approx(2.08, abs=1e-12)


def test_chopped_fit_independent_of_the_unchopped_points_order():
    points = [(1.90, -0.48713), (2.10, 0.49137)]
    forward = trim.fit_chopped(trim.fit(30, points), [(1.90, -0.47902)])
    backward = trim.fit_chopped(trim.fit(30, points[::-1]), [(1.90, -0.47902)])
    assert forward == backward


def test_chopped_fit_with_two_points_in_both_orders():
    coefficients = trim.fit(30, [(1.90, -0.5), (2.10, 0.5)])
    gain, offset = 0.197, 2.004
    low = (1.90, (1.90 - offset) / gain)
    high = (2.10, (2.10 - offset) / gain)
    forward = trim.fit_chopped(coefficients, [low, high])
    backward = trim.fit_chopped(coefficients, [high, low])
    assert forward == backward
    assert forward.chopped_gain == pytest.approx(gain, rel=1e-12)
    assert forward.chopped_offset == pytest.approx(offset, rel=1e-12)
    assert forward.gain == coefficients.gain
    assert forward.capacitance((2.08 - offset) / gain, chopped=True) == pytest.approx(2.08, abs=1e-12)


@pytest.mark.parametrize("mim", [0.92, 1.00, 1.07])
@pytest.mark.parametrize("offset_fF", [-6.0, 0.0, 9.0])
def test_chopped_trim_on_ideal_dies_with_an_offset(mim, offset_fF):
    # An offset charge e (in units of Cref) shifts both unchopped trim points alike and cancels in
    # the chopped difference: the chopped offset is the baseline's alone, the unchopped one is not.
    offset_x = offset_fF * 1e-3 / (0.200 * mim)
    _, _, plain = trim_die(mim)
    base = plain.base
    points = [(c, unchopped_x(c, base, mim, 96, offset_x)) for c in (1.90, 2.10)]
    coefficients = trim.fit(base, points)
    coefficients = trim.fit_chopped(coefficients, [(1.90, chopped_x(1.90, base, mim, 96, offset_x))])
    assert coefficients.offset - mim * (1.40 + 0.020 * base) == pytest.approx(-offset_fF * 1e-3, abs=0.0006)
    assert coefficients.chopped_offset == pytest.approx(mim * (1.40 + 0.020 * base), abs=0.0006)
    for capacitance in TEST_POINTS_PF:
        plain_error = coefficients.capacitance(unchopped_x(capacitance, base, mim, 96, offset_x)) - capacitance
        chopped_error = coefficients.capacitance(chopped_x(capacitance, base, mim, 96, offset_x), chopped=True) - capacitance
        assert abs(plain_error) * 1e3 <= 0.5
        assert abs(chopped_error) * 1e3 <= 1.0
        # decoded the unchopped way, the chopped value misses by the offset
        assert abs(coefficients.capacitance(chopped_x(capacitance, base, mim, 96, offset_x)) - capacitance) * 1e3 == (
            pytest.approx(abs(offset_fF), abs=1.0))


def test_chopped_decode_without_chopped_coefficients_raises():
    with pytest.raises(trim.TrimError, match="no chopped offset"):
        trim.Coefficients(30, 0.2, 2.0).capacitance(0.1, chopped=True)


@pytest.mark.parametrize(
    "points, error, message",
    [
        ([], ValueError, "one or two"),
        ([(1.90, -0.5), (2.00, 0.0), (2.10, 0.5)], ValueError, "one or two"),
        ([(1.90, -0.75)], trim.TrimError, "saturated"),
        ([(1.90, float("nan"))], trim.TrimError, "saturated"),
        ([(1.90, 0.5), (2.10, -0.5)], trim.TrimError, "falls"),
    ],
)
def test_bad_chopped_points_raise(points, error, message):
    with pytest.raises(error, match=message):
        trim.fit_chopped(trim.Coefficients(30, 0.2, 2.0), points)


def test_chopped_coefficient_file_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    shared = trim.Coefficients(27, 0.2061234, 1.9987654, chopped_offset=1.9991234)
    trim.write_coefficients(path, shared)
    assert trim.read_coefficients(path) == shared
    assert json.loads(path.read_text())["chopped_offset_pF"] == shared.chopped_offset
    assert "chopped_gain_pF" not in json.loads(path.read_text())
    own = trim.Coefficients(27, 0.2061234, 1.9987654, chopped_offset=1.9991234, chopped_gain=0.2063)
    trim.write_coefficients(path, own)
    assert trim.read_coefficients(path) == own


@pytest.mark.parametrize(
    "extra",
    ['"chopped_offset_pF": "2.0"', '"chopped_offset_pF": null', '"chopped_offset_pF": true',
     '"chopped_gain_pF": 0.2', '"chopped_offset_pF": 2.0, "chopped_gain_pF": -0.2'],
)
def test_garbled_chopped_coefficients_raise(tmp_path, extra):
    path = tmp_path / "trim.json"
    path.write_text('{"base": 30, "gain_pF": 0.2, "offset_pF": 2.0, ' + extra + '}')
    with pytest.raises(ValueError, match="trim"):
        trim.read_coefficients(path)
