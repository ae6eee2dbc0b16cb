"""Cycle-by-cycle model of errors and noise of the two integrators, with parameters from block simulations at the corner."""

import argparse
import concurrent.futures
import math
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from querycap import decoder, trim
from querycap.ngspice import STDCELLS, Conditions, SimulationError, corner_header, signoff_bench, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
PHASE_S = 2.4e-6          # p1 and p2
CDS_S = 2.45e-6           # auto-zero sample to transfer sample
PERIOD_S = 5e-6           # one clock cycle
CP1_PF = 5.0
CP2_PF = 5.0
RX_OHM = 10e9
OTA2_GAMMA = 2.0 / 3.0    # OTA2's excess noise factor, not simulated
LENGTHS = (96, 256, 512, 1024)
CHOPPED_LENGTHS = (96, 256, 512, 1024)
CX_GRID_PF = tuple(round(1.90 + 0.01 * step, 2) for step in range(21))
TRIALS = 16               # noise sequences at each Cx
DIES = (1, 2, 3)          # mismatch seeds
# OTA1's input capacitance is read at 100 kHz, within 0.1 % of its value at 1 kHz (tt, extracted);
# the leak acts over a whole 2.4 us phase, so the figure wanted is the slow one.
CIN_HZ = 100e3
CMP_SPAN_MV = 40.0        # OUT2 - REF2 swept from +span to -span
# A threshold read to 2 mV moves U2's threshold by 0.08 of VDD Cref2, far inside the loop's own
# swing of U2, so coarse steps keep the comparator runs short.
CMP_STEP_MV = 4.0
MAX_STEP_NS = (50, 20, 10)  # a comparator run stopped by "timestep too small" is rerun at the next
STROBE_US = 0.5
NGSPICE_AT_ONCE = 2

# ALLAN DEVIATION OF THE DECODED OUTPUT
ALLAN_CYCLES = 1024
ALLAN_CONVERSIONS = 4096  # consecutive conversions of one element
ALLAN_CX_PF = 2.031
# Averaging lengths up to a sixteenth of the record, where the overlapping estimate of a white
# record still lies within about 15 % (one sigma) of its true value.
ALLAN_TAUS = tuple(2 ** k for k in range(9))
# The corner: where the deviation has risen to sqrt(2) times the white line through tau = 1,
# so that the excess variance equals the white variance there.
ALLAN_CORNER_RATIO = math.sqrt(2.0)
# The noise series is drawn by one inverse FFT at least this many clock cycles long, so that a
# single short conversion still carries flicker from below its own length's frequency.
SERIES_MIN_CYCLES = 4096

# CAPACITOR GROUPS: (cell, the two plates) of the kit's cap_cmim instances
CAPACITORS = {
    "cint1": ("qc_int1", {"vg", "c1"}),
    "cref": ("qc_int1", {"vg", "cref"}),
    "cs2": ("qc_int2", {"vg2", "out1"}),
    "cint2": ("qc_int2", {"vg2", "c2"}),
    "cref2": ("qc_int2", {"vg2", "pl2"}),
    "coff_fixed": ("qc_exc", {"vg", "plate_fix"}),
    **{f"coff_bit{bit}": ("qc_exc", {"vg", f"plate{bit}"}) for bit in range(6)},
}

# ERROR SOURCES, each of which can be switched off alone
SOURCES = ("az_ktc", "plate_ktc", "ota1_noise", "int2_ktc", "ota2_noise", "gain_leak", "settling",
           "cmp_offset", "mismatch", "rx_leak", "vg_leakage", "ota1_offset")


