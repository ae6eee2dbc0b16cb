"""Incremental decoder of the second-order loop, shared by the model, the trim and the RTL."""

import numbers

LENGTHS = (32, 96, 256, 512, 1024)


def decisions(bits, cycles):
    """Check a bitstream of `cycles` comparator bits and return it as d = 2 bs - 1.

    `bits` is a string of '0' and '1' or a sequence of integers 0 and 1, first
    cycle first. An empty, truncated, overlong or garbled stream raises
    ValueError, since a conversion that lost bits has no meaningful result.
    """
    if cycles not in LENGTHS:
        raise ValueError(f"conversion length must be one of {LENGTHS}, got {cycles!r}")
    if isinstance(bits, (bytes, bytearray)):
        bits = bits.decode("ascii", errors="replace")
    if bits is None or len(bits) == 0:
        raise ValueError(f"empty bitstream, expected {cycles} bits")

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

    if len(result) != cycles:
        kind = "truncated" if len(result) < cycles else "overlong"
        raise ValueError(f"{kind} bitstream: {len(result)} bits for a {cycles}-cycle conversion")
    return result


def accumulate(bits, cycles, g=1.0):
    """D = sum over k = 1..N of sum over j < k of d[j], plus (1/g) sum over j < N of d[j].

    Cycle j's decision is weighted by N - j + 1/g. With g = 1 the result is an
    integer, |D| <= N (N + 3) / 2.
    """
    if not g > 0.0:
        raise ValueError(f"second-integrator gain g must be positive, got {g!r}")
    return sum((cycles - j + 1.0 / g) * d for j, d in enumerate(decisions(bits, cycles)))


def decode(bits, cycles, g=1.0):
    """x = D / (N (N + 1) / 2), the input (Cx - Coff) / Cref of an N-cycle conversion.

    From the loop equations, with both integrators reset before the first cycle,
    x - decode() = U2[N] / (g N (N + 1) / 2), whatever the first decision was.
    """
    return accumulate(bits, cycles, g) / (cycles * (cycles + 1) / 2.0)
