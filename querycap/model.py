"""Cycle-by-cycle model of errors and noise of the two integrators, with parameters from block simulations at the corner."""

import argparse
import concurrent.futures
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from querycap import decoder, trim
from querycap.ngspice import STDCELLS, Conditions, SimulationError, corner_header, signoff_bench, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
PHASE_S = 2.4e-6          # p1 and p2
CDS_S = 2.45e-6           # auto-zero sample to transfer sample
CP1_PF = 5.0
CP2_PF = 5.0
RX_OHM = 10e9
OTA2_GAMMA = 2.0 / 3.0    # OTA2's excess noise factor, not simulated
LENGTHS = (96, 256, 512, 1024)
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
           "cmp_offset", "mismatch", "rx_leak", "vg_leakage")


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

    def __post_init__(self):
        for name in ("vdd", "temp", "gain_db", "tau_s", "trip_v", "vg_leak_a", "ota1_cds_v2", "vn_white",
                     "flicker_corner_hz", "cmp_offset_v", "ota1_cin_pf"):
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


def cds_variance(frequency_hz, spectrum_v, bandwidth_hz, delay_s=CDS_S):
    """Input noise variance (V^2) after the CDS, from a spectrum in V/rtHz integrated up to `bandwidth_hz`.

    The spectrum is interpolated on log axes; below its first point and above its last it is
    held flat. The integrand oscillates with period 1/T, so the grid is a fraction of that.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    spectrum_v = np.asarray(spectrum_v, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != spectrum_v.shape or len(frequency_hz) < 2:
        raise ValueError("the noise spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(spectrum_v)) and np.all(spectrum_v > 0) and np.all(np.diff(frequency_hz) > 0)):
        raise ValueError("the noise spectrum has a non-positive, non-finite or unsorted point")
    if not bandwidth_hz > 0:
        raise ValueError(f"noise bandwidth must be positive, got {bandwidth_hz!r}")
    points = max(64, math.ceil(bandwidth_hz * delay_s * 64))
    step = bandwidth_hz / points
    grid = (np.arange(points) + 0.5) * step
    density = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(spectrum_v ** 2)))
    return float(np.sum(density * cds_transfer(grid, delay_s)) * step)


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
    """Per-conversion coefficients of the difference equations, in units of VDD Cref (U1) and VDD Cref2 (U2)."""
    x: np.ndarray
    settled: float
    keep: np.ndarray
    g: float
    threshold: float
    sigma1: np.ndarray
    sigma2: float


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

    extra_pf = 0.0
    if "rx_leak" in sources:
        extra_pf += leak_charge((p.vdd - p.trip_v) / RX_OHM) / p.vdd * 1e12
    if "vg_leakage" in sources:
        extra_pf += leak_charge(p.vg_leak_a) / p.vdd * 1e12
    x = (cx_pf + extra_pf - coff) / cref

    keep = 1.0 - leak_lambda(c_vg_pf, p.gain_db, cint1) if "gain_leak" in sources else np.ones_like(cx_pf)
    settled = 1.0 - settling_error(p.tau_s) if "settling" in sources else 1.0
    threshold = cmp_threshold(p.cmp_offset_v, p.vdd, c["cint2"], c["cref2"]) if "cmp_offset" in sources else 0.0

    variance1 = np.zeros_like(cx_pf)
    if "az_ktc" in sources:
        variance1 = variance1 + ktc_charge_variance(c_vg_pf * 1e-12, p.temp)
    if "plate_ktc" in sources:
        variance1 = variance1 + ktc_charge_variance((cx_pf + coff + cref) * 1e-12, p.temp)
    if "ota1_noise" in sources:
        variance1 = variance1 + (c_vg_pf * 1e-12) ** 2 * p.ota1_cds_v2
    variance2 = 0.0
    # Cs2 samples OUT1 in both phases; OTA2's white noise, sampled twice, by the same formula.
    if "int2_ktc" in sources:
        variance2 += 2.0 * ktc_charge_variance(c["cs2"] * 1e-12, p.temp)
    if "ota2_noise" in sources:
        variance2 += 2.0 * ktc_charge_variance((c["cs2"] + c["cref2"]) * 1e-12, p.temp, OTA2_GAMMA)
    sigma1 = np.sqrt(variance1) / (p.vdd * cref * 1e-12)
    sigma2 = math.sqrt(variance2) / (p.vdd * c["cref2"] * 1e-12)
    return Terms(x, settled, keep, g, threshold, sigma1, sigma2)


def run_loop(t, cycles, rng):
    """Bits of one conversion for each element in `t`, both integrators reset before the first cycle:

        d[k]    = +1 if U2[k] > threshold else -1
        U1[k+1] = (1 - lambda) U1[k] + (1 - eps) (x - d[k]) + n1[k]
        U2[k+1] = U2[k] + g U1[k+1] - d[k] + n2[k]
    """
    if cycles < 1:
        raise ValueError(f"cycles must be positive, got {cycles}")
    shape = np.shape(t.x)
    u1 = np.zeros(shape)
    u2 = np.zeros(shape)
    bits = np.empty(shape + (cycles,), dtype=np.int8)
    noise1 = rng.standard_normal(shape + (cycles,)) * np.asarray(t.sigma1)[..., None]
    noise2 = rng.standard_normal(shape + (cycles,)) * t.sigma2
    for k in range(cycles):
        decision = np.where(u2 > t.threshold, 1.0, -1.0)
        u1 = t.keep * u1 + t.settled * (t.x - decision) + noise1[..., k]
        u2 = u2 + t.g * u1 - decision + noise2[..., k]
        bits[..., k] = decision > 0
    return bits


def decode_bits(bits):
    """decoder.decode of each conversion along the last axis, g = 1."""
    cycles = bits.shape[-1]
    weights = cycles - np.arange(cycles) + 1.0
    return (2.0 * bits - 1.0) @ weights / (cycles * (cycles + 1) / 2.0)


def convert(cx_pf, base, cycles, params, seed, sources=SOURCES):
    """One model conversion: the comparator's bits as a string, first cycle first."""
    if cycles not in decoder.LENGTHS:
        raise ValueError(f"conversion length must be one of {decoder.LENGTHS}, got {cycles!r}")
    t = terms(np.array([cx_pf]), base, params, sources)
    bits = run_loop(t, cycles, np.random.default_rng(seed))[0]
    return "".join("1" if bit else "0" for bit in bits)


