import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from querycap import decoder, loop, model, trim

CASES = Path(__file__).parent / "cases"
NOMINAL_CAPACITORS = {"cint1": 3.0, "cref": 0.2, "cs2": 0.5, "cint2": 1.5, "cref2": 0.033, "coff_fixed": 1.40,
                      **{f"coff_bit{bit}": 0.020 * 2 ** bit for bit in range(6)}}


def parameters(**changes):
    base = model.Parameters(
        vdd=1.2, temp=27.0, gain_db=60.0, tau_s=50e-9, trip_v=0.6, vg_leak_a=0.0, ota1_cds_v2=0.0,
        vn_white=10e-9, flicker_corner_hz=50e3, cmp_offset_v=0.0, ota1_cin_pf=0.5,
        capacitors=dict(NOMINAL_CAPACITORS))
    return replace(base, **changes)


def ideal_terms(x, **changes):
    """Terms of a noiseless, lossless loop at input x, with the given fields changed."""
    t = model.Terms(x=np.array([x]), settled=1.0, keep=np.array([1.0]), g=1.0, threshold=0.0,
                    sigma1=np.array([0.0]), sigma2=0.0)
    return replace(t, **changes)


def decoded(t, cycles=1024):
    return model.decode_bits(model.run_loop(t, cycles, np.random.default_rng(1)))[0]


# LOOP AND DECODER

def test_lossless_loop_matches_the_ideal_equations():
    for x in (-0.43, 0.0, 0.137, 0.55):
        bits = model.run_loop(ideal_terms(x), 256, np.random.default_rng(3))[0]
        assert "".join(str(int(b)) for b in bits) == "".join(map(str, loop.simulate(x, 256).bits))


def test_decode_bits_is_the_decoder():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, size=(5, 96)).astype(np.int8)
    expected = [decoder.decode("".join(map(str, row)), 96) for row in bits]
    assert model.decode_bits(bits) == pytest.approx(expected, abs=1e-12)


# FINITE GAIN

def test_leak_lambda_formula():
    # 10.4 pF on VG, 42 dB, 3 pF: 10.4 / (125.9 x 3) = 2.75 %
    assert model.leak_lambda(10.4, 42.0, 3.0) == pytest.approx(10.4 / (10 ** 2.1 * 3.0), rel=1e-12)
    assert model.leak_lambda(10.4, 42.0, 3.0) == pytest.approx(0.0275, rel=0.01)


def test_leak_gain_error_against_its_closed_form():
    # Bounded states give mean(d) = x / (1 + lambda / g): a gain error of -lambda / g.
    lam = 0.02
    for x in (0.3, -0.3):
        leaky = decoded(ideal_terms(x, keep=np.array([1.0 - lam])), 1024)
        closed_form = x / (1.0 + lam)
        assert abs(leaky - closed_form) < 0.1 * abs(x - closed_form)
        assert abs(leaky) < abs(x)


# SETTLING

def test_settling_error_formula_and_first_cycle():
    assert model.settling_error(100e-9) == pytest.approx(math.exp(-24.0), rel=1e-12)
    assert model.settling_error(1.2e-6) == pytest.approx(math.exp(-2.0), rel=1e-12)
    with pytest.raises(ValueError):
        model.settling_error(0.0)

    # One cycle from reset: U1 = (1 - eps) (x - d0), with d0 = -1 at U2 = 0.
    settled = 1.0 - math.exp(-2.0)
    t = ideal_terms(0.25, settled=settled)
    bits = model.run_loop(t, 96, np.random.default_rng(1))[0]
    assert bits[0] == 0
    # U2 after cycle 0 is U1 + 1 = 1.25 settled, > 0, so cycle 1 decides +1.
    assert bits[1] == 1


def test_settling_error_leaves_the_decoders_direct_term():
    # Settling scales each cycle's charge by s, input and reference alike, but the decoder's
    # direct term (1/g) sum d is not scaled: x - decode = (1 - s)/s 2x/(N + 1) plus the residue.
    settled = 1.0 - math.exp(-2.0)
    for x in (0.5, -0.5):
        error = decoded(ideal_terms(x, settled=settled)) - x
        assert error == pytest.approx(-(1 - settled) / settled * 2 * x / 1025, rel=0.15)


# KT/C AND OTA NOISE

def test_ktc_against_its_formula():
    assert model.ktc_charge_variance(1e-12, 27.0) == pytest.approx(1.380649e-23 * 300.15 * 1e-12, rel=1e-12)
    assert model.ktc_charge_variance(2e-12, 105.0, 2.0 / 3.0) == pytest.approx(
        2.0 / 3.0 * 1.380649e-23 * 378.15 * 2e-12, rel=1e-12)


def test_az_ktc_in_units_of_the_loop():
    p = parameters()
    t = model.terms(np.array([2.0]), 30, p, sources=("az_ktc",))
    c_vg = 2.0 + 2.0 + 0.2 + 5.0 + 0.5
    expected = math.sqrt(1.380649e-23 * 300.15 * c_vg * 1e-12) / (1.2 * 0.2e-12)
    assert t.sigma1[0] == pytest.approx(expected, rel=1e-9)
    assert t.sigma2 == 0.0


