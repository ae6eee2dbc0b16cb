"""Whole-macro conversions in ngspice: the production trim of the corner's die, then three test points
and a chopped one."""

import argparse
import concurrent.futures
import math
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from querycap import decoder, model, trim
from querycap.ngspice import STDCELLS, Conditions, SimulationError, corner_header, signoff_bench, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent

PERIOD_US = 5.0
CLOCK_DELAY_US = 2.5      # first rising edge of CLK
START_US = (3.0, 9.0)     # START high between these times: sampled at the CLK edge of 7.5 us
SAMPLE_US = 3.0           # bs is read this far into each busy cycle, inside p2
TEST_PF = (1.92, 2.00, 2.08)
CHOPPED_TEST_PF = (2.08,)           # the chopped test point in CI: the farthest from the chopped trim point
CHOPPED_POINTS_PF = (1.92, 2.00, 2.08)   # all three, outside CI (--chopped-points)
CP1_PF = 5.0
CP2_PF = 5.0
RX_OHM = 10e9
MODEL_CORNER = "tt"       # the corner where the model's decoded Cx is compared with the transistors'
MODEL_SEED = 7
MAX_STEP_NS = (200, 100, 50, 25)  # largest time steps; a run stopped by "timestep too small" is rerun at the next
LEN_CODE = {96: (0, 0), 256: (0, 1), 512: (1, 0), 1024: (1, 1)}
WORD_BITS = 21           # DOUT[20:0], two's complement
WORD_US = 0.1            # DOUT and DVALID are read this long before the run ends
STATE_NS = 5.0           # the integrators' states are read this long before the edge that fires a half's last strobe
# OUT2 - REF2 and OUT1's step in units of VDD Cref2 and VDD Cref: Cref2 / Cint2 and Cref / Cint1,
# ratios of MIM capacitors, so the same at every cap corner
CREF2_OVER_CINT2 = 0.033 / 1.5
CREF_OVER_CINT1 = 0.200 / 3.0


@dataclass(frozen=True)
class Conversion:
    name: str
    cx_pf: float
    base: int
    cycles: int           # cycles decoded; the sequencer runs 96 of them or more
    conditions: Conditions
    cp1_pf: float = CP1_PF   # parasitic on the driven plate
    cp2_pf: float = CP2_PF   # parasitic on the sensed plate
    rx_ohm: float = RX_OHM   # shunt of the element
    chopped: bool = False    # CHOP high: two halves of cycles / 2, each from reset, the second inverted


@dataclass(frozen=True)
class Result:
    conversion: Conversion
    bits: str
    x: float
    idd_ua: float
    reruns: int = 0
    strobe_mv: tuple = ()  # OUT2 - REF2 at the strobe that made each bit
    dout: int = None       # the RTL decoder's word, for a conversion of the sequencer's whole length
    u2_ends: tuple = ()    # U2 (OUT2 - REF2 in units of VDD Cref2) at the end of each half, or of the whole
    u1_ends: tuple = ()    # U1 (OUT1 from its auto-zero level, in units of VDD Cref) at the same instants
    x_free: float = None   # x with the quantisation residue taken out by the end states


def clock_pwl(stop_us):
    """CLK as a PWL source with every edge listed, 10 ns edges.

    A PULSE source stopped two of five 96-cycle runs with 'timestep too small' 157.5 us in,
    on a clock edge, with a step of 2.5e-19 s: its breakpoints drift by rounding over many
    periods. Listed edges keep every breakpoint where it belongs.
    """
    points = ["0 0"]
    rise = CLOCK_DELAY_US
    while rise < stop_us:
        fall = rise + PERIOD_US / 2
        points += [f"{rise:.3f}u 0", f"{rise + 0.01:.3f}u {{vdd}}", f"{fall - 0.01:.3f}u {{vdd}}", f"{fall:.3f}u 0"]
        rise += PERIOD_US
    return "vclk clk_s 0 pwl(" + " ".join(points) + ")"