# TRIM AND RESOLUTION

def trim_die(tester, seed):
    """querycap.trim's two steps on the model's own conversions at the tester's conditions."""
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
    return trim.fit(base, fit_points)


def grid_conversions(coefficients, corner, cycles, seed, sources=SOURCES, trials=TRIALS):
    """Every Cx of the grid converted `trials` times with fixed noise seeds and decoded with the
    die's coefficients: (Cx, decoded Cx) in pF, one row a Cx, one column a trial."""
    cx = np.repeat(np.array(CX_GRID_PF)[:, None], trials, axis=1)
    t = terms(cx, coefficients.base, corner, sources)
    decoded = coefficients.capacitance(decode_bits(run_loop(t, cycles, np.random.default_rng(seed))))
    return cx, decoded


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


def resolution_af(coefficients, corner, cycles, seed, sources=SOURCES, trials=TRIALS):
    """Rms of the trimmed conversions of the grid about their best straight line against Cx, in aF."""
    return resolution_of(*grid_conversions(coefficients, corner, cycles, seed, sources, trials))


def nominal_capacitors(capacitors):
    nominal = {"cint1": 3.0, "cref": 0.2, "cs2": 0.5, "cint2": 1.5, "cref2": 0.033, "coff_fixed": 1.40}
    nominal.update({f"coff_bit{bit}": 0.020 * 2 ** bit for bit in range(6)})
    # The corner's MIM scale stays: mismatch is the spread about it.
    scale = capacitors["cint1"] / 3.0
    return {name: value * scale for name, value in nominal.items()}