def test_ota1_input_capacitance_enters_c_vg():
    # C_VG = Cx 2 + Coff(30) 2.0 + Cref 0.2 + Cp2 5 + OTA1 1.0 = 10.2 pF
    assert model.c_vg(2.0, 2.0, 0.2, 1.0) == pytest.approx(10.2)
    small, large = parameters(ota1_cin_pf=0.5), parameters(ota1_cin_pf=1.0)
    cx = np.array([2.0])
    # kT/C on VG goes as C_VG: 9.7 pF against 10.2 pF
    ratio = model.terms(cx, 30, large, ("az_ktc",)).sigma1[0] / model.terms(cx, 30, small, ("az_ktc",)).sigma1[0]
    assert ratio == pytest.approx(math.sqrt(10.2 / 9.7), rel=1e-9)
    # the leak, 1 - keep = C_VG / (A Cint1), at 60 dB: 10.2 / 3000
    assert 1.0 - model.terms(cx, 30, large, ("gain_leak",)).keep[0] == pytest.approx(10.2 / 3000.0, rel=1e-9)
    for bad in (0.0, -0.5, float("nan")):
        with pytest.raises(ValueError):
            parameters(ota1_cin_pf=bad)


def test_cds_transfer_at_known_frequencies():
    period = model.CDS_S
    assert model.cds_transfer(1.0 / (2 * period)) == pytest.approx(4.0)
    assert model.cds_transfer(1.0 / period) == pytest.approx(0.0, abs=1e-20)
    assert model.cds_transfer(1.0 / (6 * period)) == pytest.approx(1.0)
    # a low frequency: (2 pi f T)^2
    assert model.cds_transfer(100.0) == pytest.approx((2 * math.pi * 100.0 * period) ** 2, rel=1e-4)


def test_cds_variance_of_white_noise_is_twice_its_band():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 10e-9)
    variance = model.cds_variance(frequency, density, 5e6)
    assert variance == pytest.approx(2 * (10e-9) ** 2 * 5e6, rel=0.02)


def test_cds_of_flicker_well_below_the_sample_rate():
    # K / f up to B << 1/T: the CDS leaves K (2 pi T)^2 B^2 / 2, far below K ln(B / 1 kHz)
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt(1e-12 / frequency)
    cds = model.cds_variance(frequency, density, 20e3)
    assert cds == pytest.approx(1e-12 * (2 * math.pi * model.CDS_S) ** 2 * 20e3 ** 2 / 2, rel=0.03)
    assert cds < 0.05 * 1e-12 * math.log(20)


def test_white_floor_and_corner():
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt((10e-9) ** 2 * (1 + 50e3 / frequency))
    floor, corner = model.white_and_corner(frequency, density, 5e6)
    assert floor == pytest.approx(10e-9, rel=0.01)
    assert 40e3 <= corner <= 50e3


def test_garbled_spectrum_fails():
    frequency = np.logspace(3, 7, 5)
    with pytest.raises(ValueError):
        model.cds_variance(frequency, np.array([1e-8, 1e-8, -1e-8, 1e-8, 1e-8]), 1e6)
    with pytest.raises(ValueError):
        model.cds_variance(frequency, np.array([1e-8, 1e-8, float("nan"), 1e-8, 1e-8]), 1e6)
    with pytest.raises(ValueError):
        model.cds_variance(frequency[::-1], np.full(5, 1e-8), 1e6)
    with pytest.raises(ValueError):
        model.cds_variance(frequency, np.full(4, 1e-8), 1e6)


# COMPARATOR OFFSET

def test_cmp_threshold_formula():
    # 5 mV on OUT2 with Cint2 = 1.5 pF is 7.5 fC, or 0.189 of VDD Cref2 at 1.2 V
    assert model.cmp_threshold(5e-3, 1.2, 1.5, 0.033) == pytest.approx(5e-3 * 1.5 / (1.2 * 0.033))


def test_cmp_offset_shifts_the_residue_with_its_sign():
    # x - decode = U2[N] / (N (N + 1) / 2), and U2 hovers about the threshold.
    cycles = 96
    scale = cycles * (cycles + 1) / 2
    xs = np.linspace(-0.5, 0.5, 201)
    for threshold in (2.0, -2.0):
        t = model.Terms(x=xs, settled=1.0, keep=np.ones_like(xs), g=1.0, threshold=threshold,
                        sigma1=np.zeros_like(xs), sigma2=0.0)
        shift = np.mean(xs - model.decode_bits(model.run_loop(t, cycles, np.random.default_rng(1)))) * scale
        assert 0.5 * threshold < shift < 1.5 * threshold if threshold > 0 else 1.5 * threshold < shift < 0.5 * threshold


def read_threshold_case(tmp_path, falling):
    """A strobe every microsecond while OUT2 - REF2 ramps through +4 mV, either way."""
    time = np.arange(0, 40e-6, 10e-9)
    strobe = np.where((time % 1e-6) < 0.5e-6, 1.2, 0.0)
    difference = (20e-3 - 1e-3 * time / 1e-6) if falling else (-20e-3 + 1e-3 * time / 1e-6)
    # the decision of each strobe, held until the next
    held = np.interp(np.floor(time / 1e-6) * 1e-6, time, difference)
    bs = np.where(held > 4e-3, 1.2, 0.0)
    table = np.column_stack([time, 0.6 + difference, time, np.full_like(time, 0.6), time, bs, time, strobe])
    path = tmp_path / ("falling.txt" if falling else "rising.txt")
    np.savetxt(path, table)
    return path


def test_read_threshold_in_both_directions(tmp_path):
    for falling in (True, False):
        threshold = model.read_threshold(read_threshold_case(tmp_path, falling), 1.2)
        assert threshold == pytest.approx(4.5e-3 if falling else 4.5e-3, abs=0.6e-3)


def test_read_threshold_one_way_fails(tmp_path):
    path = read_threshold_case(tmp_path, True)
    table = np.loadtxt(path)
    table[:, 5] = 1.2
    np.savetxt(path, table)
    with pytest.raises(model.SimulationError):
        model.read_threshold(path, 1.2)


# LEAKS AND MISMATCH