WORD_NODES = ("dvalid",) + tuple(f"dout{bit}" for bit in range(WORD_BITS - 1, -1, -1))


def busy_cycles(conversion):
    """Clock cycles with BUSY high: the decoded ones, and a chopped conversion's half-way reset."""
    return conversion.cycles + (1 if conversion.chopped else 0)


def run_us(conversion):
    """Length of a conversion's run: half a microsecond past the edge that ends its last busy
    cycle, 2.5 + (2 + busy cycles) periods in. For a conversion of the sequencer's whole length
    that edge raises DONE and brings the decoder's word; a shorter probe ends before it."""
    return CLOCK_DELAY_US + (2 + busy_cycles(conversion)) * PERIOD_US + 0.5


def decode(conversion, bits):
    """The decoded x of a conversion's bits, by its mode."""
    if conversion.chopped:
        return decoder.decode_chopped(bits, conversion.cycles)
    return decoder.decode(bits, conversion.cycles)


def accumulate(conversion, bits):
    """The decoder's sum (DOUT) of a conversion's bits, by its mode."""
    if conversion.chopped:
        return decoder.accumulate_chopped(bits, conversion.cycles)
    return round(decoder.accumulate(bits, conversion.cycles))


def residue_free(conversion, bits, u2_ends):
    """x with the quantisation residue taken out by U2 at the end of each half, or of the whole."""
    if conversion.chopped:
        return decoder.residue_free_chopped(bits, conversion.cycles, u2_ends)
    (u2_end,) = u2_ends
    return decoder.residue_free(bits, conversion.cycles, u2_end)


