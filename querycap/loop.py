"""Ideal difference equations of the second-order charge-balancing loop."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True, eq=False)
class LoopRun:
    bits: tuple          # bs per cycle, first cycle first
    u1: np.ndarray       # U1[0] .. U1[N]
    u2: np.ndarray       # U2[0] .. U2[N]

    @property
    def decisions(self):
        return np.array(self.bits, dtype=float) * 2.0 - 1.0


def simulate(x, cycles, g=1.0, u1=0.0, u2=0.0, first=None):
    """Run the loop for `cycles` cycles from the states (u1, u2).

    States are in units of VDD Cref, and x = (Cx - Coff) / Cref. Each cycle k
    decides from the state before it:

        d[k] = +1 if U2[k] > 0 else -1
        U1[k+1] = U1[k] + x - d[k]
        U2[k+1] = U2[k] + g U1[k+1] - d[k]

    and the comparator bit is bs[k] = (d[k] + 1) / 2.

    `first` forces the first decision (+1 or -1): after the integrator reset
    U2 sits at the comparator's threshold, so the first bit is whatever the
    comparator's offset makes it.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be positive, got {cycles}")
    if first not in (None, 1, -1):
        raise ValueError(f"first decision must be +1 or -1, got {first!r}")

    state1 = np.empty(cycles + 1)
    state2 = np.empty(cycles + 1)
    bits = []
    state1[0], state2[0] = u1, u2

    for k in range(cycles):
        if k == 0 and first is not None:
            decision = float(first)
        else:
            decision = 1.0 if u2 > 0.0 else -1.0
        u1 = u1 + x - decision
        u2 = u2 + g * u1 - decision
        bits.append(1 if decision > 0.0 else 0)
        state1[k + 1], state2[k + 1] = u1, u2

    return LoopRun(tuple(bits), state1, state2)