def test_rx_and_vg_leaks_add_to_cx():
    p = parameters(trip_v=0.6, vg_leak_a=0.5e-9)
    plain = model.terms(np.array([2.0]), 30, p, sources=()).x[0]
    rx = model.terms(np.array([2.0]), 30, p, sources=("rx_leak",)).x[0]
    leak = model.terms(np.array([2.0]), 30, p, sources=("vg_leakage",)).x[0]
    # 0.6 V / 10 GOhm for 2.4 us over 1.2 V is 0.12 fF; 0.5 nA for 2.4 us is 1.0 fF
    assert (rx - plain) * 0.2e3 == pytest.approx(0.12, rel=1e-6)
    assert (leak - plain) * 0.2e3 == pytest.approx(1.0, rel=1e-6)


def test_mismatch_moves_g_and_x_only_when_switched_on():
    capacitors = dict(NOMINAL_CAPACITORS, cref2=0.0333, cref=0.201)
    p = parameters(capacitors=capacitors)
    on = model.terms(np.array([2.0]), 30, p, sources=("mismatch",))
    off = model.terms(np.array([2.0]), 30, p, sources=())
    assert on.g == pytest.approx(0.5 * 0.201 / (3.0 * 0.0333))
    assert off.g == pytest.approx(0.5 * 0.2 / (3.0 * 0.033))
    assert on.x[0] == pytest.approx((2.0 - 2.0) / 0.201 + 0.0, abs=1e-12)


# ACCURACY OF THE 96-CYCLE TRIM AT OTHER LENGTHS

def test_trim_error_is_the_worst_mean_over_the_grid():
    cx = np.array([[1.90, 1.90], [2.00, 2.00], [2.10, 2.10]])
    # mean errors +0.02, -0.05 and +0.01 fF
    decoded = cx + np.array([[1e-5, 3e-5], [-4e-5, -6e-5], [0.0, 2e-5]])
    assert model.trim_error_of(cx, decoded) == pytest.approx(0.05, rel=1e-6)
    with pytest.raises(ValueError):
        model.trim_error_of(cx, decoded[:2])
    with pytest.raises(ValueError):
        model.trim_error_of(cx, np.where(cx > 2.05, np.nan, decoded))
    with pytest.raises(ValueError):
        model.trim_error_of(np.array([[1.90, 2.00]]), np.array([[1.90, 2.00]]))


def test_trim_error_of_an_offset_die_at_every_length():
    # An ideal loop on the nominal die (Coff(30) = 2.0, Cref = 0.2) decodes Cx = 2.0 + 0.2 x up to
    # its residue, below 0.06 fF at 96 cycles and 0.003 fF at 1024 over this grid; coefficients
    # 1 fF high read 1 fF high at every length.
    coefficients = trim.Coefficients(30, 0.2, 2.001)
    for cycles, residue in ((96, 0.06), (1024, 0.003)):
        cx, decoded = model.grid_conversions(coefficients, parameters(), cycles, seed=1, sources=(), trials=2)
        assert cx.shape == decoded.shape == (len(model.CX_GRID_PF), 2)
        assert 1.0 <= model.trim_error_of(cx, decoded) <= 1.0 + residue


# WORST DIE

def test_worst_die_in_both_orders():
    assert model.worst_die({1: 10.0, 2: 12.5, 3: 11.0}) == 2
    assert model.worst_die({3: 11.0, 2: 12.5, 1: 10.0}) == 2
    with pytest.raises(ValueError):
        model.worst_die({})


# PARSING AND MISSING INPUTS

def test_figures_missing_or_garbled_fail():
    assert model.figures("gain_dB = 61.5\ntrip_V = 0.61\n", ["gain_dB", "trip_V"]) == {"gain_dB": 61.5, "trip_V": 0.61}
    with pytest.raises(model.SimulationError):
        model.figures("gain_dB = 61.5\n", ["gain_dB", "trip_V"])
    with pytest.raises(model.SimulationError):
        model.figures("gain_dB = 6x1\n", ["gain_dB"])
    with pytest.raises(model.SimulationError):
        model.figures("gain_dB = nan\n", ["gain_dB"])


def test_missing_or_garbled_parameter_fails():
    capacitors = dict(NOMINAL_CAPACITORS)
    del capacitors["cref2"]
    with pytest.raises(ValueError):
        parameters(capacitors=capacitors)
    with pytest.raises(ValueError):
        parameters(capacitors=dict(NOMINAL_CAPACITORS, cref=-0.2))
    with pytest.raises(ValueError):
        parameters(gain_db=float("nan"))
    with pytest.raises(ValueError):
        parameters(tau_s=0.0)
    with pytest.raises(ValueError):
        model.terms(np.array([2.0]), 30, parameters(), sources=("az_ktc", "nokit_source"))


def test_corner_header_mismatch_and_missing_lines():
    header = "\n".join([
        "* tt",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".option seed=1 reltol=1e-4 method=gear",
        ".temp 27",
        ".param vdd=1.2",
    ])
    text = model.corner_header(header, model.Conditions(1.08, -40.0), seed=3)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "cap_typ_mismatch" in text and "seed=3 " in text
    assert ".temp -40" in text and ".param vdd=1.08" in text
    assert "mismatch" not in model.corner_header(header, model.Conditions(1.2, 27.0))
    with pytest.raises(model.SimulationError):
        model.corner_header(header.replace(".temp 27", ""), model.Conditions(1.2, 27.0))
    with pytest.raises(model.SimulationError):
        model.corner_header(header.replace(".lib /kit/cornerCAP.lib cap_typ", ""), model.Conditions(1.2, 27.0), seed=2)