def read_word(path, conversion):
    """The RTL decoder's DOUT from the levels of DVALID and DOUT[20:0] at the end of the run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: no decoder word ({error})") from None
    levels = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*w_(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
    if set(levels) != set(WORD_NODES):
        raise SimulationError(f"{path}: expected the levels of {len(WORD_NODES)} pins, got {sorted(levels)}")
    vdd = conversion.conditions.vdd
    if any(abs(level - vdd / 2) < 0.25 * vdd for level in levels.values()):
        raise SimulationError(f"{path}: DVALID or DOUT is not at a logic level at the end of the run")
    if levels["dvalid"] < vdd / 2:
        raise SimulationError(f"{path}: DVALID is low at the end of a whole conversion")
    word = sum(1 << bit for bit in range(WORD_BITS) if levels[f"dout{bit}"] > vdd / 2)
    return word - (1 << WORD_BITS) if word >> (WORD_BITS - 1) else word


def deck(conversion, header_path, netlist_path, max_step_ns=MAX_STEP_NS[0]):
    c = conversion
    length = max(96, c.cycles)
    if length not in LEN_CODE:
        raise ValueError(f"no LEN code runs {c.cycles} cycles")
    if c.chopped and c.cycles not in LEN_CODE:
        raise ValueError(f"a chopped conversion runs a whole length, not {c.cycles} cycles")
    len1, len0 = LEN_CODE[length]
    stop_us = run_us(c)
    base_bits = [(c.base >> bit) & 1 for bit in range(5, -1, -1)]
    level = lambda bit: "vdd_bench" if bit else "0"

    lines = [
        f"querycap conversion: {c.name}, Cx = {c.cx_pf} pF, BASE = {c.base}, {c.cycles} cycles"
        + (", chopped" if c.chopped else ""),
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/qc_logic.spice'}",
        f".include {ROOT / 'spice/querycap.spice'}",
        "",
        "* SUPPLIES",
        "* VDD ramps up in 1 us from zero, so that no operating point is solved with the",
        "* latches undecided; the sequencer is held in reset meanwhile.",
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vbench vdd_bench 0 {vdd}",
        "ibias vdd_bench ibias 1u",
        "",
        "* CLOCK AND CONTROL, THROUGH 1 KOHM",
        clock_pwl(stop_us),
        "rclk clk_s clk 1k",
        "vrstn rstn_s 0 pwl(0 0 1u 0 1.01u {vdd})",
        "rrstn rstn_s rstn 1k",
        f"vstart start_s 0 pwl(0 0 {START_US[0]}u 0 {START_US[0] + 0.01}u {{vdd}} {START_US[1]}u {{vdd}} {START_US[1] + 0.01}u 0)",
        "rstart start_s start 1k",
        f"rlen1 len1 {level(len1)} 1k",
        f"rlen0 len0 {level(len0)} 1k",
        f"rchop chop {level(c.chopped)} 1k",
    ]
    lines += [f"rbase{5 - i} base{5 - i} {level(bit)} 1k" for i, bit in enumerate(base_bits)]
    lines += [
        "",
        "* ELEMENT",
        f"cx cxd cxs {c.cx_pf}p",
        f"rx cxd cxs {c.rx_ohm:g}",
        f"cp1 cxd 0 {c.cp1_pf}p",
        f"cp2 cxs 0 {c.cp2_pf}p",
        "",
        "* MACRO, BS LOADED BY A PAD",
        "xq vdd 0 ibias clk rstn start len1 len0 chop base5 base4 base3 base2 base1 base0 cxd cxs bs busy done",
        f"+ {' '.join(WORD_NODES)} querycap",
        "cbs bs 0 200f",
        "cbusy busy 0 50f",
        "cdone done 0 50f",
    ]
    lines += [f"c{node} {node} 0 50f" for node in WORD_NODES]
    lines.append("")

    # A probe shorter than the sequencer's length ends before the decoder's word.
    word = WORD_NODES if c.cycles in LEN_CODE else ()
    lines += [
        ".save v(bs) v(busy) i(vdd) v(xq.out2) v(xq.ref2) v(xq.strobe) v(xq.out1)" + "".join(f" v({node})" for node in word),
        f".tran 20n {stop_us:g}u 0 {max_step_ns}n uic",
        ".control",
        f"shell ln -sf {ROOT / 'build/cosim/qc_logic.vvp'} qc_logic.vvp",
        "run",
        "wrdata bits.txt v(bs) v(busy) i(vdd) v(xq.out2) v(xq.ref2) v(xq.strobe) v(xq.out1)",
    ]
    lines += [f"meas tran w_{node} find v({node}) at={stop_us - WORD_US:g}u" for node in word]
    if word:
        lines.append("print " + " ".join(f"w_{node}" for node in word) + " > word.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decoded_cycles(conversion):
    """Busy cycles, counted from BUSY's rise, whose bit the decoder takes: all of them, or a
    chopped conversion's two halves without the half-way reset cycle between them."""
    if not conversion.chopped:
        return np.arange(conversion.cycles)
    half = conversion.cycles // 2
    return np.concatenate([np.arange(half), half + 1 + np.arange(half)])


def state_edges(conversion):
    """Busy cycles, counted from BUSY's rise, whose ending edge fires a half's last strobe."""
    if not conversion.chopped:
        return (conversion.cycles,)
    half = conversion.cycles // 2
    return (half, 2 * half + 1)


