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