# BLOCK SIMULATIONS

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
        with open(folder / "run.log", "w") as log:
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
    """OTA1's gain, trip point, leakage into VG, transfer bandwidth, input capacitance and input noise spectrum."""
    header = corner_header(header_text, conditions)
    tag = f"{conditions.vdd:g}V_{conditions.temp:g}C"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ac_job = pool.submit(spice_run, folder, f"ota1_ac_{tag}",
                             with_includes((ROOT / "bench/ota1_ac.sp").read_text(), netlist_path), header)
        noise_job = pool.submit(spice_run, folder, f"ota1_noise_{tag}",
                                with_includes((ROOT / "bench/ota1_noise.sp").read_text(), netlist_path), header)
        cin_job = pool.submit(measure_ota1_cin, folder, header_text, netlist_path, conditions)
        _, ac_output = ac_job.result()
        noise_folder, _ = noise_job.result()
        cin_pf = cin_job.result()
    values = figures(ac_output, ["gain_dB", "trip_V", "vg_leak_nA", "fu_xfer5_MHz"])
    values["ota1_cin_pF"] = cin_pf
    frequency, spectrum = read_noise(noise_folder / "noise1.raw")
    return values, frequency, spectrum


def block_parameters(folder, header_text, netlist_path, conditions, die=None, dies=None):
    """The model's parameters from block simulations at `conditions`.

    `die` is a mismatch seed, or None for the nominal die that the transistor benches simulate.
    `dies` passes measure_dies' results in, so that one die's runs serve two conditions.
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
        capacitors=capacitors)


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
    reports = []
    for die in DIES:
        capacitors, offset = dies[die]
        corner = replace(corner_nominal, cmp_offset_v=offset, capacitors=capacitors)
        coefficients = trim_die(replace(tester_nominal, cmp_offset_v=offset, capacitors=capacitors), die)
        lengths, trim_errors = {}, {}
        for cycles in LENGTHS:
            # one set of conversions a length gives both figures
            cx, decoded = grid_conversions(coefficients, corner, cycles, die * 1000 + cycles)
            lengths[cycles] = resolution_of(cx, decoded)
            trim_errors[cycles] = trim_error_of(cx, decoded)
        reports.append((die, corner, coefficients, lengths, trim_errors))

    worst = worst_die({report[0]: report[3][1024] for report in reports})
    die, corner, coefficients, lengths, _ = next(report for report in reports if report[0] == worst)
    c_vg_pf = c_vg(2.0, corner.coff(coefficients.base), corner.capacitors["cref"], corner.ota1_cin_pf)
    result = {"resolution_aF": lengths[1024]}
    result.update({f"resolution_{cycles}_aF": value for cycles, value in lengths.items()})
    result["enob"] = math.log2(200e3 / lengths[1024])
    result["worst_die_seed"] = die
    for other_die, _, _, other, _ in reports:
        result[f"resolution_seed{other_die}_aF"] = other[1024]
    # Each die's 96-cycle coefficients at every length, worst of the dies: the trials above.
    for cycles in LENGTHS:
        result[f"trim_err_{cycles}_fF"] = max(report[4][cycles] for report in reports)
    result.update({f"share_{name}_pct": value for name, value in shares(coefficients, corner, die * 1000 + 1024).items()})
    result.update({
        "gain_dB": corner.gain_db,
        "lambda": leak_lambda(c_vg_pf, corner.gain_db, corner.capacitors["cint1"]),
        "ota1_cin_pF": corner.ota1_cin_pf,
        "c_vg_pF": c_vg_pf,
        "tau_ns": corner.tau_s * 1e9,
        "settling_error": settling_error(corner.tau_s),
        "trip_V": corner.trip_v,
        "vn_white_nV": corner.vn_white * 1e9,
        "flicker_corner_kHz": corner.flicker_corner_hz / 1e3,
        "ota1_cds_uV": math.sqrt(corner.ota1_cds_v2) * 1e6,
        "vg_leak_nA": corner.vg_leak_a * 1e9,
        "rx_leak_aF": leak_charge((corner.vdd - corner.trip_v) / RX_OHM) / corner.vdd * 1e18,
        "vg_leak_aF": leak_charge(corner.vg_leak_a) / corner.vdd * 1e18,
        "base": coefficients.base,
        "trim_gain_pF": coefficients.gain,
        "trim_offset_pF": coefficients.offset,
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
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