def read_bits(path, conversion):
    """Comparator bits of the conversion's decoded cycles, OUT2 - REF2 at the strobe behind each,
    the average VDD current over the busy cycles, and U2 and U1 at the end of each half."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: no waveform ({error})") from None
    if table.ndim != 2 or table.shape[1] < 14:
        raise SimulationError(f"{path}: expected time and seven values, got shape {table.shape}")
    time, bs, busy, idd = table[:, 0], table[:, 1], table[:, 3], -table[:, 5]
    out2, ref2, strobe, out1 = table[:, 7], table[:, 9], table[:, 11], table[:, 13]
    vdd = conversion.conditions.vdd
    half = vdd / 2
    period = PERIOD_US * 1e-6

    rising = np.flatnonzero((busy[:-1] < half) & (busy[1:] >= half))
    if len(rising) != 1:
        raise SimulationError(f"{path}: BUSY rose {len(rising)} times, expected once")
    busy_start = time[rising[0] + 1]
    cycles = busy_cycles(conversion)
    every = busy_start + (np.arange(cycles) * PERIOD_US + SAMPLE_US) * 1e-6
    if every[-1] > time[-1]:
        raise SimulationError(f"{path}: the run ends before cycle {cycles}")
    if np.interp(every, time, busy).min() < half:
        raise SimulationError(f"{path}: BUSY fell before cycle {cycles}")
    samples = every[decoded_cycles(conversion)]
    levels = np.interp(samples, time, bs)
    if np.any(np.abs(levels - half) < 0.25 * vdd):
        raise SimulationError(f"{path}: bs is not at a logic level in every sampled cycle")
    bits = "".join("1" if level > half else "0" for level in levels)

    # The bit read in a cycle is the decision of the last strobe rise before its sample.
    crossing = np.flatnonzero((strobe[:-1] < half) & (strobe[1:] >= half))
    rises = time[crossing] + (half - strobe[crossing]) * (time[crossing + 1] - time[crossing]) / (
        strobe[crossing + 1] - strobe[crossing])
    behind = np.searchsorted(rises, samples) - 1
    if np.any(behind < 0) or np.any(samples - rises[np.maximum(behind, 0)] > period):
        raise SimulationError(f"{path}: a sampled cycle has no strobe of its own")
    strobe_mv = tuple((np.interp(rises[behind], time, out2) - np.interp(rises[behind], time, ref2)) * 1e3)

    # STATES AT THE END OF EACH HALF
    # Read just before the CLK edge that fires the half's last strobe, while p2 still holds both
    # integrators: at the half-way point int_rst shorts them a few ns after that edge, before the
    # strobe. OUT1's own auto-zero level is read in the p1 of the same cycle.
    first_edge = (CLOCK_DELAY_US + round((busy_start * 1e6 - CLOCK_DELAY_US) / PERIOD_US) * PERIOD_US) * 1e-6
    ends = first_edge + np.array(state_edges(conversion)) * period - STATE_NS * 1e-9
    if ends[-1] > time[-1]:
        raise SimulationError(f"{path}: the run ends before the last strobe")
    u2_ends = tuple((np.interp(ends, time, out2) - np.interp(ends, time, ref2)) / (vdd * CREF2_OVER_CINT2))
    azero = ends - period + 2.0e-6
    u1_ends = tuple((np.interp(ends, time, out1) - np.interp(azero, time, out1)) / (vdd * CREF_OVER_CINT1))

    window = (time >= busy_start) & (time <= busy_start + cycles * period)
    t, i = time[window], idd[window]
    idd_ua = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2) / (t[-1] - t[0]) * 1e6
    return bits, idd_ua, strobe_mv, u2_ends, u1_ends


def run(conversion, folder, header_text, netlist_path, report=None):
    """Simulate one conversion in its own folder on one thread and decode it.

    `report`, if given, is called with a line as the conversion starts and as it ends.
    """
    started = time.monotonic()
    if report:
        report(f"{conversion.name}: started, Cx {conversion.cx_pf} pF, BASE {conversion.base}, "
               f"{conversion.cycles} cycles, {conversion.conditions.vdd:g} V, {conversion.conditions.temp:g} C")
    folder = Path(folder) / conversion.name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(corner_header(header_text, conversion.conditions))
    for reruns, max_step_ns in enumerate(MAX_STEP_NS):
        (folder / "run.sp").write_text(deck(conversion, folder / "header.spice", netlist_path, max_step_ns))
        log_path = folder / f"run_{max_step_ns}ns.log"
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode == 0:
            break
        stopped = "Timestep too small" in log_path.read_text(errors="replace")
        if not stopped or reruns == len(MAX_STEP_NS) - 1:
            raise SimulationError(f"{folder}: ngspice exited with {status.returncode}; see {log_path.name}")
        print(f"{conversion.name}: stopped with 'timestep too small' at a {max_step_ns} ns largest step; run again",
              file=sys.stderr)
    bits, idd_ua, strobe_mv, u2_ends, u1_ends = read_bits(folder / "bits.txt", conversion)
    dout = read_word(folder / "word.txt", conversion) if conversion.cycles in LEN_CODE else None
    result = Result(conversion, bits, decode(conversion, bits), idd_ua, reruns, strobe_mv, dout,
                    u2_ends, u1_ends, residue_free(conversion, bits, u2_ends))
    if report:
        report(f"{conversion.name}: ended after {(time.monotonic() - started) / 60:.1f} min, x = {result.x:.5f}")
    return result


def run_all(conversions, folder, header_text, netlist_path, report=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(conversions)) as pool:
        futures = [pool.submit(run, c, folder, header_text, netlist_path, report) for c in conversions]
        return [future.result() for future in futures]


def model_test_points(folder, header_text, netlist_path, tester, corner, chopped_points=CHOPPED_TEST_PF):
    """Decoded Cx of the test points on the model, its die trimmed by the same procedure, and the
    chopped test points' Cx from residue-free values, its die trimmed alike on residue-free values.

    The model's parameters come from block simulations of the nominal die (no mismatch), as
    the transistor conversions simulate it, at the tester's and the corner's conditions.
    """
    tester_params = model.block_parameters(Path(folder) / "model", header_text, netlist_path,
                                           model.Conditions(tester.vdd, tester.temp))
    corner_params = tester_params if corner == tester else model.block_parameters(
        Path(folder) / "model", header_text, netlist_path, model.Conditions(corner.vdd, corner.temp))
    coefficients = model.trim_die(tester_params, MODEL_SEED)
    decoded = {}
    for index, cx in enumerate(TEST_PF):
        bits = model.convert(cx, coefficients.base, trim.TRIM_CYCLES, corner_params, MODEL_SEED * 10 + index)
        decoded[cx] = coefficients.capacitance(decoder.decode(bits, trim.TRIM_CYCLES))

    def free_x(cx, params, seed, chopped=False):
        bits, u2_ends = model.convert_states(cx, coefficients.base, trim.TRIM_CYCLES, params, seed, chop=chopped)
        return residue_free(Conversion("model", cx, coefficients.base, trim.TRIM_CYCLES, tester, chopped=chopped),
                            bits, u2_ends)

    seed = MODEL_SEED * 100
    free = trim.fit(coefficients.base, [(c, free_x(c, tester_params, seed + index))
                                        for index, c in enumerate((trim.C_LO_PF, trim.C_HI_PF))])
    free = trim.fit_chopped(free, [(c, free_x(c, tester_params, seed + 2 + index, True))
                                   for index, c in enumerate(trim.CHOPPED_TRIM_PF)])
    chopped = {cx: free.capacitance(free_x(cx, corner_params, seed + 10 + index, True), chopped=True)
               for index, cx in enumerate(chopped_points)}
    return coefficients, decoded, chopped


def probe_die(folder, header_text, netlist_path, tester, report=None):
    """Step 1 of the trim: 32-cycle probes of C_lo and C_hi at the nominal die's code, at the
    tester's conditions; returns the MIM scale that they estimate, the BASE code and the probes."""
    probes = [
        Conversion(f"probe_{code}_{int(round(c * 100))}", c, code, trim.PROBE_CYCLES, tester)
        for code in trim.probe_codes()
        for c in (trim.C_LO_PF, trim.C_HI_PF)
    ]
    probe_results = run_all(probes, folder, header_text, netlist_path, report)
    points = {}
    for result in probe_results:
        points.setdefault(result.conversion.base, []).append((result.conversion.cx_pf, result.x))
        print(f"probe BASE {result.conversion.base} at {result.conversion.cx_pf} pF: x = {result.x:.4f}")
    return trim.estimate_mim(points), trim.choose_base(points), probe_results