def test_ota1_input_capacitance_of_a_known_deck(tmp_path):
    # Stand-ins for qc_int1 and qc_bias: 0.8 pF to vss and 0.15 pF to vdd count; Cint1, Cref,
    # the wiring to OUT1 and a 1 GOhm leak do not.
    header = "* test\n.temp 27\n.param vdd=1.2\n"
    conditions = model.Conditions(1.2, 27.0)
    value = model.measure_ota1_cin(tmp_path, header, CASES / "ota1_cin_known.spice", conditions)
    assert value == pytest.approx(0.95, rel=2e-3)
    # a netlist without the cells cannot be measured
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(model.SimulationError):
        model.measure_ota1_cin(tmp_path / "empty", header, empty, conditions)


def test_capacitor_deck_needs_every_group():
    netlist = "\n".join([
        ".subckt qc_int1 vg c1 cref",
        "XC1 vg c1 cap_cmim w=10e-6 l=10e-6 m=1",
        ".ends",
    ])
    with pytest.raises(model.SimulationError):
        model.capacitor_deck(netlist)


def test_convert_returns_a_bitstream_and_fixed_seeds_repeat():
    p = parameters(ota1_cds_v2=(30e-6) ** 2)
    first = model.convert(2.03, 30, 96, p, seed=5)
    assert len(first) == 96 and set(first) <= {"0", "1"}
    assert model.convert(2.03, 30, 96, p, seed=5) == first
    x = decoder.decode(first, 96)
    assert x == pytest.approx(0.15, abs=0.02)
    with pytest.raises(ValueError):
        model.convert(2.03, 30, 100, p, seed=5)


def test_cds_and_floor_below_the_first_noise_point():
    # A loop that closes at 300 Hz: the density held flat below 1 kHz, (2 pi f T)^2 small
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 100e-9)
    variance = model.cds_variance(frequency, density, 300.0)
    assert variance == pytest.approx((100e-9) ** 2 * (2 * math.pi * model.CDS_S) ** 2 * 300.0 ** 3 / 3, rel=0.01)
    assert model.white_and_corner(frequency, density, 300.0) == (pytest.approx(100e-9), 1e3)


# CHOPPED CONVERSIONS

ONE_CREF = dict(NOMINAL_CAPACITORS, cref2=0.1 / 3.0)   # g = Cs2 Cref / (Cint1 Cref2) = 1 exactly


def offset_terms(signal, e, cycles_shape=None):
    """An ideal loop whose first half sees signal + e and whose second sees -signal + e."""
    signal = np.asarray(signal, dtype=float)
    return model.Terms(x=signal + e, settled=1.0, keep=np.ones_like(signal), g=1.0, threshold=0.0,
                       sigma1=np.zeros_like(signal), sigma2=0.0, x_inverted=-signal + e)


def test_busy_cycles_of_both_modes():
    periods, busy = model.busy_cycles(96)
    assert periods == 97 and list(busy) == list(range(1, 97))
    periods, busy = model.busy_cycles(96, chop=True)
    # reset, 48 busy, the half-way reset, 48 busy
    assert periods == 98 and list(busy) == list(range(1, 49)) + list(range(50, 98))


def test_chopped_decode_cancels_the_offset_at_every_length():
    signals = np.linspace(-0.5, 0.5, 41)
    e = 0.02                                   # 4 fF of offset against Cref = 200 fF
    for cycles in model.CHOPPED_LENGTHS:
        half = cycles // 2
        t = offset_terms(signals, e)
        chopped = model.decode_chopped_bits(model.run_loop(t, cycles, np.random.default_rng(1), chop=True))
        # each half's residue is |U2| / (M (M + 1) / 2), |U2| below 4 on this loop
        assert np.max(np.abs(chopped - signals)) < 8.0 / (half * (half + 1))
        plain = model.decode_bits(model.run_loop(t, cycles, np.random.default_rng(1)))
        assert np.max(np.abs(plain - (signals + e))) < 4.0 / (cycles * (cycles + 1) / 2)
        assert np.mean(plain - signals) == pytest.approx(e, abs=0.1 * e)


def test_chopped_decode_takes_each_half_with_its_own_weights():
    # first half all ones, second all zeros: D1 = -D2 = sum of (M - j + 1) = M (M + 3) / 2
    cycles, half = 96, 48
    bits = "1" * half + "0" * half
    assert model.decode_conversion(bits, cycles, chop=True) == pytest.approx(
        2 * half * (half + 3) / 2 / (half * (half + 1)), rel=1e-12)
    # the same stream decoded whole weighs the first bits by N - j + 1, which is not the chopped answer
    assert decoder.decode(bits, cycles) != pytest.approx(model.decode_conversion(bits, cycles, chop=True), abs=0.1)
    rng = np.random.default_rng(3)
    rows = rng.integers(0, 2, size=(4, 256)).astype(np.int8)
    for row in rows:
        d = 2.0 * row - 1.0
        weights = 128 - np.arange(128) + 1.0
        expected = (d[:128] @ weights - d[128:] @ weights) / (128 * 129)
        assert model.decode_conversion("".join(map(str, row)), 256, chop=True) == pytest.approx(expected, abs=1e-12)
        assert model.decode_chopped_bits(row) == pytest.approx(expected, abs=1e-12)


def test_chopped_decode_of_garbled_streams_fails():
    with pytest.raises(ValueError):
        model.decode_conversion("01" * 48, 32, chop=True)        # not a chopped length
    with pytest.raises(ValueError):
        model.decode_conversion("01" * 47, 96, chop=True)        # truncated
    with pytest.raises(ValueError):
        model.decode_conversion("01" * 47 + "0x", 96, chop=True)  # garbled
    with pytest.raises(ValueError):
        model.decode_chopped_bits(np.zeros(95, dtype=np.int8))
    with pytest.raises(ValueError):
        model.convert(2.0, 30, 32, parameters(), seed=1, chop=True)


