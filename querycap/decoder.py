"""Incremental decoder of the second-order loop, shared by the model, the trim and the RTL."""

import math
import numbers

LENGTHS = (32, 96, 256, 512, 1024)
CHOPPED_LENGTHS = (96, 256, 512, 1024)


def _read(bits, count):
    """The stream as d = 2 bs - 1, or ValueError unless it holds exactly `count` bits 0 and 1."""
    if isinstance(bits, (bytes, bytearray)):
        bits = bits.decode("ascii", errors="replace")
    if bits is None or len(bits) == 0:
        raise ValueError(f"empty bitstream, expected {count} bits")

    result = []
    for position, bit in enumerate(bits):
        if isinstance(bits, str):
            good = bit in "01"
            value = bit == "1"
        else:
            good = isinstance(bit, numbers.Integral) and bit in (0, 1)
            value = good and bit == 1
        if not good:
            raise ValueError(f"garbled bitstream: bit {position} is {bit!r}, expected 0 or 1")
        result.append(1 if value else -1)

    if len(result) != count:
        kind = "truncated" if len(result) < count else "overlong"
        raise ValueError(f"{kind} bitstream: {len(result)} bits for a {count}-cycle conversion")
    return result


def _check_gain(g):
    if not g > 0.0:
        raise ValueError(f"second-integrator gain g must be positive, got {g!r}")


def _state(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _weighted(decisions, cycles, g):
    return sum((cycles - j + 1.0 / g) * d for j, d in enumerate(decisions))


def decisions(bits, cycles):
    """Check a bitstream of `cycles` comparator bits and return it as d = 2 bs - 1.

    `bits` is a string of '0' and '1' or a sequence of integers 0 and 1, first
    cycle first. An empty, truncated, overlong or garbled stream raises
    ValueError, since a conversion that lost bits has no meaningful result.
    """
    if cycles not in LENGTHS:
        raise ValueError(f"conversion length must be one of {LENGTHS}, got {cycles!r}")
    return _read(bits, cycles)


def accumulate(bits, cycles, g=1.0):
    """D = sum over k = 1..N of sum over j < k of d[j], plus (1/g) sum over j < N of d[j].

    Cycle j's decision is weighted by N - j + 1/g. With g = 1 the result is an
    integer, |D| <= N (N + 3) / 2.
    """
    _check_gain(g)
    return _weighted(decisions(bits, cycles), cycles, g)


def decode(bits, cycles, g=1.0):
    """x = D / (N (N + 1) / 2), the input (Cx - Coff) / Cref of an N-cycle conversion.

    From the loop equations, with both integrators reset before the first cycle,
    x - decode() = U2[N] / (g N (N + 1) / 2), whatever the first decision was.
    """
    return accumulate(bits, cycles, g) / (cycles * (cycles + 1) / 2.0)


def residue_free(bits, cycles, u2_end, g=1.0):
    """x with the quantisation residue taken back in from U2[N], the second integrator's end state.

    U2[N] is in units of VDD Cref2, as the last strobe sees it, and both
    integrators start from reset. For the ideal loop the result is x exactly.
    """
    u2_end = _state(u2_end, "u2_end")
    return decode(bits, cycles, g) + u2_end / (g * cycles * (cycles + 1) / 2.0)


# CHOPPED CONVERSIONS
# N cycles as two incremental conversions of M = N / 2, each from its own reset, the
# second with the element's sense inverted: the first half balances x + e, the second
# -x + e, and their difference cancels e. The decision that the half-way reset cycle
# leaves on BS belongs to neither half.

def chopped_halves(bits, cycles):
    """The two halves of a chopped stream as d = 2 bs - 1, each of N / 2 decisions.

    `bits` holds the N decisions of the busy cycles, the first half's first,
    without the half-way reset cycle's. A length other than the chopped ones, or an
    empty, truncated, overlong or garbled stream, raises ValueError.
    """
    if cycles not in CHOPPED_LENGTHS:
        raise ValueError(f"chopped conversion length must be one of {CHOPPED_LENGTHS}, got {cycles!r}")
    values = _read(bits, cycles)
    half = cycles // 2
    return values[:half], values[half:]


def accumulate_chopped(bits, cycles):
    """D1 - D2, each half's sum with the weights M - j + 1 of an M-cycle conversion: the RTL's word."""
    first, second = chopped_halves(bits, cycles)
    half = cycles // 2
    return sum((half - j + 1) * (a - b) for j, (a, b) in enumerate(zip(first, second)))


def decode_chopped(bits, cycles, g=1.0):
    """x = (D1 - D2) / (M (M + 1)), the mean of the two halves' decoded values with the second's sign turned."""
    _check_gain(g)
    first, second = chopped_halves(bits, cycles)
    half = cycles // 2
    return (_weighted(first, half, g) - _weighted(second, half, g)) / (half * (half + 1.0))


def residue_free_chopped(bits, cycles, u2_ends, g=1.0):
    """x with each half's residue taken back in from U2 at the end of that half.

    `u2_ends` is (U2 at the end of the first half, U2 at the end of the second),
    each from its own reset, in units of VDD Cref2.
    """
    try:
        first_end, second_end = u2_ends
    except (TypeError, ValueError):
        raise ValueError(f"u2_ends must be the two halves' end states, got {u2_ends!r}") from None
    first_end = _state(first_end, "u2_ends[0]")
    second_end = _state(second_end, "u2_ends[1]")
    decoded = decode_chopped(bits, cycles, g)
    half = cycles // 2
    return decoded + (first_end - second_end) / (g * half * (half + 1.0))