def trim_conversions(base, tester, chopped=False):
    """Step 2 of the trim: 96-cycle conversions of C_lo and C_hi at the chosen code, at the tester's
    conditions, and with `chopped` the chopped conversions of the chopped mode's trim points."""
    conversions = [Conversion(f"trim_{int(round(c * 100))}", c, base, trim.TRIM_CYCLES, tester)
                   for c in (trim.C_LO_PF, trim.C_HI_PF)]
    if chopped:
        conversions += [Conversion(f"trim_chop_{int(round(c * 100))}", c, base, trim.TRIM_CYCLES, tester, chopped=True)
                        for c in trim.CHOPPED_TRIM_PF]
    return conversions


def fit_die(base, results, value):
    """The die's coefficients in both modes from its trim conversions, with `value` of each
    result the x that the fit takes (decoded, or residue-free)."""
    plain = [(r.conversion.cx_pf, value(r)) for r in results if not r.conversion.chopped]
    chopped = [(r.conversion.cx_pf, value(r)) for r in results if r.conversion.chopped]
    return trim.fit_chopped(trim.fit(base, plain), chopped)


def convert_bench(folder, header_text, netlist_path, tester, corner, compare_model=False,
                  chopped_points=CHOPPED_TEST_PF):
    """Trim the die at the tester's conditions, then convert the test points at the corner's own,
    unchopped and chopped."""
    # STEP 1: 32-cycle probes of C_lo and C_hi at the nominal die's code
    mim, base, probe_results = probe_die(folder, header_text, netlist_path, tester)

    # STEP 2: trim points and test points side by side
    trims = trim_conversions(base, tester, chopped=True)
    tests = [Conversion(f"test_{int(round(c * 100))}", c, base, trim.TRIM_CYCLES, corner) for c in TEST_PF]
    chopped_tests = [Conversion(f"test_chop_{int(round(c * 100))}", c, base, trim.TRIM_CYCLES, corner, chopped=True)
                     for c in chopped_points]
    results = run_all(trims + tests + chopped_tests, folder, header_text, netlist_path)
    trim_results = results[:len(trims)]
    coefficients = fit_die(base, trim_results, lambda r: r.x)
    free = fit_die(base, trim_results, lambda r: r.x_free)
    trim.write_coefficients(Path(folder) / "trim.json", coefficients)

    figures = {"mim_scale": mim, "base": base, "trim_gain_pF": coefficients.gain,
               "trim_offset_pF": coefficients.offset, "trim_chopped_gain_pF": coefficients.chopped_gain,
               "trim_chopped_offset_pF": coefficients.chopped_offset}
    errors, chopped_errors = [], []
    for result in probe_results + results:
        c = result.conversion
        figures[f"x_{c.name}"] = result.x
        figures[f"xfree_{c.name}"] = result.x_free
        for index, (u2, u1) in enumerate(zip(result.u2_ends, result.u1_ends)):
            suffix = f"{index + 1}_{c.name}" if c.chopped else f"_{c.name}"
            figures[f"u2end{suffix}"] = u2
            figures[f"u1end{suffix}"] = u1
        if c not in tests + chopped_tests:
            continue
        tag = int(round(c.cx_pf * 100))
        mode = "chop_" if c.chopped else ""
        decoded = coefficients.capacitance(result.x, chopped=c.chopped)
        error = (decoded - c.cx_pf) * 1e3
        (chopped_errors if c.chopped else errors).append(abs(error))
        figures[f"{mode}cx_{tag}_pF"] = decoded
        figures[f"{mode}err_{tag}_fF"] = error
        figures[f"free_{mode}err_{tag}_fF"] = (free.capacitance(result.x_free, chopped=c.chopped) - c.cx_pf) * 1e3
        if not c.chopped and math.isclose(c.cx_pf, 2.00):
            figures["idd_uA"] = result.idd_ua
    figures["err_fF"] = max(errors)
    figures["chop_err_fF"] = max(chopped_errors)
    # The comparator's threshold as the test points' decisions show it: the highest OUT2 - REF2
    # at a strobe that gave 0 and the lowest that gave 1 (bs = 1 when OUT2 > REF2).
    decided = [(mv, bit) for result in results if result.conversion in tests + chopped_tests
               for mv, bit in zip(result.strobe_mv, result.bits)]
    if {bit for _, bit in decided} != {"0", "1"}:
        raise SimulationError("the test points decided only one way, so no threshold can be read")
    figures["cmp_high0_mV"] = max(mv for mv, bit in decided if bit == "0")
    figures["cmp_low1_mV"] = min(mv for mv, bit in decided if bit == "1")
    # The RTL decoder on the live BS stream against the Python decoder on the bits read from BS,
    # in both modes.
    figures["dout_diff"] = max(abs(result.dout - accumulate(result.conversion, result.bits)) for result in results)
    # The conversions' own rate: CPU time of their ngspice runs (reruns included) over the clock
    # cycles that the finished runs span, before the model's block simulations add theirs.
    conversions_cpu_s = children_cpu_s()
    figures["cycles"] = sum(run_us(result.conversion) / PERIOD_US for result in probe_results + results)
    figures["cpu_s_per_cycle"] = conversions_cpu_s / figures["cycles"]
    if compare_model:
        model_trim, model_decoded, model_chopped = model_test_points(folder, header_text, netlist_path, tester,
                                                                     corner, chopped_points)
        figures["model_base"] = model_trim.base
        for cx, decoded in model_decoded.items():
            figures[f"model_cx_{int(round(cx * 100))}_pF"] = decoded
        figures["model_diff_fF"] = max(abs(model_decoded[result.conversion.cx_pf] - coefficients.capacitance(result.x))
                                       for result in results if result.conversion in tests) * 1e3
        # In chopped mode on residue-free values: each die trimmed alike on its own residue-free x.
        for cx, decoded in model_chopped.items():
            figures[f"model_free_chop_cx_{int(round(cx * 100))}_pF"] = decoded
        figures["model_chop_diff_fF"] = max(
            abs(model_chopped[result.conversion.cx_pf] - free.capacitance(result.x_free, chopped=True))
            for result in results if result.conversion in chopped_tests) * 1e3
    figures["reruns"] = sum(result.reruns for result in probe_results + results)
    # CPU time of this bench's ngspice runs (user plus system of the finished children),
    # for the README's record of CI's cost; it gates nothing.
    figures["cpu_core_min"] = children_cpu_s() / 60
    return figures, results


def children_cpu_s():
    """User plus system time of this process's finished children, in seconds."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chopped-points", action="store_true",
                        help=f"chopped test points at {', '.join(map(str, CHOPPED_POINTS_PF))} pF, not only "
                             f"{', '.join(map(str, CHOPPED_TEST_PF))} (outside CI)")
    args = parser.parse_args(argv)
    try:
        bench = signoff_bench()
    except ValueError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    if not (ROOT / "build/cosim/qc_logic.vvp").is_file():
        print("convert: build/cosim/qc_logic.vvp is missing; run make first", file=sys.stderr)
        return 2
    try:
        figures, results = convert_bench(bench.folder, bench.header, bench.netlist, bench.tester, bench.corner,
                                         compare_model=bench.corner_name == MODEL_CORNER,
                                         chopped_points=CHOPPED_POINTS_PF if args.chopped_points else CHOPPED_TEST_PF)
    except (SimulationError, trim.TrimError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result.conversion.name}: {result.bits}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