def test_offset_terms_follow_neither_sense_and_the_plates_turn():
    # vos = 0.5 mV on C_VG = 2.03 + 2 + 0.2 + 5 + 0.5 = 9.73 pF at 1.2 V: 4.05 fF; 2.5 nA over 2.4 us: 5.0 fF
    p = parameters(vos_v=0.5e-3, vg_leak_a=2.5e-9)
    cx = np.array([2.03])
    plain = model.terms(cx, 30, p, sources=())
    offset = model.terms(cx, 30, p, sources=("ota1_offset",))
    leak = model.terms(cx, 30, p, sources=("vg_leakage",))
    assert plain.x[0] == pytest.approx(0.15) and plain.x_inverted[0] == pytest.approx(-0.15)
    assert (offset.x - plain.x)[0] * 200 == pytest.approx(9.73 * 0.5e-3 / 1.2 * 1e3, rel=1e-9)
    assert (offset.x_inverted - plain.x_inverted)[0] == pytest.approx((offset.x - plain.x)[0], rel=1e-12)
    assert (leak.x - plain.x)[0] * 200 == pytest.approx(5.0, rel=1e-9)
    assert (leak.x_inverted - plain.x_inverted)[0] * 200 == pytest.approx(5.0, rel=1e-9)


def test_rx_leak_follows_the_plate_in_chopped_mode():
    # trip 0.3 V, VDD 1.2 V, 10 GOhm over 2.4 us: CXD high in p2 gives (1.2 - 0.3) V, 0.18 fF;
    # with INV CXD sits low in p2 and gives -0.3 V, -0.06 fF; chopped keeps their half difference, 0.12 fF
    p = parameters(trip_v=0.3)
    plain = model.terms(np.array([2.03]), 30, p, sources=())
    rx = model.terms(np.array([2.03]), 30, p, sources=("rx_leak",))
    assert (rx.x - plain.x)[0] * 0.2e3 == pytest.approx(0.18, rel=1e-9)
    assert (rx.x_inverted - plain.x_inverted)[0] * 0.2e3 == pytest.approx(-0.06, rel=1e-9)

    # on the model's own loop, residue-free: exactly the leak's share of each mode
    p = parameters(trip_v=0.3, capacitors=dict(ONE_CREF))
    for chop, leak_ff in ((False, 0.18), (True, 0.12)):
        bits, ends = model.convert_states(2.03, 30, 1024, p, seed=1, sources=("rx_leak", "mismatch"), chop=chop)
        x = model.residue_free(bits, 1024, ends, chop)
        assert x * 0.2e3 == pytest.approx(30.0 + leak_ff, abs=1e-6)


# RESIDUE-FREE VALUES FROM THE END STATES

def test_residue_free_values_are_x_on_the_ideal_loop():
    p = parameters(capacitors=dict(ONE_CREF))
    assert p.g == pytest.approx(1.0, rel=1e-12)
    for cx in (1.9137, 2.0, 2.0862):
        x = (cx - 2.0) / 0.2
        for cycles in model.CHOPPED_LENGTHS:
            bits, ends = model.convert_states(cx, 30, cycles, p, seed=2, sources=("mismatch",))
            assert len(bits) == cycles and len(ends) == 1
            assert decoder.decode(bits, cycles) + ends[0] / (cycles * (cycles + 1) / 2) == pytest.approx(x, abs=1e-9)
            assert model.convert(cx, 30, cycles, p, seed=2, sources=("mismatch",)) == bits

            bits, ends = model.convert_states(cx, 30, cycles, p, seed=2, sources=("mismatch",), chop=True)
            half = cycles // 2
            assert len(bits) == cycles and len(ends) == 2
            d = 2.0 * np.array([int(b) for b in bits]) - 1.0
            weights = half - np.arange(half) + 1.0
            first, second = d[:half] @ weights, d[half:] @ weights
            assert (first + ends[0] - second - ends[1]) / (half * (half + 1)) == pytest.approx(x, abs=1e-9)
            assert model.residue_free(bits, cycles, ends, chop=True) == pytest.approx(x, abs=1e-9)
            # the decoded value alone misses x by its residue, which the end states carry
            residue = abs(model.decode_conversion(bits, cycles, chop=True) - x)
            assert residue == pytest.approx(abs(ends[0] - ends[1]) / (half * (half + 1)), abs=1e-9)


def test_residue_free_values_agree_with_x_within_the_white_noise():
    # White noise n on U1 each cycle: x_rf - x = sum over j of (N - j) n_j / (N (N + 1) / 2), so its rms
    # is sigma sqrt(sum of m^2, m = 1..N) / (N (N + 1) / 2); chopped, two halves of M: sigma sqrt(2 sum m^2) / (M (M + 1)).
    p = parameters(capacitors=dict(ONE_CREF), temp=105.0)
    sigma = model.terms(np.array([2.031]), 30, p, sources=("az_ktc", "mismatch")).sigma1[0]
    x = (2.031 - 2.0) / 0.2
    cycles, half = 96, 48
    for chop in (False, True):
        errors = []
        for seed in range(300):
            bits, ends = model.convert_states(2.031, 30, cycles, p, seed, sources=("az_ktc", "mismatch"), chop=chop)
            errors.append(model.residue_free(bits, cycles, ends, chop) - x)
        squares = sum(m * m for m in range(1, (half if chop else cycles) + 1))
        expected = (sigma * math.sqrt(2 * squares) / (half * (half + 1)) if chop
                    else sigma * math.sqrt(squares) / (cycles * (cycles + 1) / 2))
        assert np.std(errors) == pytest.approx(expected, rel=0.12)
        assert abs(np.mean(errors)) < 4 * expected / math.sqrt(300)


