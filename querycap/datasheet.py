"""Datasheet arithmetic: energy per conversion, ENOB and energy per step."""

import math

RANGE_FF = 200.0          # Cx from 1.9 to 2.1 pF
PERIOD_US = 5.0           # 200 kHz
RESET_CYCLES = 1          # the integrators' reset cycle ahead of the N busy cycles


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def enob(resolution_af, range_ff=RANGE_FF):
    """log2 of the range over the rms resolution."""
    return math.log2(_positive("range", range_ff) * 1e3 / _positive("resolution", resolution_af))


def energy_nj(idd_ua, vdd, cycles, period_us=PERIOD_US):
    """Supply energy of one conversion, its reset cycle included: VDD IDD (N + 1) T."""
    cycles = _positive("cycles", cycles)
    return _positive("IDD", idd_ua) * _positive("VDD", vdd) * (cycles + RESET_CYCLES) * period_us * 1e-3


def step_energy_pj(energy, bits):
    """Energy per conversion step: energy / 2^ENOB."""
    return _positive("energy", energy) * 1e3 / 2.0 ** _positive("ENOB", bits)
