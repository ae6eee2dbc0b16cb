import importlib.util
from pathlib import Path

import numpy as np
import pytest

from querycap import decoder, loop

CASES = Path(__file__).resolve().parent / "cases"
CREF_FF = 200.0


def weight_sum(cycles):
    return cycles * (cycles + 1) / 2.0


def read_cases(cycles):
    rows = []
    for line in (CASES / f"bitstreams_{cycles}.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        x, first, u2_end, decoded, bits = line.split()
        rows.append((float(x), int(first), float(u2_end), float(decoded), bits))
    return rows


# KNOWN ANSWERS

@pytest.mark.parametrize("cycles", [96, 1024])
def test_alternating_streams(cycles):
    # d = -1, +1, -1, ...: each pair adds (N - j) - (N - j + 1) = -1, so D = -N / 2
    assert decoder.decode("01" * (cycles // 2), cycles) == pytest.approx(-1.0 / (cycles + 1), abs=1e-15)
    assert decoder.decode("10" * (cycles // 2), cycles) == pytest.approx(1.0 / (cycles + 1), abs=1e-15)


@pytest.mark.parametrize("cycles", [96, 1024])
@pytest.mark.parametrize("g", [1.0, 0.5])
def test_constant_streams(cycles, g):
    # D = sum (N - j + 1/g) = N (N + 1) / 2 + N / g
    full = 1.0 + 2.0 / (g * (cycles + 1))
    assert decoder.decode("1" * cycles, cycles, g) == pytest.approx(full, rel=1e-14)
    assert decoder.decode([0] * cycles, cycles, g) == pytest.approx(-full, rel=1e-14)


@pytest.mark.parametrize("cycles", [96, 1024])
def test_first_cycle_weighs_most(cycles):
    low = decoder.decode("0" * cycles, cycles)
    first = decoder.decode("1" + "0" * (cycles - 1), cycles)
    last = decoder.decode("0" * (cycles - 1) + "1", cycles)
    # flipping d[j] from -1 to +1 adds 2 (N - j + 1)
    assert first - low == pytest.approx(2.0 * (cycles + 1) / weight_sum(cycles), rel=1e-12)
    assert last - low == pytest.approx(4.0 / weight_sum(cycles), rel=1e-12)


def test_integer_accumulator_fits_21_bits():
    assert decoder.accumulate("1" * 1024, 1024) == 1024 * 1027 // 2
    assert abs(decoder.accumulate("0" * 1024, 1024)) < 2 ** 20


def test_string_and_sequence_agree():
    run = loop.simulate(0.37, 96)
    text = "".join(map(str, run.bits))
    assert decoder.decode(text, 96) == decoder.decode(list(run.bits), 96)
    assert decoder.decode(np.array(run.bits), 96) == decoder.decode(text, 96)


# CASE FILES

@pytest.mark.parametrize("cycles", [96, 1024])
def test_case_files_decode_to_recorded_answers(cycles):
    rows = read_cases(cycles)
    assert len(rows) >= 8
    for x, first, u2_end, decoded, bits in rows:
        assert len(bits) == cycles
        if first:
            assert bits[0] == ("1" if first > 0 else "0")
        result = decoder.decode(bits, cycles)
        assert result == pytest.approx(decoded, abs=1e-12)
        assert x - result == pytest.approx(u2_end / weight_sum(cycles), abs=1e-12)


def test_case_files_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for cycles in module.LENGTHS:
        assert (CASES / module.file_name(cycles)).read_text() == module.render(cycles)


# RESIDUE OF THE IDEAL LOOP

# Summing the loop equations over N cycles from the states (U1[0], U2[0]):
#   U1[k] = U1[0] + k x - S[k], S[k] = sum over j < k of d[j]
#   U2[N] = U2[0] + g (N U1[0] + x N (N + 1) / 2 - sum over k = 1..N of S[k]) - S[N]
# so x = D / M + (U2[N] - U2[0]) / (g M) - N U1[0] / M, with M = N (N + 1) / 2.
def exact_residue(run, cycles, g):
    total = weight_sum(cycles)
    return (run.u2[-1] - run.u2[0]) / (g * total) - cycles * run.u1[0] / total


@pytest.mark.parametrize("cycles", [96, 1024])
@pytest.mark.parametrize("g", [1.0, 0.5])
@pytest.mark.parametrize("start", [(0.0, 0.0, None), (0.0, 0.0, 1), (0.3, -1.2, -1)])
def test_residue_matches_loop_equations(cycles, g, start):
    u1, u2, first = start
    for x in np.linspace(-0.75, 0.75, 31):
        run = loop.simulate(x, cycles, g, u1, u2, first)
        error = x - decoder.decode(run.bits, cycles, g)
        assert error == pytest.approx(exact_residue(run, cycles, g), abs=1e-10)
        bound = (np.abs(run.u2).max() / g + abs(u2) / g + cycles * abs(u1)) / weight_sum(cycles)
        assert abs(error) <= bound + 1e-12


def test_residue_at_96_cycles_within_budget():
    # 0.3 fF of quantisation residue at 96 cycles over the centred trim's |x| <= 0.55
    worst = max(abs(x - decoder.decode(loop.simulate(x, 96).bits, 96)) for x in np.linspace(-0.55, 0.55, 111))
    assert worst * CREF_FF <= 0.3
    assert worst * CREF_FF > 0.05  # a residue that vanished would mean the test is not decoding the loop


# DECISIONS IN {0, 1} AGAINST {-1, +1}

@pytest.mark.parametrize("cycles", [96, 1024])
def test_zero_one_decoder_is_off(cycles):
    x = 0.3125
    bits = loop.simulate(x, cycles).bits
    total = weight_sum(cycles)
    plus_minus = decoder.decode(bits, cycles)
    zero_one = sum((cycles - j + 1.0) * bit for j, bit in enumerate(bits)) / total

    assert abs(plus_minus - x) <= 7.0 / total
    assert zero_one == pytest.approx((plus_minus + 1.0) / 2.0 + 1.0 / (cycles + 1), abs=1e-12)
    # rescaled to +-1 the 0/1 form keeps an offset of 2 / (g (N + 1))
    assert (2.0 * zero_one - 1.0) - x == pytest.approx(2.0 / (cycles + 1), abs=8.0 / total)


def test_zero_one_offset_breaks_trim_across_lengths():
    x = -0.2
    short = decoder.decode(loop.simulate(x, 96).bits, 96)
    long = decoder.decode(loop.simulate(x, 1024).bits, 1024)
    assert abs(short - long) * CREF_FF < 0.3

    def zero_one(cycles):
        bits = loop.simulate(x, cycles).bits
        return 2.0 * sum((cycles - j + 1.0) * bit for j, bit in enumerate(bits)) / weight_sum(cycles) - 1.0

    shift_ff = (zero_one(96) - zero_one(1024)) * CREF_FF
    assert shift_ff == pytest.approx((2.0 / 97 - 2.0 / 1025) * CREF_FF, abs=0.3)
    assert shift_ff > 3.0


# REFUSED STREAMS

GOOD = "01" * 48


@pytest.mark.parametrize(
    "bits, cycles, message",
    [
        (GOOD[:-1], 96, "truncated"),
        (GOOD[:32], 96, "truncated"),
        (GOOD + "0", 96, "overlong"),
        (GOOD[:50] + "2" + GOOD[51:], 96, "bit 50"),
        (GOOD[:10] + " " + GOOD[11:], 96, "bit 10"),
        (GOOD.replace("1", "x"), 96, "garbled"),
        ([0, 1] * 47 + [1, 2], 96, "bit 95"),
        ([0, 1] * 47 + [1, -1], 96, "bit 95"),
        ([0.0, 1.0] * 48, 96, "garbled"),
        ([0, 1] * 47 + [1, None], 96, "garbled"),
        ("", 96, "empty"),
        ([], 96, "empty"),
        (None, 96, "empty"),
        (GOOD, 100, "length must be one of"),
        ("1" * 95, 95, "length must be one of"),
    ],
)
def test_bad_streams_raise(bits, cycles, message):
    with pytest.raises(ValueError, match=message):
        decoder.decode(bits, cycles)


def test_bad_gain_raises():
    with pytest.raises(ValueError, match="gain"):
        decoder.decode(GOOD, 96, g=0.0)


# RESIDUE-FREE VALUES

@pytest.mark.parametrize("cycles", [32, 96, 256, 512, 1024])
@pytest.mark.parametrize("g", [1.0, 0.5])
def test_residue_free_returns_the_loop_input(cycles, g):
    missed = 0.0
    for x in (-0.6131, -0.2718, 0.0417, 0.3183, 0.5772):
        for first in (None, 1, -1):
            run = loop.simulate(x, cycles, g, first=first)
            assert decoder.residue_free(run.bits, cycles, run.u2[-1], g) == pytest.approx(x, abs=1e-12)
            missed = max(missed, abs(decoder.decode(run.bits, cycles, g) - x))
    # the correction must carry a real residue, or the assert above would not test it
    assert missed * weight_sum(cycles) > 0.1


@pytest.mark.parametrize("u2_end", [None, "0.5", float("nan"), float("inf"), True, [0.5]])
def test_residue_free_refuses_a_garbled_state(u2_end):
    with pytest.raises(ValueError, match="u2_end"):
        decoder.residue_free(GOOD, 96, u2_end)


# CHOPPED CONVERSIONS
# The first half balances x + e and the second, with the element inverted, -x + e, each
# from its own reset; the loop runs each half alone, and the halves' bits are joined.

CHOPPED = [96, 256, 512, 1024]
POINTS = [(0.2718, 0.0731), (-0.4137, 0.0731), (0.5236, -0.1523), (-0.1592, -0.1523)]


def chopped_run(x, e, cycles, g=1.0, first=(None, None)):
    half = cycles // 2
    run_first = loop.simulate(x + e, half, g, first=first[0])
    run_second = loop.simulate(-x + e, half, g, first=first[1])
    bits = "".join(map(str, run_first.bits + run_second.bits))
    return bits, (run_first.u2[-1], run_second.u2[-1])


def chopped_steps(cycles):
    half = cycles // 2
    return half * (half + 1.0)


@pytest.mark.parametrize("cycles", CHOPPED)
@pytest.mark.parametrize("x, e", POINTS)
@pytest.mark.parametrize("first", [(None, None), (1, -1), (-1, 1)])
def test_chopped_decodes_the_input_and_cancels_the_offset(cycles, x, e, first):
    bits, (first_end, second_end) = chopped_run(x, e, cycles, first=first)
    decoded = decoder.decode_chopped(bits, cycles)

    # exact residue, and its bound from the end states
    assert x - decoded == pytest.approx((first_end - second_end) / chopped_steps(cycles), abs=1e-12)
    assert abs(x - decoded) <= (abs(first_end) + abs(second_end)) / chopped_steps(cycles) + 1e-12
    assert abs(x - decoded) <= 2.0 * 4.75 / chopped_steps(cycles)  # |U2| <= 4.75 in each half
    assert decoder.residue_free_chopped(bits, cycles, (first_end, second_end)) == pytest.approx(x, abs=1e-12)
    assert decoder.accumulate_chopped(bits, cycles) == pytest.approx(decoded * chopped_steps(cycles), abs=1e-9)


@pytest.mark.parametrize("cycles", CHOPPED)
def test_chopped_errors_are_seen(cycles):
    # swapped halves, a factor of 2 and a residue taken the wrong way must each miss x by far more than the bound
    x, e = POINTS[0]
    half = cycles // 2
    bits, (first_end, second_end) = chopped_run(x, e, cycles)
    swapped = bits[half:] + bits[:half]
    bound = (abs(first_end) + abs(second_end)) / chopped_steps(cycles)

    assert decoder.decode_chopped(swapped, cycles) == pytest.approx(-x, abs=bound + 1e-12)
    assert abs(2.0 * decoder.decode_chopped(bits, cycles) - x) > 100.0 * bound
    assert abs(first_end - second_end) > 0.05
    reversed_ends = decoder.residue_free_chopped(bits, cycles, (second_end, first_end))
    assert abs(reversed_ends - x) > 0.05 / chopped_steps(cycles)

    # either half alone keeps the offset
    first_half = sum((half - j + 1) * (2 * int(bit) - 1) for j, bit in enumerate(bits[:half]))
    assert first_half / (chopped_steps(cycles) / 2.0) == pytest.approx(x + e - first_end / (chopped_steps(cycles) / 2.0), abs=1e-12)
    assert abs(first_half / (chopped_steps(cycles) / 2.0) - x) > 0.05


@pytest.mark.parametrize("cycles", CHOPPED)
def test_chopped_with_gain_half(cycles):
    x, e = POINTS[1]
    bits, ends = chopped_run(x, e, cycles, g=0.5)
    assert decoder.residue_free_chopped(bits, cycles, ends, g=0.5) == pytest.approx(x, abs=1e-12)
    assert decoder.residue_free_chopped(bits, cycles, ends, g=1.0) != pytest.approx(x, abs=1e-6)


# Words by hand: a half of M ones sums M (M + 3) / 2, of M zeros the negative, and
# flipping decision j of a half moves its sum by 2 (M - j + 1).
def chopped_full(cycles):
    half = cycles // 2
    return half * (half + 3) // 2


CHOPPED_KNOWN = {
    "ones": (lambda n: "1" * n, lambda n: 0),
    "zeros": (lambda n: "0" * n, lambda n: 0),
    "ones_then_zeros": (lambda n: "1" * (n // 2) + "0" * (n // 2), lambda n: 2 * chopped_full(n)),
    "zeros_then_ones": (lambda n: "0" * (n // 2) + "1" * (n // 2), lambda n: -2 * chopped_full(n)),
    "alternating_10": (lambda n: "10" * (n // 2), lambda n: 0),
    "first_only": (lambda n: "1" + "0" * (n - 1), lambda n: 2 * (n // 2 + 1)),
    "second_first_only": (lambda n: "0" * (n // 2) + "1" + "0" * (n // 2 - 1), lambda n: -2 * (n // 2 + 1)),
    "last_only": (lambda n: "0" * (n - 1) + "1", lambda n: -4),
}


@pytest.mark.parametrize("cycles", CHOPPED)
@pytest.mark.parametrize("label", sorted(CHOPPED_KNOWN))
def test_chopped_known_words(cycles, label):
    stream, word = CHOPPED_KNOWN[label]
    result = decoder.accumulate_chopped(stream(cycles), cycles)
    assert isinstance(result, int)
    assert result == word(cycles)
    assert decoder.decode_chopped(stream(cycles), cycles) == pytest.approx(word(cycles) / chopped_steps(cycles), abs=1e-15)


def test_chopped_word_fits_21_bits():
    assert decoder.accumulate_chopped("1" * 512 + "0" * 512, 1024) == 512 * 515 < 2 ** 20


CHOPPED_GOOD = "0110" * 24


@pytest.mark.parametrize(
    "bits, cycles, message",
    [
        (CHOPPED_GOOD[:-1], 96, "truncated"),
        (CHOPPED_GOOD[:48], 96, "truncated"),
        (CHOPPED_GOOD[:48] + "1" + CHOPPED_GOOD[48:], 96, "overlong"),  # the half-way reset's bit kept
        (CHOPPED_GOOD + "10", 96, "overlong"),
        (CHOPPED_GOOD[:60] + "2" + CHOPPED_GOOD[61:], 96, "bit 60"),
        ([0, 1] * 47 + [1, None], 96, "garbled"),
        ("", 96, "empty"),
        (None, 96, "empty"),
        ("01" * 16, 32, "chopped conversion length must be one of"),
        (CHOPPED_GOOD, 48, "chopped conversion length must be one of"),
    ],
)
def test_bad_chopped_streams_raise(bits, cycles, message):
    for function in (decoder.accumulate_chopped, decoder.decode_chopped):
        with pytest.raises(ValueError, match=message):
            function(bits, cycles)
    with pytest.raises(ValueError, match=message):
        decoder.residue_free_chopped(bits, cycles, (0.1, -0.2))


@pytest.mark.parametrize("u2_ends", [None, 0.5, (0.5,), (0.5, 0.1, 0.2), (0.5, None), (float("nan"), 0.0), ("0", 0.0)])
def test_chopped_refuses_garbled_end_states(u2_ends):
    with pytest.raises(ValueError, match="u2_ends"):
        decoder.residue_free_chopped(CHOPPED_GOOD, 96, u2_ends)