def test_residue_free_of_garbled_end_states_fails():
    bits = "01" * 48
    for chop, ends in ((False, ()), (False, (0.1, 0.2)), (True, (0.1,)), (False, (float("nan"),)),
                       (True, (0.1, float("inf")))):
        with pytest.raises(ValueError):
            model.residue_free(bits, 96, ends, chop)


# THE CHOPPED TRIM

def test_trim_die_sets_the_chopped_offset_without_the_offset_terms():
    # 2.5 nA into VG is 5.0 fF at 1.2 V: the unchopped offset reads it, the chopped offset does not.
    # Rx adds 0.12 fF to both at trip 0.6 V. Residues: up to 0.2 fF unchopped, 0.6 fF chopped at 96 cycles.
    p = parameters(vg_leak_a=2.5e-9)
    coefficients = model.trim_die(p, seed=4)
    assert coefficients.base == 30
    assert coefficients.gain == pytest.approx(0.2 / (1 + model.leak_lambda(9.7, 60.0, 3.0)), rel=0.01)
    assert coefficients.offset == pytest.approx(2.0 - 0.12e-3 - 5.0e-3, abs=0.4e-3)
    assert coefficients.chopped_offset == pytest.approx(2.0 - 0.12e-3, abs=0.8e-3)
    assert coefficients.chopped_gain == pytest.approx(coefficients.gain, rel=0.01)


def test_chopped_grid_needs_the_chopped_offset():
    with pytest.raises(trim.TrimError):
        model.grid_conversions(trim.Coefficients(30, 0.2, 2.0), parameters(), 96, seed=1, sources=(), trials=1,
                               chop=True)
    cx, decoded = model.grid_conversions(trim.Coefficients(30, 0.2, 2.0, chopped_offset=2.002), parameters(), 1024,
                                         seed=1, sources=(), trials=1, chop=True)
    assert model.trim_error_of(cx, decoded) == pytest.approx(2.0, abs=0.01)


def test_residues_of_both_modes_at_96_cycles():
    # with e = 0 the inverted half mirrors the first, so the two residues add: about four times the plain one
    plain, plain_rms = model.residues(96)
    chopped, chopped_rms = model.residues(96, chop=True)
    # on Cref = 200 fF: 0.14 fF largest and 0.055 fF rms plain, 0.61 and 0.22 fF chopped
    assert 0.6e-3 < plain < 0.8e-3 and 2.8e-3 < chopped < 3.2e-3
    assert 0.24e-3 < plain_rms < 0.31e-3 and 0.95e-3 < chopped_rms < 1.2e-3


# OTA1'S NOISE AS ONE SERIES

def tt_like_spectrum():
    """10.8 nV/rtHz with a 90 kHz flicker corner, falling above 1 MHz, as OTA1's at typical."""
    frequency = np.logspace(3, 7, 81)
    density = 10.8e-9 * np.sqrt(1.0 + 90e3 / frequency) / np.sqrt(1.0 + (frequency / 5e6) ** 2)
    return frequency, density


def test_series_and_independent_part_make_up_the_cds_variance():
    frequency, density = tt_like_spectrum()
    bandwidth = 3.5e6
    total = model.cds_variance(frequency, density, bandwidth)
    independent = model.cds_white_variance(frequency, density, bandwidth)
    below = model.cds_variance(frequency, density, 1e5)
    assert below + independent == pytest.approx(total, rel=1e-3)
    assert 0.005 * total < below < 0.1 * total

    series = model.cds_series(frequency, density, bandwidth, 200_000, np.random.default_rng(3))
    assert np.var(series) == pytest.approx(below, rel=0.03)
    cycle_noise = series + np.random.default_rng(4).standard_normal(len(series)) * math.sqrt(independent)
    assert np.var(cycle_noise) == pytest.approx(total, rel=0.02)

    # a loop that closes below half the clock rate leaves nothing to the independent term
    assert model.cds_white_variance(frequency, density, 50e3) == 0.0


def test_model_terms_keep_the_cds_variance():
    frequency, density = tt_like_spectrum()
    bandwidth = model.noise_bandwidth(2.2e6)
    total = model.cds_variance(frequency, density, bandwidth)
    white = parameters(ota1_cds_v2=total, tau_s=1 / (2 * math.pi * 2.2e6))
    coloured = replace(white, ota1_noise_hz=tuple(frequency), ota1_noise_v=tuple(density))
    cx = np.full(400, 2.03)
    t_white = model.terms(cx, 30, white, sources=("ota1_noise",))
    t_coloured = model.terms(cx, 30, coloured, sources=("ota1_noise",))
    assert t_white.ota1_spectrum is None and t_coloured.ota1_spectrum is not None
    series = model.ota1_noise_series(t_coloured, cx.shape, 1024, False, np.random.default_rng(5))
    variance = t_coloured.sigma1[0] ** 2 + np.var(series)
    assert variance == pytest.approx(t_white.sigma1[0] ** 2, rel=0.03)