@dataclass(frozen=True)
class Parameters:
    """Everything a model conversion needs, from block simulations at one supply and temperature."""
    vdd: float
    temp: float
    gain_db: float            # OTA1, lowest over OUT1 within +-0.2 V of its AZ level
    tau_s: float              # OTA1 transfer settling, 1 / (2 pi fu) with Cp2 = 5 pF
    trip_v: float             # OTA1 trip point, VG's level
    vg_leak_a: float          # current from the devices into VG, positive into VG
    ota1_cds_v2: float        # OTA1 input noise after the auto-zero's CDS, V^2
    vn_white: float           # V/rtHz, the spectrum's floor below the closed-loop bandwidth
    flicker_corner_hz: float
    cmp_offset_v: float       # OUT2 - REF2 at which the decision flips
    ota1_cin_pf: float        # qc_int1's capacitance at VG besides Cint1 and Cref: OTA1's inputs, switches, wiring
    capacitors: dict = field(default_factory=dict)  # pF, CAPACITORS' names
    vos_v: float = 0.0        # OTA1's residual offset after auto-zero, VG in transfer against its AZ level
    # OTA1's input noise spectrum from .noise (Hz, V/rtHz); without it OTA1's noise is white from cycle to cycle
    ota1_noise_hz: tuple = ()
    ota1_noise_v: tuple = ()

    def __post_init__(self):
        for name in ("vdd", "temp", "gain_db", "tau_s", "trip_v", "vg_leak_a", "ota1_cds_v2", "vn_white",
                     "flicker_corner_hz", "cmp_offset_v", "ota1_cin_pf", "vos_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"model parameter {name} = {value!r} is not a finite number")
        for name in ("vdd", "tau_s", "ota1_cin_pf"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive")
        missing = set(CAPACITORS) - set(self.capacitors)
        if missing:
            raise ValueError(f"model parameters lack the capacitors {sorted(missing)}")
        for name, value in self.capacitors.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"capacitor {name} = {value!r} pF is not a positive number")
        if self.ota1_noise_hz or self.ota1_noise_v:
            check_spectrum(self.ota1_noise_hz, self.ota1_noise_v)

    @property
    def noise_bandwidth_hz(self):
        return noise_bandwidth(1.0 / (2.0 * math.pi * self.tau_s))

    def coff(self, base):
        c = self.capacitors
        return c["coff_fixed"] + sum(c[f"coff_bit{bit}"] for bit in range(6) if (base >> bit) & 1)

    @property
    def g(self):
        c = self.capacitors
        return c["cs2"] * c["cref"] / (c["cint1"] * c["cref2"])


# ERROR TERMS

def kt(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def ktc_charge_variance(capacitance_f, temp_c, gamma=1.0):
    """Charge variance gamma kT C (C^2) left on a capacitor when its switch opens."""
    return gamma * kt(temp_c) * capacitance_f


def cds_transfer(frequency_hz, delay_s=CDS_S):
    """|1 - exp(-j 2 pi f T)|^2 = |2 sin(pi f T)|^2: the auto-zero's difference of two samples T apart."""
    return (2.0 * np.sin(np.pi * np.asarray(frequency_hz) * delay_s)) ** 2


def noise_bandwidth(closed_loop_hz):
    """Equivalent noise bandwidth of a one-pole closed loop."""
    return math.pi / 2.0 * closed_loop_hz


def check_spectrum(frequency_hz, spectrum_v):
    """The spectrum as two arrays; unmatched, unsorted, non-finite or non-positive points raise ValueError."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    spectrum_v = np.asarray(spectrum_v, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != spectrum_v.shape or len(frequency_hz) < 2:
        raise ValueError("the noise spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(spectrum_v)) and np.all(spectrum_v > 0) and np.all(np.isfinite(frequency_hz))
            and frequency_hz[0] > 0 and np.all(np.diff(frequency_hz) > 0)):
        raise ValueError("the noise spectrum has a non-positive, non-finite or unsorted point")
    return frequency_hz, spectrum_v


def cds_variance(frequency_hz, spectrum_v, bandwidth_hz, delay_s=CDS_S, low_hz=0.0):
    """Input noise variance (V^2) after the CDS, from a spectrum in V/rtHz integrated from `low_hz` up to `bandwidth_hz`.

    The spectrum is interpolated on log axes; below its first point and above its last it is
    held flat. The integrand oscillates with period 1/T, so the grid is a fraction of that.
    """
    frequency_hz, spectrum_v = check_spectrum(frequency_hz, spectrum_v)
    if not bandwidth_hz > 0:
        raise ValueError(f"noise bandwidth must be positive, got {bandwidth_hz!r}")
    if not 0.0 <= low_hz < bandwidth_hz:
        raise ValueError(f"the band {low_hz!r} to {bandwidth_hz!r} Hz is empty")
    points = max(64, math.ceil((bandwidth_hz - low_hz) * delay_s * 64))
    step = (bandwidth_hz - low_hz) / points
    grid = low_hz + (np.arange(points) + 0.5) * step
    density = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(spectrum_v ** 2)))
    return float(np.sum(density * cds_transfer(grid, delay_s)) * step)


def spectrum_power(frequency_hz, spectrum_v, grid_hz):
    """Power density (V^2/Hz) at `grid_hz`: log-log between the points, flat above the last, and below
    the first along the first decade's slope (flicker goes on falling as 1/f^a, 0 <= a <= 2)."""
    frequency_hz, spectrum_v = check_spectrum(frequency_hz, spectrum_v)
    log_f, log_p = np.log(frequency_hz), np.log(spectrum_v ** 2)
    grid_hz = np.asarray(grid_hz, dtype=float)
    power = np.exp(np.interp(np.log(grid_hz), log_f, log_p))
    decade = min(np.searchsorted(frequency_hz, 10.0 * frequency_hz[0]), len(frequency_hz) - 1)
    slope = np.clip(-(log_p[decade] - log_p[0]) / (log_f[decade] - log_f[0]), 0.0, 2.0)
    below = grid_hz < frequency_hz[0]
    power[below] = spectrum_v[0] ** 2 * (frequency_hz[0] / grid_hz[below]) ** slope
    return power


def series_length(cycles, minimum=SERIES_MIN_CYCLES):
    """The smallest 2^a 3^b 5^c at or above max(cycles, minimum), a fast inverse FFT."""
    target = max(int(cycles), int(minimum))
    best = 1 << max(target - 1, 1).bit_length()
    power5 = 1
    while power5 < best:
        power35 = power5
        while power35 < best:
            length = power35
            while length < target:
                length *= 2
            best = min(best, length)
            power35 *= 3
        power5 *= 5
    return best


def series_band_hz(bandwidth_hz, period_s=PERIOD_S):
    """The top of the band that one sample a clock cycle carries: half the clock rate, or the noise bandwidth below it."""
    return min(bandwidth_hz, 0.5 / period_s)


def cds_series(frequency_hz, spectrum_v, bandwidth_hz, cycles, rng, period_s=PERIOD_S, delay_s=CDS_S):
    """OTA1's noise after the auto-zero, v(t) - v(t - T), at `cycles` consecutive transfer instants one clock
    period apart, as one Gaussian series drawn by an inverse FFT from the spectrum below series_band_hz.

    Each frequency bin carries both samples of a cycle, the auto-zero's T = 2.45 us before the
    transfer's, through the factor 1 - exp(-j 2 pi f T), so the flicker that the auto-zero leaves
    correlates from cycle to cycle over the whole series. The noise above the band is not in it:
    cds_white_variance gives its variance, which enters each cycle independently.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"a noise series needs a positive number of cycles, got {cycles!r}")
    length = series_length(cycles)
    step = 1.0 / (length * period_s)
    grid = np.arange(1, length // 2) * step
    grid = grid[grid < series_band_hz(bandwidth_hz, period_s)]
    # irfft's bin j of amplitude L sqrt(S df) / 2 (a + j b) gives each sample a variance S df
    amplitude = length * np.sqrt(spectrum_power(frequency_hz, spectrum_v, grid) * step) / 2.0
    amplitude = amplitude * (1.0 - np.exp(-2j * np.pi * grid * delay_s))
    bins = np.zeros(length // 2 + 1, dtype=complex)
    bins[1:1 + len(grid)] = amplitude * (rng.standard_normal(len(grid)) + 1j * rng.standard_normal(len(grid)))
    return np.fft.irfft(bins, length)[:cycles]


def cds_white_variance(frequency_hz, spectrum_v, bandwidth_hz, period_s=PERIOD_S, delay_s=CDS_S):
    """Variance (V^2) after the CDS of the noise above series_band_hz, which cds_series leaves out."""
    top = series_band_hz(bandwidth_hz, period_s)
    if top >= bandwidth_hz:
        return 0.0
    return cds_variance(frequency_hz, spectrum_v, bandwidth_hz, delay_s, low_hz=top)


def white_and_corner(frequency_hz, spectrum_v, bandwidth_hz):
    """The spectrum's floor below `bandwidth_hz` and the highest frequency where it is twice the floor in power."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    spectrum_v = np.asarray(spectrum_v, dtype=float)
    if len(frequency_hz) == 0 or frequency_hz.shape != spectrum_v.shape:
        raise ValueError("the noise spectrum needs matching frequency and density vectors")
    # An OTA whose loop gain barely reaches 1 closes its loop below the spectrum's first point.
    inside = frequency_hz <= max(bandwidth_hz, frequency_hz[0])
    floor = float(np.min(spectrum_v[inside]))
    above = np.flatnonzero(inside & (spectrum_v ** 2 > 2.0 * floor ** 2) & (frequency_hz < frequency_hz[inside][np.argmin(spectrum_v[inside])]))
    corner = float(frequency_hz[above[-1]]) if len(above) else float(frequency_hz[0])
    return floor, corner


def c_vg(cx_pf, coff_pf, cref_pf, ota1_cin_pf, cp2_pf=CP2_PF):
    """Capacitance (pF) from VG to nodes that do not follow it in p2: the element, the selected
    baseline, Cref, the sensed plate's parasitic and qc_int1's own (OTA1's inputs, switches, wiring)."""
    return cx_pf + coff_pf + cref_pf + cp2_pf + ota1_cin_pf


def leak_lambda(c_vg_pf, gain_db, cint1_pf):
    """Share of the state lost each cycle: VG misses its trip point by OUT1 / A, so C_VG OUT1 / A leaves Cint1."""
    return c_vg_pf / (10.0 ** (gain_db / 20.0) * cint1_pf)


def settling_error(tau_s, phase_s=PHASE_S):
    """Share of a transfer's charge that has not reached Cint1 at the end of the phase."""
    if not tau_s > 0:
        raise ValueError(f"settling time constant must be positive, got {tau_s!r}")
    return math.exp(-phase_s / tau_s)


def leak_charge(current_a, phase_s=PHASE_S):
    return current_a * phase_s


def cmp_threshold(offset_v, vdd, cint2_pf, cref2_pf):
    """The comparator's offset as a threshold on U2, in units of VDD Cref2."""
    return offset_v * cint2_pf / (vdd * cref2_pf)


# THE LOOP

@dataclass(frozen=True)
class Terms:
    """Per-conversion coefficients of the difference equations, in units of VDD Cref (U1) and VDD Cref2 (U2).

    `x` is the input with the plates in their own sense, `x_inverted` with INV (a chopped
    conversion's second half): the element's and the baseline's charge turns, the offset terms
    do not. `sigma1` is U1's noise that is independent from cycle to cycle; `ota1_scale` takes
    OTA1's correlated series (volts at VG) into U1, C_VG / (VDD Cref), and `ota1_spectrum` is
    (Hz, V/rtHz, noise bandwidth) or None.
    """
    x: np.ndarray
    settled: float
    keep: np.ndarray
    g: float
    threshold: float
    sigma1: np.ndarray
    sigma2: float
    x_inverted: np.ndarray = None
    ota1_scale: np.ndarray = 0.0
    ota1_spectrum: tuple = None


def offset_pf(cx_pf, coff_pf, params, sources, c_vg_pf):
    """The charge into Cint1 each cycle that does not follow the plates' sense, as capacitance (pF):
    the leakage into VG over p2 and OTA1's residual offset on C_VG."""
    extra_pf = np.zeros_like(np.asarray(cx_pf, dtype=float))
    if "vg_leakage" in sources:
        extra_pf = extra_pf + leak_charge(params.vg_leak_a) / params.vdd * 1e12
    if "ota1_offset" in sources:
        extra_pf = extra_pf + c_vg_pf * params.vos_v / params.vdd
    return extra_pf


def rx_leak_pf(params, inverted=False):
    """Rx's charge over p2 as capacitance (pF): CXD sits at VDD in p2, or at VSS with INV."""
    plate_v = 0.0 if inverted else params.vdd
    return leak_charge((plate_v - params.trip_v) / RX_OHM) / params.vdd * 1e12


def terms(cx_pf, base, params, sources=SOURCES):
    """The difference equations' coefficients for elements `cx_pf` (array) at code `base`."""
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ValueError(f"unknown error sources {sorted(unknown)}")
    p = params
    c = p.capacitors if "mismatch" in sources else nominal_capacitors(p.capacitors)
    cx_pf = np.asarray(cx_pf, dtype=float)
    coff = (c["coff_fixed"] + sum(c[f"coff_bit{bit}"] for bit in range(6) if (base >> bit) & 1))
    cref, cint1 = c["cref"], c["cint1"]
    g = c["cs2"] * cref / (cint1 * c["cref2"])
    c_vg_pf = c_vg(cx_pf, coff, cref, p.ota1_cin_pf)

    offset = offset_pf(cx_pf, coff, p, sources, c_vg_pf)
    rx, rx_inverted = (rx_leak_pf(p), rx_leak_pf(p, inverted=True)) if "rx_leak" in sources else (0.0, 0.0)
    x = (cx_pf - coff + offset + rx) / cref
    x_inverted = (coff - cx_pf + offset + rx_inverted) / cref

    keep = 1.0 - leak_lambda(c_vg_pf, p.gain_db, cint1) if "gain_leak" in sources else np.ones_like(cx_pf)
    settled = 1.0 - settling_error(p.tau_s) if "settling" in sources else 1.0
    threshold = cmp_threshold(p.cmp_offset_v, p.vdd, c["cint2"], c["cref2"]) if "cmp_offset" in sources else 0.0

    variance1 = np.zeros_like(cx_pf)
    if "az_ktc" in sources:
        variance1 = variance1 + ktc_charge_variance(c_vg_pf * 1e-12, p.temp)
    if "plate_ktc" in sources:
        variance1 = variance1 + ktc_charge_variance((cx_pf + coff + cref) * 1e-12, p.temp)
    ota1_scale, spectrum = np.zeros_like(cx_pf), None
    if "ota1_noise" in sources:
        if p.ota1_noise_hz:
            # the series carries OTA1's noise below half the clock rate; the rest is independent
            spectrum = (np.asarray(p.ota1_noise_hz), np.asarray(p.ota1_noise_v), p.noise_bandwidth_hz)
            ota1_scale = c_vg_pf * 1e-12 / (p.vdd * cref * 1e-12)
            variance1 = variance1 + (c_vg_pf * 1e-12) ** 2 * cds_white_variance(*spectrum)
        else:
            variance1 = variance1 + (c_vg_pf * 1e-12) ** 2 * p.ota1_cds_v2
    variance2 = 0.0
    # Cs2 samples OUT1 in both phases; OTA2's white noise, sampled twice, by the same formula.
    if "int2_ktc" in sources:
        variance2 += 2.0 * ktc_charge_variance(c["cs2"] * 1e-12, p.temp)
    if "ota2_noise" in sources:
        variance2 += 2.0 * ktc_charge_variance((c["cs2"] + c["cref2"]) * 1e-12, p.temp, OTA2_GAMMA)
    sigma1 = np.sqrt(variance1) / (p.vdd * cref * 1e-12)
    sigma2 = math.sqrt(variance2) / (p.vdd * c["cref2"] * 1e-12)
    return Terms(x, settled, keep, g, threshold, sigma1, sigma2, x_inverted, ota1_scale, spectrum)


def busy_cycles(cycles, chop=False):
    """Clock periods of one conversion and the positions of its busy cycles among them.

    A conversion starts with its reset cycle; a chopped one has a second reset cycle between
    its halves, so it spans N + 2 periods against N + 1.
    """
    if chop:
        half = cycles // 2
        return cycles + 2, np.concatenate([np.arange(1, half + 1), np.arange(half + 2, cycles + 2)])
    return cycles + 1, np.arange(1, cycles + 1)


def ota1_noise_series(t, shape, cycles, chop, rng):
    """OTA1's correlated noise in units of VDD Cref for conversions of `shape`, run back to back in
    C order, each cycle at its own place in one series; zeros where there is no spectrum."""
    if t.ota1_spectrum is None:
        return np.zeros(shape + (cycles,))
    periods, busy = busy_cycles(cycles, chop)
    count = int(np.prod(shape, dtype=int))
    series = cds_series(*t.ota1_spectrum, count * periods, rng)
    places = (np.arange(count) * periods)[:, None] + busy[None, :]
    return series[places].reshape(shape + (cycles,)) * np.asarray(t.ota1_scale)[..., None]


def run_half(t, x, noise1, noise2):
    """One incremental conversion from reset over the last axis of the noise:

        d[k]    = +1 if U2[k] > threshold else -1
        U1[k+1] = (1 - lambda) U1[k] + (1 - eps) (x - d[k]) + n1[k]
        U2[k+1] = U2[k] + g U1[k+1] - d[k] + n2[k]

    returns the bits and U2 after the last cycle.
    """
    shape, cycles = noise1.shape[:-1], noise1.shape[-1]
    u1 = np.zeros(shape)
    u2 = np.zeros(shape)
    bits = np.empty(shape + (cycles,), dtype=np.int8)
    for k in range(cycles):
        decision = np.where(u2 > t.threshold, 1.0, -1.0)
        u1 = t.keep * u1 + t.settled * (x - decision) + noise1[..., k]
        u2 = u2 + t.g * u1 - decision + noise2[..., k]
        bits[..., k] = decision > 0
    return bits, u2


def loop_states(t, cycles, rng, chop=False):
    """Bits of one conversion for each element in `t` and U2 at the end of each half (one unchopped).

    Conversions of an array run back to back in C order for OTA1's correlated noise. A chopped
    conversion is two incremental conversions of N / 2 cycles, each from its own reset, the
    second with the input inverted; its bits are the first half's, then the second's.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if chop and cycles % 2:
        raise ValueError(f"a chopped conversion needs an even number of cycles, got {cycles}")
    shape = np.shape(t.x)
    noise1 = rng.standard_normal(shape + (cycles,)) * np.asarray(t.sigma1)[..., None]
    noise2 = rng.standard_normal(shape + (cycles,)) * t.sigma2
    noise1 = noise1 + ota1_noise_series(t, shape, cycles, chop, rng)
    if not chop:
        bits, u2 = run_half(t, t.x, noise1, noise2)
        return bits, u2[..., None]
    half = cycles // 2
    inverted = -np.asarray(t.x) if t.x_inverted is None else t.x_inverted
    first, u2_first = run_half(t, t.x, noise1[..., :half], noise2[..., :half])
    second, u2_second = run_half(t, inverted, noise1[..., half:], noise2[..., half:])
    return np.concatenate([first, second], axis=-1), np.stack([u2_first, u2_second], axis=-1)


def run_loop(t, cycles, rng, chop=False):
    """Bits of one conversion for each element in `t` (loop_states without the end states)."""
    return loop_states(t, cycles, rng, chop)[0]


def decode_bits(bits):
    """decoder.decode of each conversion along the last axis, g = 1."""
    cycles = bits.shape[-1]
    weights = cycles - np.arange(cycles) + 1.0
    return (2.0 * bits - 1.0) @ weights / (cycles * (cycles + 1) / 2.0)


def decode_chopped_bits(bits):
    """x = (D1 - D2) / (M (M + 1)) of each chopped conversion along the last axis, g = 1."""
    cycles = bits.shape[-1]
    if cycles % 2:
        raise ValueError(f"a chopped conversion has an even number of bits, got {cycles}")
    half = cycles // 2
    weights = half - np.arange(half) + 1.0
    decisions = 2.0 * bits - 1.0
    return (decisions[..., :half] - decisions[..., half:]) @ weights / (half * (half + 1.0))


def decode_conversion(bits, cycles, chop=False):
    """x of one conversion's bitstream, by querycap.decoder."""
    return decoder.decode_chopped(bits, cycles) if chop else decoder.decode(bits, cycles)


def residue_free(bits, cycles, u2_ends, chop=False):
    """x with the quantisation residue taken back in from U2 at the end of each half, by querycap.decoder."""
    if chop:
        return decoder.residue_free_chopped(bits, cycles, u2_ends)
    ends = tuple(u2_ends)
    if len(ends) != 1:
        raise ValueError(f"a plain conversion has one end state, not {u2_ends!r}")
    return decoder.residue_free(bits, cycles, ends[0])


def convert_states(cx_pf, base, cycles, params, seed, sources=SOURCES, chop=False):
    """One model conversion: the comparator's bits as a string, first cycle first, and U2 after the
    last cycle of each half, in units of VDD Cref2 as OUT2 - REF2 at the last strobe of the half.

    Chopped, the N bits are the first half's N / 2, then the second's; the half-way reset
    cycle's decision is not among them, and the end states are (first half, second half).
    """
    lengths = CHOPPED_LENGTHS if chop else decoder.LENGTHS
    if cycles not in lengths:
        raise ValueError(f"{'chopped ' if chop else ''}conversion length must be one of {lengths}, got {cycles!r}")
    t = terms(np.array([cx_pf]), base, params, sources)
    bits, ends = loop_states(t, cycles, np.random.default_rng(seed), chop)
    return "".join("1" if bit else "0" for bit in bits[0]), tuple(float(value) for value in ends[0])


def convert(cx_pf, base, cycles, params, seed, sources=SOURCES, chop=False):
    """One model conversion: the comparator's bits as a string, first cycle first (see convert_states)."""
    return convert_states(cx_pf, base, cycles, params, seed, sources, chop)[0]


# TRIM AND RESOLUTION

def trim_die(tester, seed):
    """querycap.trim's steps on the model's own conversions at the tester's conditions: the probes,
    the two 96-cycle points, and the chopped mode's two 96-cycle points for its own gain and offset."""
    points = {}
    for code in trim.probe_codes():
        for index, c in enumerate((trim.C_LO_PF, trim.C_HI_PF)):
            bits = convert(c, code, trim.PROBE_CYCLES, tester, seed * 100 + index)
            points.setdefault(code, []).append((c, decoder.decode(bits, trim.PROBE_CYCLES)))
    base = trim.choose_base(points)
    fit_points = []
    for index, c in enumerate((trim.C_LO_PF, trim.C_HI_PF)):
        bits = convert(c, base, trim.TRIM_CYCLES, tester, seed * 100 + 10 + index)
        fit_points.append((c, decoder.decode(bits, trim.TRIM_CYCLES)))
    coefficients = trim.fit(base, fit_points)
    chopped_points = []
    for index, c in enumerate(trim.CHOPPED_TRIM_PF):
        bits = convert(c, base, trim.TRIM_CYCLES, tester, seed * 100 + 20 + index, chop=True)
        chopped_points.append((c, decode_conversion(bits, trim.TRIM_CYCLES, chop=True)))
    return trim.fit_chopped(coefficients, chopped_points)


def grid_conversions(coefficients, corner, cycles, seed, sources=SOURCES, trials=TRIALS, chop=False):
    """Every Cx of the grid converted `trials` times with fixed noise seeds and decoded with the
    die's coefficients of the mode: (Cx, decoded Cx) in pF, one row a Cx, one column a trial."""
    cx = np.repeat(np.array(CX_GRID_PF)[:, None], trials, axis=1)
    t = terms(cx, coefficients.base, corner, sources)
    bits = run_loop(t, cycles, np.random.default_rng(seed), chop)
    x = decode_chopped_bits(bits) if chop else decode_bits(bits)
    return cx, coefficients.capacitance(x, chopped=chop)


def resolution_of(cx, decoded):
    """Rms of the conversions about their best straight line against Cx, in aF.

    The line takes out the trim's own error of gain and offset, which is accuracy, not
    resolution; what is left is noise, quantisation residue and any bend.
    """
    slope, intercept = np.polyfit(cx.ravel(), decoded.ravel(), 1)
    residual = decoded - (slope * cx + intercept)
    return float(np.sqrt(np.mean(residual ** 2)) * 1e6)


def trim_error_of(cx, decoded):
    """The largest error of the mean decoded Cx at one element of the grid, in fF (absolute).

    Each row holds one element's conversions; their mean takes out most of the noise, so what
    is left is the accuracy of the coefficients at this length and corner.
    """
    cx, decoded = np.asarray(cx, dtype=float), np.asarray(decoded, dtype=float)
    if cx.ndim != 2 or cx.shape != decoded.shape or cx.size == 0:
        raise ValueError(f"conversions need one row an element, got shapes {cx.shape} and {decoded.shape}")
    if np.any(np.ptp(cx, axis=1) != 0):
        raise ValueError("each row of conversions must hold one element")
    if not np.all(np.isfinite(decoded)):
        raise ValueError("a decoded conversion is not finite")
    return float(np.max(np.abs(np.mean(decoded - cx, axis=1))) * 1e3)


def resolution_af(coefficients, corner, cycles, seed, sources=SOURCES, trials=TRIALS, chop=False):
    """Rms of the trimmed conversions of the grid about their best straight line against Cx, in aF."""
    return resolution_of(*grid_conversions(coefficients, corner, cycles, seed, sources, trials, chop))


def residues(cycles, chop=False, points=2001, span=0.55):
    """The largest and the rms |x - decoded x| of the ideal loop (g = 1, no noise) over x within +-span,
    in units of Cref."""
    xs = np.linspace(-span, span, points)
    t = Terms(x=xs, settled=1.0, keep=np.ones_like(xs), g=1.0, threshold=0.0, sigma1=np.zeros_like(xs), sigma2=0.0)
    bits = run_loop(t, cycles, np.random.default_rng(0), chop)
    error = xs - (decode_chopped_bits(bits) if chop else decode_bits(bits))
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


# ALLAN DEVIATION

def allan_deviation(values, taus):
    """Overlapping Allan deviation of a record at each averaging length in `taus` (samples):

        sigma^2(m) = 1/2 mean over i of (ybar[i+m] - ybar[i])^2, ybar[i] the mean of y[i] .. y[i+m-1]

    A white record gives sigma(1) / sqrt(m); a steady drift of r a sample gives r m / sqrt(2).
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("the Allan deviation needs a record of at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    sums = np.concatenate([[0.0], np.cumsum(values - np.mean(values))])
    result = []
    for tau in taus:
        if isinstance(tau, bool) or not isinstance(tau, (int, np.integer)) or tau < 1 or 2 * tau > len(values):
            raise ValueError(f"averaging length {tau!r} does not fit twice into a record of {len(values)}")
        means = (sums[tau:] - sums[:-tau]) / tau
        result.append(math.sqrt(0.5 * np.mean((means[tau:] - means[:-tau]) ** 2)))
    return np.array(result)


def allan_corner(taus, deviations, ratio=ALLAN_CORNER_RATIO):
    """The shortest averaging length at which the deviation has risen to `ratio` times the white line
    sigma(tau_0) sqrt(tau_0 / tau) through the first, or None when it never does within the record."""
    taus = np.asarray(taus, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if taus.ndim != 1 or taus.shape != deviations.shape or len(taus) < 2:
        raise ValueError("the corner needs matching averaging lengths and deviations, at least two")
    if not (np.all(np.isfinite(deviations)) and np.all(deviations > 0) and np.all(taus > 0)
            and np.all(np.diff(taus) > 0)):
        raise ValueError("the deviations must be positive and the averaging lengths rising")
    white = deviations[0] * np.sqrt(taus[0] / taus)
    above = np.flatnonzero(deviations >= ratio * white)
    return float(taus[above[0]]) if len(above) else None


def corner_frequency_hz(tau, conversion_s):
    """The output's flicker corner for a corner of the Allan deviation at `tau` conversions.

    A record of white density h0 and flicker h1 / f has sigma^2 = h0 / (2 tau) + 2 ln2 h1, whose
    two terms meet at tau = 1 / (4 ln2 fc), with fc = h1 / h0 the corner of its spectrum.
    """
    return 1.0 / (4.0 * math.log(2.0) * tau * conversion_s)


def allan_record(coefficients, corner, cycles, conversions, seed, chop=False, cx_pf=ALLAN_CX_PF, sources=SOURCES):
    """Decoded Cx (pF) of `conversions` back-to-back conversions of one element on the trimmed die."""
    t = terms(np.full(conversions, cx_pf), coefficients.base, corner, sources)
    bits = run_loop(t, cycles, np.random.default_rng(seed), chop)
    return coefficients.capacitance(decode_chopped_bits(bits) if chop else decode_bits(bits), chopped=chop)


def allan_figures(coefficients, corner, seed, chop=False, cycles=ALLAN_CYCLES, conversions=ALLAN_CONVERSIONS,
                  taus=ALLAN_TAUS):
    """Allan deviations (aF) at `taus` conversions, the corner's averaging length and frequency, and whether
    the record shows one; without one the corner lies beyond the longest tau, below the frequency given.

    A record in which some averaging length shows no deviation at all (every conversion decoded the
    same code, as on a die whose loop has lost its gain) has no white line to measure a corner
    against: its corner is None and `constant` says why.
    """
    record = allan_record(coefficients, corner, cycles, conversions, seed, chop)
    deviations = allan_deviation(record, taus) * 1e6
    periods, _ = busy_cycles(cycles, chop)
    if not np.all(deviations > 0):
        return {"deviations": dict(zip(taus, deviations)), "constant": True, "corner_tau": None,
                "corner_hz": None, "found": None, "rate_hz": 1.0 / (periods * PERIOD_S)}
    corner_tau = allan_corner(taus, deviations)
    found = corner_tau is not None
    tau = corner_tau if found else float(taus[-1])
    return {
        "deviations": dict(zip(taus, deviations)),
        "corner_tau": tau,
        "corner_hz": corner_frequency_hz(tau, periods * PERIOD_S),
        "found": found,
        "constant": False,
        "rate_hz": 1.0 / (periods * PERIOD_S),
    }


def nominal_capacitors(capacitors):
    nominal = {"cint1": 3.0, "cref": 0.2, "cs2": 0.5, "cint2": 1.5, "cref2": 0.033, "coff_fixed": 1.40}
    nominal.update({f"coff_bit{bit}": 0.020 * 2 ** bit for bit in range(6)})
    # The corner's MIM scale stays: mismatch is the spread about it.
    scale = capacitors["cint1"] / 3.0
    return {name: value * scale for name, value in nominal.items()}


# BLOCK SIMULATIONS

# The bench's threads start ngspice runs side by side; no more than this many at once.
NGSPICE_SLOTS = threading.BoundedSemaphore(NGSPICE_AT_ONCE)


def spice_run(folder, name, texts, header_text):
    """Run a deck on one thread in its own folder and return its log.

    `texts` is one deck, or a list of decks tried in turn while a run stops with
    "timestep too small".
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(header_text)
    texts = [texts] if isinstance(texts, str) else list(texts)
    for attempt, text in enumerate(texts):
        (folder / "run.sp").write_text(text)
        with NGSPICE_SLOTS, open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        output = (folder / "run.log").read_text(errors="replace")
        if status.returncode == 0:
            break
        if "timestep too small" not in output.lower() or attempt == len(texts) - 1:
            raise SimulationError(f"{folder}: ngspice exited with {status.returncode}")
        print(f"{folder.name}: stopped with 'timestep too small'; run again with a smaller step", file=sys.stderr)
    if re.search(r"(?im)^\s*error", output):
        raise SimulationError(f"{folder}: ngspice reported an error")
    return folder, output


def with_includes(deck_text, netlist_path):
    """A bench deck with the header, the cells and the kit's standard cells included after its title."""
    title, _, body = deck_text.partition("\n")
    includes = [".include header.spice", f".include {netlist_path}", f".include {STDCELLS}"]
    return "\n".join([title] + includes + [body])


def figures(output, names):
    """The values printed as 'name = number' for each of `names`; a missing or unparsed one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
        if not matches:
            raise SimulationError(f"no {name} in the simulation's output")
        try:
            value = float(matches[-1])
        except ValueError:
            raise SimulationError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {value} is not finite")
        found[name] = value
    return found


def read_vos(output):
    """vos_mV of int1_offset's first run, at the header's conditions; its second run, at the tester's
    (vos_trim_mV), is not read here, since block_parameters runs each condition with its own header."""
    first, marker, _ = output.partition("vos_trim_mV")
    if not marker:
        raise SimulationError("int1_offset did not reach its run at the tester's conditions")
    return figures(first, ["vos_mV"])["vos_mV"]


def read_noise(path):
    """Frequency and OTA1 input noise density (V/rtHz) from ota1_noise's ASCII plot."""
    sys.path.insert(0, str(ROOT / "bench"))
    try:
        import noise_parts
    finally:
        sys.path.pop(0)
    try:
        vectors = noise_parts.read_ascii_raw(Path(path).read_text())
    except (OSError, noise_parts.NoisePlotError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise SimulationError(f"{path}: no input noise spectrum")
    return np.array(vectors["frequency"]), np.array(vectors["inoise_spectrum"])


def capacitor_deck(netlist_text):
    """A deck that measures each group of CAPACITORS by AC at 1 MHz, from the cells' own instances."""
    cells, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX" and len(words) > 3 and "cap_cmim" in (w.lower() for w in words):
            cells[current].append(words)
    lines = ["model_caps: MIM groups of the cells, each measured alone"]
    lines += [".include header.spice", ".control", "ac lin 1 1meg 1meg"]
    devices = []
    for name, (cell, plates) in CAPACITORS.items():
        members = [words for words in cells.get(cell, []) if {words[1].lower(), words[2].lower()} == plates]
        if not members:
            raise SimulationError(f"no cap_cmim between {sorted(plates)} in {cell}")
        devices.append(f"v{name} n{name} 0 dc 0 ac 1")
        for index, words in enumerate(members):
            sizes = " ".join(word for word in words[4:] if re.match(r"(?i)^(w|l|m)=", word))
            devices.append(f"x{name}_{index} n{name} 0 cap_cmim {sizes}")
        lines.append(f"let c = abs(imag(i(v{name}))) / (2 * pi * 1meg) * 1e12")
        lines.append(f'echo "{name} = $&c"')
    lines += [".endc"] + devices + [".end"]
    return "\n".join(lines) + "\n"


CMP_DECK = """model_cmp: comparator threshold, OUT2 swept through REF2 in steps between strobes
.include header.spice
.include {netlist}
.include {stdcells}

* SUPPLIES: the comparator alone on vdd, the strobe driver on vddl
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}

* STROBE: 10 ns edges through 1 kOhm and two kit inverters
vst sts 0 pulse(0 {{vdd}} 3u 10n 10n {high_time}u {period}u)
rst sts st0 1k
cst0 st0 0 20f
xst1 st1 st0 vddl 0 sg13g2_inv_1
xst2 strobe st1 vddl 0 sg13g2_inv_1

* INPUTS: OUT2 - REF2 from +span down in steps while the strobe is low, around 0.55 V,
* through 100 kOhm into OUT2's node and the replica's decoupling
vo2 o2s 0 pwl({steps})
vr2 r2s 0 0.55
ro2 o2s out2 100k
rr2 r2s ref2 100k
co2 out2 0 300f
cr2 ref2 0 1p

* OUTPUT LATCH HELD OPEN
rq2 q2 0 1k
rq2d q2d 0 1k
xcmp out2 ref2 strobe q2 q2d bsc bsbc vdd 0 qc_cmp
cbs bsc 0 40f
cbsb bsbc 0 40f

.save v(out2) v(ref2) v(bsc) v(strobe)
* the default chgtol (10 fC) lets a latch node of a few fF jump to its other state in one step
.option chgtol=1e-16
.tran 10n {stop}u 0 {max_step}n
.control
run
wrdata cmp.txt v(out2) v(ref2) v(bsc) v(strobe)
.endc
.end
"""


def cmp_deck(netlist_path, max_step_ns=MAX_STEP_NS[0]):
    strobes = round(2 * CMP_SPAN_MV / CMP_STEP_MV)
    points = []
    for step in range(strobes + 1):
        level = 0.55 + (CMP_SPAN_MV - step * CMP_STEP_MV) * 1e-3
        # each level is set in the middle of the low half before strobe `step`
        start = 3.0 + (step - 0.5) * STROBE_US + 0.05 if step else 0.0
        points.append(f"{start:.3f}u {level:.4f}" if step == 0 else
                      f"{start:.3f}u {previous:.4f} {start + 0.01:.3f}u {level:.4f}")
        previous = level
    stop = 3.0 + (strobes + 0.5) * STROBE_US
    return CMP_DECK.format(netlist=netlist_path, stdcells=STDCELLS, steps=" ".join(points),
                           stop=f"{stop:g}", high_time=STROBE_US / 2 - 0.02, period=STROBE_US,
                           max_step=max_step_ns)


def read_threshold(path, vdd):
    """OUT2 - REF2 (V) between the last strobe that decided 1 and the first that decided 0."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: no waveform ({error})") from None
    if table.ndim != 2 or table.shape[1] < 8:
        raise SimulationError(f"{path}: expected time and four values, got shape {table.shape}")
    time, out2, ref2, bs, strobe = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    half = vdd / 2
    crossing = np.flatnonzero((strobe[:-1] < half) & (strobe[1:] >= half))
    if len(crossing) < 10:
        raise SimulationError(f"{path}: only {len(crossing)} strobes")
    rises = time[crossing]
    difference = np.interp(rises, time, out2 - ref2)
    decided = np.interp(rises + 0.4 * STROBE_US * 1e-6, time, bs) > half
    ones, zeros = difference[decided], difference[~decided]
    if len(ones) == 0 or len(zeros) == 0:
        raise SimulationError(f"{path}: the comparator decided only one way over +-{CMP_SPAN_MV} mV")
    low1, high0 = float(np.min(ones)), float(np.max(zeros))
    if high0 > low1 + CMP_STEP_MV * 1e-3:
        raise SimulationError(f"{path}: decisions overlap by {(high0 - low1) * 1e3:.2f} mV")
    return (low1 + high0) / 2


CIN_DECK = """model_ota1_cin: qc_int1's capacitance at VG besides Cint1 and Cref, at the auto-zero level
.include header.spice
.include {netlist}

* SUPPLY
vdd vdd 0 {{vdd}}

* FIXTURES
* One copy auto-zeroes to find the trip point, as in ota1_noise. A second copy, in the transfer
* phase, has VG held at that level by a source that carries the AC signal. OUT1 and oa (and
* through Cint1's switch its plate c1) and bs and bsb (and through Cref's switch its plate) carry
* the same signal, so that Cint1 and Cref, with the wiring beside them, carry no current: the
* source on VG sees only the capacitance from VG to nodes that do not follow it, which are
* OTA1's input devices, the switches' gates and VG's wiring to the rails and bias lines.
.subckt ota1_az vg vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg vg vg one zero zero one one zero zero one zero one zero nbf pb vdd 0 qc_int1
.ends
.subckt ota1_held vg out1 bs bsb vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg out1 out1 zero one one zero zero one one zero bs bsb zero nbf pb vdd 0 qc_int1
.ends

xaz vgaz vdd ota1_az
xc vgc outc bsc bsbc vdd ota1_held
vgc vgc 0 dc 0.6 ac 1
voc outc 0 dc 0.6 ac 1
vbs bsc 0 dc 0 ac 1
vbsb bsbc 0 dc {{vdd}} ac 1

.control
op
let trip = v(vgaz)
set vtrip = "$&trip"
echo "cin_trip_V = $vtrip"
alter vgc dc = $vtrip
alter voc dc = $vtrip
ac lin 1 {hz} {hz}
* the current into VG is the negative of the source's branch current
let cin = -imag(i(vgc)) / (2 * pi * {hz}) * 1e12
echo "ota1_cin_pF = $&cin"
.endc
.end
"""


def ota1_cin_deck(netlist_path, hz=CIN_HZ):
    return CIN_DECK.format(netlist=netlist_path, hz=f"{hz:g}")


def measure_ota1_cin(folder, header_text, netlist_path, conditions):
    """qc_int1's capacitance at VG (pF) besides Cint1 and Cref, at its trip point, from an AC run."""
    header = corner_header(header_text, conditions)
    tag = f"{conditions.vdd:g}V_{conditions.temp:g}C"
    _, output = spice_run(folder, f"ota1_cin_{tag}", ota1_cin_deck(netlist_path), header)
    value = figures(output, ["ota1_cin_pF"])["ota1_cin_pF"]
    if not value > 0:
        raise SimulationError(f"OTA1's input capacitance came out {value} pF")
    return value


def measure_dies(folder, header_text, netlist_path, conditions, seeds):
    """Capacitors and comparator threshold of each die: the kit's MOS and MIM mismatch at each seed, or nominal for None."""
    netlist_text = Path(netlist_path).read_text()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        for seed in seeds:
            header = corner_header(header_text, conditions, seed)
            tag = "nominal" if seed is None else f"seed{seed}"
            jobs[seed] = (pool.submit(spice_run, folder, f"caps_{tag}", capacitor_deck(netlist_text), header),
                          pool.submit(spice_run, folder, f"cmp_{tag}",
                                      [cmp_deck(netlist_path, step) for step in MAX_STEP_NS], header))
        dies = {}
        for seed, (caps_job, cmp_job) in jobs.items():
            _, output = caps_job.result()
            capacitors = figures(output, list(CAPACITORS))
            cmp_folder, _ = cmp_job.result()
            dies[seed] = (capacitors, read_threshold(cmp_folder / "cmp.txt", conditions.vdd))
    return dies


def measure_ota1(folder, header_text, netlist_path, conditions):
    """OTA1's gain, trip point, leakage into VG, transfer bandwidth, input capacitance, residual offset
    after auto-zero and input noise spectrum."""
    header = corner_header(header_text, conditions)
    tag = f"{conditions.vdd:g}V_{conditions.temp:g}C"
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        ac_job = pool.submit(spice_run, folder, f"ota1_ac_{tag}",
                             with_includes((ROOT / "bench/ota1_ac.sp").read_text(), netlist_path), header)
        noise_job = pool.submit(spice_run, folder, f"ota1_noise_{tag}",
                                with_includes((ROOT / "bench/ota1_noise.sp").read_text(), netlist_path), header)
        offset_job = pool.submit(spice_run, folder, f"int1_offset_{tag}",
                                 with_includes((ROOT / "bench/int1_offset.sp").read_text(), netlist_path), header)
        cin_job = pool.submit(measure_ota1_cin, folder, header_text, netlist_path, conditions)
        _, ac_output = ac_job.result()
        noise_folder, _ = noise_job.result()
        _, offset_output = offset_job.result()
        cin_pf = cin_job.result()
    values = figures(ac_output, ["gain_dB", "trip_V", "vg_leak_nA", "fu_xfer5_MHz"])
    values["ota1_cin_pF"] = cin_pf
    values["vos_mV"] = read_vos(offset_output)
    frequency, spectrum = read_noise(noise_folder / "noise1.raw")
    return values, frequency, spectrum


def block_parameters(folder, header_text, netlist_path, conditions, die=None, dies=None):
    """The model's parameters from block simulations at `conditions`.

    `die` is a mismatch seed, or None for the nominal die that the transistor benches simulate.
    `dies` passes measure_dies' results in, so that one die's runs serve two conditions.
    OTA1's figures, its residual offset and its noise come from the nominal die.
    """
    values, frequency, spectrum = measure_ota1(folder, header_text, netlist_path, conditions)
    if dies is None:
        dies = measure_dies(folder, header_text, netlist_path, conditions, [die])
    capacitors, cmp_offset = dies[die]
    tau = 1.0 / (2.0 * math.pi * values["fu_xfer5_MHz"] * 1e6)
    bandwidth = noise_bandwidth(values["fu_xfer5_MHz"] * 1e6)
    vn_white, corner = white_and_corner(frequency, spectrum, bandwidth)
    return Parameters(
        vdd=conditions.vdd, temp=conditions.temp, gain_db=values["gain_dB"], tau_s=tau,
        trip_v=values["trip_V"], vg_leak_a=values["vg_leak_nA"] * 1e-9,
        ota1_cds_v2=cds_variance(frequency, spectrum, bandwidth), vn_white=vn_white,
        flicker_corner_hz=corner, cmp_offset_v=cmp_offset, ota1_cin_pf=values["ota1_cin_pF"],
        capacitors=capacitors, vos_v=values["vos_mV"] * 1e-3,
        ota1_noise_hz=tuple(float(f) for f in frequency), ota1_noise_v=tuple(float(v) for v in spectrum))


# THE BENCH

def shares(coefficients, corner, seed):
    """Each source's share of the variance at 1024 cycles: its own variance above the ideal loop's, over their sum."""
    ideal = resolution_af(coefficients, corner, 1024, seed, sources=()) ** 2
    extra = {source: max(resolution_af(coefficients, corner, 1024, seed, sources=(source,)) ** 2 - ideal, 0.0)
             for source in SOURCES}
    total = ideal + sum(extra.values())
    result = {"quantisation": 100.0 * ideal / total}
    result.update({source: 100.0 * value / total for source, value in extra.items()})
    return result


def worst_die(resolutions):
    """The mismatch seed with the largest resolution figure."""
    if not resolutions:
        raise ValueError("no die to pick the worst of")
    return max(sorted(resolutions), key=lambda seed: resolutions[seed])


def model_bench(folder, header_text, netlist_path, corner_conditions, tester_conditions):
    dies = measure_dies(folder, header_text, netlist_path, corner_conditions, DIES)
    # OTA1 has no mismatch here; each die's capacitors and comparator go into both conditions.
    corner_nominal = block_parameters(folder, header_text, netlist_path, corner_conditions, DIES[0], dies)
    tester_nominal = corner_nominal if tester_conditions == corner_conditions else \
        block_parameters(folder, header_text, netlist_path, tester_conditions, DIES[0], dies)
    reports = {}
    for die in DIES:
        capacitors, offset = dies[die]
        corner = replace(corner_nominal, cmp_offset_v=offset, capacitors=capacitors)
        coefficients = trim_die(replace(tester_nominal, cmp_offset_v=offset, capacitors=capacitors), die)
        lengths, trim_errors = {}, {}
        for chop in (False, True):
            for cycles in LENGTHS:
                # one set of conversions a length and mode gives both figures
                cx, decoded = grid_conversions(coefficients, corner, cycles, die * 1000 + cycles + chop, chop=chop)
                lengths[chop, cycles] = resolution_of(cx, decoded)
                trim_errors[chop, cycles] = trim_error_of(cx, decoded)
        # the chopped trim points carry their own conversions' residues into every length
        trim_residues = []
        for index, c in enumerate(trim.CHOPPED_TRIM_PF):
            bits, ends = convert_states(c, coefficients.base, trim.TRIM_CYCLES,
                                        replace(tester_nominal, cmp_offset_v=offset, capacitors=capacitors),
                                        die * 100 + 20 + index, chop=True)
            trim_residues.append((decode_conversion(bits, trim.TRIM_CYCLES, chop=True)
                             - residue_free(bits, trim.TRIM_CYCLES, ends, chop=True)) * coefficients.gain)
        trim_errors["chopped_residue"] = max(trim_residues, key=abs)
        reports[die] = (corner, coefficients, lengths, trim_errors)

    worst = worst_die({die: report[2][False, 1024] for die, report in reports.items()})
    worst_chop = worst_die({die: report[2][True, 1024] for die, report in reports.items()})
    corner, coefficients, lengths, _ = reports[worst]
    c_vg_pf = c_vg(2.0, corner.coff(coefficients.base), corner.capacitors["cref"], corner.ota1_cin_pf)
    result = {"resolution_aF": lengths[False, 1024]}
    result.update({f"resolution_{cycles}_aF": lengths[False, cycles] for cycles in LENGTHS})
    result["enob"] = math.log2(200e3 / lengths[False, 1024])
    result["worst_die_seed"] = worst
    for die, report in reports.items():
        result[f"resolution_seed{die}_aF"] = report[2][False, 1024]
    # Each die's 96-cycle coefficients at every length, worst of the dies: the trials above.
    for cycles in LENGTHS:
        result[f"trim_err_{cycles}_fF"] = max(report[3][False, cycles] for report in reports.values())
    result.update({f"resolution_chop_{cycles}_aF": reports[worst_chop][2][True, cycles] for cycles in LENGTHS})
    result["worst_die_chop_seed"] = worst_chop
    for cycles in LENGTHS:
        result[f"trim_err_chop_{cycles}_fF"] = max(report[3][True, cycles] for report in reports.values())
    result["trim_chop_residue_fF"] = max((report[3]["chopped_residue"] for report in reports.values()), key=abs) * 1e3

    # What the unchopped trim leaves of the offset terms and chopping removes, at 2.00 pF on the worst die
    coff = corner.coff(coefficients.base)
    for name, sources in (("vg_leak", ("vg_leakage",)), ("vos", ("ota1_offset",)), ("offset", SOURCES)):
        drift = offset_pf(2.0, coff, corner, sources, c_vg_pf) - offset_pf(2.0, coff, tester_nominal, sources, c_vg_pf)
        result[f"{name}_drift_fF"] = float(drift) * 1e3
    for chop, label in ((False, ""), (True, "chop_")):
        largest, rms = residues(trim.TRIM_CYCLES, chop)
        result[f"residue_{label}96_fF"] = largest * corner.capacitors["cref"] * 1e3
        result[f"residue_rms_{label}96_fF"] = rms * corner.capacitors["cref"] * 1e3
    result.update({f"share_{name}_pct": value for name, value in shares(coefficients, corner, worst * 1000 + 1024).items()})

    # Allan deviation of one element's consecutive conversions on the worst die, both modes
    for chop, label in ((False, ""), (True, "chop_")):
        allan = allan_figures(coefficients, corner, worst * 1000 + 7 + chop, chop)
        for tau, deviation in allan["deviations"].items():
            result[f"adev_{label}{ALLAN_CYCLES}_tau{tau}_aF"] = deviation
        # A constant record states no corner: its figures are left out and the flag says so.
        result[f"adev_{label}{ALLAN_CYCLES}_constant"] = int(allan["constant"])
        if not allan["constant"]:
            result[f"adev_{label}{ALLAN_CYCLES}_corner_found"] = int(allan["found"])
            result[f"adev_{label}{ALLAN_CYCLES}_corner_tau"] = allan["corner_tau"]
            result[f"adev_{label}{ALLAN_CYCLES}_corner_Hz"] = allan["corner_hz"]
        result[f"conversion_rate_{label}{ALLAN_CYCLES}_Hz"] = allan["rate_hz"]
    result["adev_conversions"] = ALLAN_CONVERSIONS
    result["adev_cx_pF"] = ALLAN_CX_PF

    independent_v2 = cds_white_variance(np.asarray(corner.ota1_noise_hz), np.asarray(corner.ota1_noise_v),
                                        corner.noise_bandwidth_hz)
    result.update({
        "gain_dB": corner.gain_db,
        "gain_trim_dB": tester_nominal.gain_db,
        "lambda": leak_lambda(c_vg_pf, corner.gain_db, corner.capacitors["cint1"]),
        "lambda_trim": leak_lambda(c_vg_pf, tester_nominal.gain_db, corner.capacitors["cint1"]),
        "ota1_cin_pF": corner.ota1_cin_pf,
        "c_vg_pF": c_vg_pf,
        "tau_ns": corner.tau_s * 1e9,
        "settling_error": settling_error(corner.tau_s),
        "trip_V": corner.trip_v,
        "vn_white_nV": corner.vn_white * 1e9,
        "flicker_corner_kHz": corner.flicker_corner_hz / 1e3,
        "ota1_cds_uV": math.sqrt(corner.ota1_cds_v2) * 1e6,
        "ota1_cds_series_uV": math.sqrt(max(corner.ota1_cds_v2 - independent_v2, 0.0)) * 1e6,
        "ota1_cds_independent_uV": math.sqrt(independent_v2) * 1e6,
        "vg_leak_nA": corner.vg_leak_a * 1e9,
        "vg_leak_trim_nA": tester_nominal.vg_leak_a * 1e9,
        "vos_mV": corner.vos_v * 1e3,
        "vos_trim_mV": tester_nominal.vos_v * 1e3,
        "vos_drift_mV": (corner.vos_v - tester_nominal.vos_v) * 1e3,
        "vos_aF": c_vg_pf * corner.vos_v / corner.vdd * 1e6,
        "rx_leak_aF": rx_leak_pf(corner) * 1e6,
        "rx_leak_chop_aF": (rx_leak_pf(corner) - rx_leak_pf(corner, inverted=True)) / 2.0 * 1e6,
        "vg_leak_aF": leak_charge(corner.vg_leak_a) / corner.vdd * 1e18,
        "base": coefficients.base,
        "trim_gain_pF": coefficients.gain,
        "trim_offset_pF": coefficients.offset,
        "trim_chopped_offset_pF": coefficients.chopped_offset,
    })
    offsets = [abs(dies[seed][1]) for seed in DIES]
    result["cmp_offset_max_mV"] = max(offsets) * 1e3
    result["cmp_offset_mV"] = corner.cmp_offset_v * 1e3
    gs = [replace(corner, capacitors=dies[seed][0]).g for seed in DIES]
    result["g"] = corner.g
    result["g_min"] = min(gs)
    result["g_max"] = max(gs)
    result["cref_pF"] = corner.capacitors["cref"]
    result["cint1_pF"] = corner.capacitors["cint1"]
    result["coff_pF"] = corner.coff(coefficients.base)
    result["cref_over_coff"] = corner.capacitors["cref"] / corner.coff(coefficients.base)
    result["trials"] = TRIALS
    result["cx_points"] = len(CX_GRID_PF)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        bench = signoff_bench()
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        result = model_bench(bench.folder, bench.header, bench.netlist, bench.corner, bench.tester)
    except (SimulationError, trim.TrimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_core_min"] = (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60
    print("The noise of the clocked circuit is an estimate from .noise (ngspice has no periodic noise analysis).")
    print(f"Resolution: rms about the best line through {len(CX_GRID_PF)} trimmed Cx from 1.90 to 2.10 pF, "
          f"{TRIALS} noise sequences each, worst of {len(DIES)} mismatch seeds.")
    print(f"trim_err_N_fF: the largest error of the mean of those {TRIALS} conversions at one Cx, N cycles "
          f"long, decoded with the die's 96-cycle trim coefficients, worst of the {len(DIES)} dies.")
    print("_chop_: the same in chopped mode, two halves of N/2 cycles each from reset, decoded with the die's "
          "chopped gain and offset from chopped 96-cycle conversions of C_lo and C_hi.")
    print(f"adev_*: overlapping Allan deviation of {ALLAN_CONVERSIONS} consecutive {ALLAN_CYCLES}-cycle conversions "
          f"of {ALLAN_CX_PF} pF on the worst die, averaged over tau conversions; corner_found = 0 means that the "
          "deviation falls as 1/sqrt(tau) up to the longest tau, so the output's flicker corner lies below corner_Hz; "
          "constant = 1 means that every conversion of the record decoded the same code, so it states no corner.")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