def test_cds_flicker_correlates_from_cycle_to_cycle_and_white_does_not():
    # K / f after the CDS: correlation at lag m is the integral of S |H|^2 cos(2 pi f m P) over that of S |H|^2
    frequency = np.logspace(0, 7, 141)
    flicker = np.sqrt(1e-12 / frequency)
    series = model.cds_series(frequency, flicker, 1e5, 2 ** 20, np.random.default_rng(6))
    grid = np.linspace(1.0, 1e5, 200_001)
    weight = 1e-12 / grid * model.cds_transfer(grid)
    for lag in (1, 2):
        expected = np.sum(weight * np.cos(2 * np.pi * grid * lag * model.PERIOD_S)) / np.sum(weight)
        assert np.corrcoef(series[:-lag], series[lag:])[0, 1] == pytest.approx(expected, abs=0.01)
    assert np.corrcoef(series[:-1], series[1:])[0, 1] < -0.3

    # white to 3.5 MHz: the series and the independent term together are white from cycle to cycle
    white = np.full_like(frequency, 10e-9)
    rng = np.random.default_rng(7)
    cycle_noise = (model.cds_series(frequency, white, 3.5e6, 2 ** 18, rng)
                   + rng.standard_normal(2 ** 18) * math.sqrt(model.cds_white_variance(frequency, white, 3.5e6)))
    for lag in (1, 2, 5):
        assert abs(np.corrcoef(cycle_noise[:-lag], cycle_noise[lag:])[0, 1]) < 0.01


def test_flicker_correlates_across_conversions_before_the_cds():
    # With the two samples one period apart, the series is v[k] - v[k-1]: its running sum is v itself,
    # whose Allan deviation over any span is flat at sqrt(2 ln2 K) for S = K / f.
    frequency = np.logspace(0, 7, 141)
    series = model.cds_series(frequency, np.sqrt(1e-12 / frequency), 1e5, 2 ** 20, np.random.default_rng(4),
                              delay_s=model.PERIOD_S)
    deviations = model.allan_deviation(np.cumsum(series), [4, 16, 64, 256, 1024])
    assert deviations == pytest.approx(np.full(5, math.sqrt(2 * math.log(2) * 1e-12)), rel=0.05)


def test_series_places_each_conversion_back_to_back():
    frequency, density = tt_like_spectrum()
    p = replace(parameters(), ota1_noise_hz=tuple(frequency), ota1_noise_v=tuple(density))
    t = model.terms(np.array([2.0, 2.1]), 30, p, sources=("ota1_noise",))
    for chop, periods in ((False, 97), (True, 98)):
        placed = model.ota1_noise_series(t, (2,), 96, chop, np.random.default_rng(8))
        whole = model.cds_series(*t.ota1_spectrum, 2 * periods, np.random.default_rng(8))
        _, busy = model.busy_cycles(96, chop)
        assert placed[0] == pytest.approx(whole[busy] * t.ota1_scale[0], rel=1e-12)
        assert placed[1] == pytest.approx(whole[periods + busy] * t.ota1_scale[1], rel=1e-12)


def test_series_length_and_garbled_spectra_fail():
    assert model.series_length(96) == model.SERIES_MIN_CYCLES
    length = model.series_length(336 * 1025)
    assert length >= 336 * 1025 and length < 1.1 * 336 * 1025
    frequency, density = tt_like_spectrum()
    with pytest.raises(ValueError):
        model.cds_series(frequency, density, 3.5e6, 0, np.random.default_rng(1))
    with pytest.raises(ValueError):
        model.cds_series(frequency, -density, 3.5e6, 96, np.random.default_rng(1))
    with pytest.raises(ValueError):
        parameters(ota1_noise_hz=tuple(frequency), ota1_noise_v=tuple(density[:-1]))
    with pytest.raises(ValueError):
        parameters(ota1_noise_hz=tuple(frequency[::-1]), ota1_noise_v=tuple(density))
    with pytest.raises(ValueError):
        parameters(vos_v=float("nan"))


def test_spectrum_below_its_first_point_follows_the_flicker():
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt(1e-12 / frequency)
    # K / f extended below 1 kHz
    assert model.spectrum_power(frequency, density, [100.0, 10.0]) == pytest.approx([1e-14, 1e-13], rel=1e-6)
    # white held flat
    assert model.spectrum_power(frequency, np.full_like(frequency, 10e-9), [100.0]) == pytest.approx([1e-16], rel=1e-9)


# ALLAN DEVIATION

def test_allan_deviation_of_white_noise_falls_as_one_over_root_tau():
    values = np.random.default_rng(9).standard_normal(8192) * 3.0
    taus = [1, 2, 4, 8, 16, 32, 64, 128, 256, 512]
    deviations = model.allan_deviation(values, taus)
    assert deviations == pytest.approx(3.0 / np.sqrt(taus), rel=0.15)
    assert model.allan_corner(taus, deviations) is None


def test_allan_deviation_of_a_steady_drift():
    # r = 0.01 a sample: averages m apart differ by r m, so sigma = r m / sqrt(2)
    values = 0.01 * np.arange(1000) + 5.0
    taus = [1, 3, 10, 100]
    assert model.allan_deviation(values, taus) == pytest.approx(0.01 * np.array(taus) / math.sqrt(2), rel=1e-9)


def test_allan_corner_of_white_noise_with_a_flicker_floor():
    # white sigma 1 with a floor b: sigma^2 = 1 / tau + b. The white line runs through tau = 1, which
    # holds the floor too, so the deviation reaches sqrt(2) times it where (1 + b tau) / (1 + b) = 2,
    # at tau = 1 / b + 2: 14 for b = 1/12 (the next length is 16), 52 for b = 1/50 (64)
    taus = np.array([1, 2, 4, 8, 16, 32, 64, 128, 256])
    for b, corner in ((1 / 12, 16.0), (1 / 50, 64.0)):
        assert model.allan_corner(taus, np.sqrt(1 / taus + b)) == corner
    assert model.allan_corner(taus, np.sqrt(1 / taus)) is None
    # and the frequency: 1 / (4 ln2 tau T)
    assert model.corner_frequency_hz(16.0, 1e-3) == pytest.approx(1 / (4 * math.log(2) * 16e-3), rel=1e-12)


def test_allan_corner_of_a_known_flicker_series():
    # white h0 = 2 sigma^2 T (one-sided) plus K / f: corner at fc = K / h0, seen at tau = 1 / (4 ln2 fc T)
    period = 1.0
    frequency = np.logspace(-6, 0, 121)
    k = 2.0 * 1.0 * period / 200.0     # fc = 1/200 of the sample rate
    rng = np.random.default_rng(11)
    flicker = np.cumsum(model.cds_series(frequency, np.sqrt(k / frequency), 0.5, 2 ** 16, rng,
                                         period_s=period, delay_s=period))
    values = rng.standard_normal(2 ** 16) + flicker
    taus = [2 ** m for m in range(12)]
    corner = model.allan_corner(taus, model.allan_deviation(values, taus))
    expected = 1.0 / (4 * math.log(2) * (k / (2.0 * period)) * period)
    assert corner is not None and expected / 2 <= corner <= expected * 2


def test_garbled_allan_inputs_fail():
    values = np.random.default_rng(1).standard_normal(64)
    for taus in ([0], [33], [1.5], [True]):
        with pytest.raises(ValueError):
            model.allan_deviation(values, taus)
    with pytest.raises(ValueError):
        model.allan_deviation(np.where(np.arange(64) == 7, np.nan, values), [1])
    with pytest.raises(ValueError):
        model.allan_deviation(values.reshape(8, 8), [1])
    with pytest.raises(ValueError):
        model.allan_corner([1, 2], [1.0])
    with pytest.raises(ValueError):
        model.allan_corner([2, 1], [1.0, 0.7])
    with pytest.raises(ValueError):
        model.allan_corner([1, 2], [1.0, float("nan")])


def test_allan_record_of_the_model_loop():
    # white noise alone: one element's decoded output falls as 1/sqrt(tau) in both modes, with no corner
    p = parameters(temp=105.0)
    coefficients = trim.Coefficients(30, 0.2, 2.0, chopped_offset=2.0)
    for chop in (False, True):
        figures = model.allan_figures(coefficients, p, seed=3, chop=chop, cycles=256, conversions=2048,
                                      taus=(1, 2, 4, 8, 16, 32, 64, 128))
        deviations = np.array(list(figures["deviations"].values()))
        assert deviations == pytest.approx(deviations[0] / np.sqrt([1, 2, 4, 8, 16, 32, 64, 128]), rel=0.25)
        assert not figures["found"] and figures["corner_tau"] == 128
        periods = 258 if chop else 257
        assert figures["rate_hz"] == pytest.approx(1 / (periods * 5e-6))
        assert figures["corner_hz"] == pytest.approx(1 / (4 * math.log(2) * 128 * periods * 5e-6))


def test_a_constant_allan_record_states_no_corner(monkeypatch):
    # a die whose loop has lost its gain decodes one code every conversion: no deviation, no corner,
    # and the record says so instead of failing the whole bench
    monkeypatch.setattr(model, "allan_record", lambda *args, **kwargs: np.full(512, 2.121))
    p = parameters(temp=-40.0)
    coefficients = trim.Coefficients(28, 0.73, 2.12, chopped_offset=2.15)
    figures = model.allan_figures(coefficients, p, seed=3, cycles=256, conversions=512, taus=(1, 2, 4))
    assert figures["constant"] and figures["corner_tau"] is None and figures["found"] is None
    assert list(figures["deviations"].values()) == [0.0, 0.0, 0.0]
    assert figures["rate_hz"] == pytest.approx(1 / (257 * 5e-6))
    # a moving record keeps its corner
    monkeypatch.setattr(model, "allan_record",
                        lambda *args, **kwargs: np.random.default_rng(2).standard_normal(512) * 1e-6 + 2.0)
    figures = model.allan_figures(coefficients, p, seed=3, cycles=256, conversions=512, taus=(1, 2, 4))
    assert not figures["constant"] and figures["corner_tau"] is not None


def test_chopping_removes_a_slow_offset_from_the_decoded_output():
    # e drifting by 1 fF over the record: unchopped the output follows it, chopped it does not
    conversions, cycles = 256, 1024
    drift = np.linspace(0.0, 1e-3, conversions) / 0.2
    signals = np.full(conversions, 0.1537)
    t = offset_terms(signals, 0.0)
    t = replace(t, x=signals + drift, x_inverted=-signals + drift)
    plain = model.decode_bits(model.run_loop(t, cycles, np.random.default_rng(1)))
    chopped = model.decode_chopped_bits(model.run_loop(t, cycles, np.random.default_rng(1), chop=True))
    assert np.polyfit(np.arange(conversions), plain, 1)[0] * conversions * 0.2 == pytest.approx(1e-3, rel=0.1)
    assert abs(np.polyfit(np.arange(conversions), chopped, 1)[0] * conversions * 0.2) < 0.02e-3


# INT1_OFFSET'S OUTPUT

def test_read_vos_takes_the_first_run():
    output = "mim_scale = 1\nvos_mV = 0.101643\nvos_trim_mV = 0.0931\nvos_drift_mV = 0.0085\n"
    assert model.read_vos(output) == pytest.approx(0.101643)
    with pytest.raises(model.SimulationError):
        model.read_vos("vos_mV = 0.101643\n")             # stopped before the tester's run
    with pytest.raises(model.SimulationError):
        model.read_vos("vos_mV = 0.1x\nvos_trim_mV = 0.09\n")
    with pytest.raises(model.SimulationError):
        model.read_vos("vos_trim_mV = 0.09\n")
