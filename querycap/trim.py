"""Production trim: baseline code from the MIM scale that 32-cycle probes estimate, gain and offset from two
96-cycle points, and the chopped mode's own gain and offset from two chopped 96-cycle points."""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

COFF_FIXED_PF = 1.40      # baseline capacitance at BASE = 0
BASE_STEP_PF = 0.020      # one BASE code
CREF_PF = 0.200           # reference capacitor
BASE_CODES = range(64)
CENTRE_PF = 2.00          # element capacitance that the chosen code centres
MIM_SPREAD = (0.9, 1.0, 1.1)
C_LO_PF = 1.90
C_HI_PF = 2.10
PROBE_CYCLES = 32
TRIM_CYCLES = 96
# The chopped mode's trim points. One point with the gain shared left 0.25 fF at the 2.08 pF
# chopped test point at tt on residue-free values, against 0.02 fF unchopped: the chopped mode's
# gain differs by about 0.13 %, so it takes both points and a gain of its own.
CHOPPED_TRIM_PF = (C_LO_PF, C_HI_PF)
USABLE_X = 0.75           # the loop's usable range of |x|


class TrimError(RuntimeError):
    """The die cannot be trimmed from the conversions given."""


@dataclass(frozen=True)
class Coefficients:
    base: int
    gain: float                    # pF per unit x
    offset: float                  # pF
    chopped_offset: float = None   # pF, for chopped conversions; None until the chopped point is taken
    chopped_gain: float = None     # pF per unit x of a second chopped point; None shares the gain

    def capacitance(self, x, chopped=False):
        if not chopped:
            return self.offset + self.gain * x
        if self.chopped_offset is None:
            raise TrimError("the coefficients hold no chopped offset, so a chopped conversion can't be decoded")
        gain = self.gain if self.chopped_gain is None else self.chopped_gain
        return self.chopped_offset + gain * x


def nominal_coff(base):
    return COFF_FIXED_PF + base * BASE_STEP_PF


def _nearest_code(mim_scale, centre):
    """Code whose baseline is nearest `centre` at MIM scale `mim_scale`, before any range check."""
    return math.floor((centre / mim_scale - COFF_FIXED_PF) / BASE_STEP_PF + 0.5)


def centring_code(mim_scale, centre=CENTRE_PF):
    """The BASE code whose baseline is nearest `centre` when every MIM capacitor is scaled by `mim_scale`."""
    code = _nearest_code(mim_scale, centre)
    if code not in BASE_CODES:
        raise ValueError(f"no BASE code centres {centre} pF at MIM scale {mim_scale}")
    return code


def probe_codes():
    """BASE code of the step-1 probes: the one that centres 2.00 pF on a nominal die.

    At MIM 0.9 to 1.1 of nominal one of C_lo and C_hi at least stays within the
    loop's range there (x = -0.45 to 0.55 at the ends), which is all that the
    estimate needs; probes at more codes cost CPU time in every corner's bench.
    """
    return (centring_code(1.0),)


def _saturated(values, limit):
    return any(not math.isfinite(value) or abs(value) >= limit for value in values)


def estimate_mim(probes, limit=USABLE_X):
    """MIM scale of the die from its 32-cycle probes.

    `probes` maps each probe's BASE code to its two (capacitance in pF,
    decoded x) points, in any order. On a die whose MIM capacitors are all
    scaled by m, x = (C - m Coff_nom) / (m Cref_nom), so each point gives

        m = C / (Cref_nom x + Coff_nom(BASE))

    and the estimate is the mean over every point with |x| < `limit`. A point
    at or beyond the limit overloaded the loop and its x says nothing of m;
    when every point did, the die cannot be trimmed.
    """
    if not probes:
        raise ValueError("no probe conversions given")

    estimates = []
    for code, points in probes.items():
        if code not in BASE_CODES:
            raise ValueError(f"probe code {code!r} is not a BASE code")
        points = [(float(capacitance), float(x)) for capacitance, x in points]
        if len(points) != 2:
            raise ValueError(f"probe code {code} needs x at C_lo and C_hi, got {len(points)} points")
        for capacitance, x in points:
            if not (math.isfinite(capacitance) and capacitance > 0.0):
                raise ValueError(f"probe code {code}: capacitance {capacitance} pF is not a known element")
            if not _saturated((x,), limit):
                estimates.append(capacitance / (CREF_PF * x + nominal_coff(code)))

    if not estimates:
        raise TrimError(f"every probe point saturated (|x| >= {limit}) at codes {sorted(probes)}")
    # fsum rounds the exact sum, so the mean does not depend on the order of the points.
    return math.fsum(estimates) / len(estimates)


def choose_base(probes, limit=USABLE_X):
    """Step 1: the BASE code nearest 2.00 pF at the MIM scale that the probes estimate.

    BASE = round((2.00 / m - 1.40) / 0.02), with m from estimate_mim; a code
    outside 0 to 63 means the die lies beyond the baseline array's reach.
    """
    mim_scale = estimate_mim(probes, limit)
    code = _nearest_code(mim_scale, CENTRE_PF)
    if code not in BASE_CODES:
        raise TrimError(
            f"probes estimate MIM at {mim_scale:.4f} of nominal, which needs BASE {code}, "
            f"outside {BASE_CODES.start} to {BASE_CODES.stop - 1}"
        )
    return code


def fit(base, points, limit=USABLE_X):
    """Step 2: Cx = offset + gain x through two (capacitance in pF, decoded x) points, in either order."""
    points = [(float(capacitance), float(x)) for capacitance, x in points]
    if len(points) != 2:
        raise ValueError(f"the trim needs exactly two points, got {len(points)}")
    if base not in BASE_CODES:
        raise ValueError(f"{base!r} is not a BASE code")
    (c_a, x_a), (c_b, x_b) = points
    if _saturated((x_a, x_b), limit):
        raise TrimError(f"a trim point saturated (|x| >= {limit}): x = {x_a}, {x_b}")
    if c_a == c_b or x_a == x_b:
        raise ValueError(f"the two trim points do not define a line: {points}")

    # Symmetric forms, so that swapping the points gives the same bits.
    gain = (c_b - c_a) / (x_b - x_a)
    if gain <= 0.0:
        raise TrimError(f"decoded x falls as Cx rises (gain {gain} pF): points {points}")
    offset = (c_a + c_b) / 2.0 - gain * ((x_a + x_b) / 2.0)
    return Coefficients(int(base), gain, offset)


def fit_chopped(coefficients, points, limit=USABLE_X):
    """The chopped mode's coefficients on top of the unchopped ones.

    One (capacitance in pF, decoded chopped x) point shares the unchopped gain and gives the
    chopped offset alone: chopping removes the offset terms, not the MIM scale, which the gain
    carries. Two points give the chopped mode a gain of its own, through fit, in either order.
    """
    points = [(float(capacitance), float(x)) for capacitance, x in points]
    if len(points) not in (1, 2):
        raise ValueError(f"the chopped trim needs one or two points, got {len(points)}")
    if _saturated([x for _, x in points], limit):
        raise TrimError(f"a chopped trim point saturated (|x| >= {limit}): {points}")
    if len(points) == 1:
        (capacitance, x), = points
        return replace(coefficients, chopped_offset=capacitance - coefficients.gain * x, chopped_gain=None)
    own = fit(coefficients.base, points, limit)
    return replace(coefficients, chopped_offset=own.offset, chopped_gain=own.gain)


def write_coefficients(path, coefficients, extra=None):
    """Write the coefficients as a small JSON file.

        {"base": 30, "gain_pF": 0.2, "offset_pF": 2.0, "chopped_offset_pF": 2.001}

    A conversion with baseline code `base` that decodes to x reads
    Cx = offset_pF + gain_pF * x, in pF; a chopped one reads
    Cx = chopped_offset_pF + gain_pF * x, or with chopped_gain_pF where the file
    has one. `extra` adds entries of its own (what the trim ran on), which
    read_coefficients leaves alone.
    """
    record = {"base": coefficients.base, "gain_pF": coefficients.gain, "offset_pF": coefficients.offset}
    if coefficients.chopped_offset is not None:
        record["chopped_offset_pF"] = coefficients.chopped_offset
    if coefficients.chopped_gain is not None:
        record["chopped_gain_pF"] = coefficients.chopped_gain
    for key, value in (extra or {}).items():
        if key in record:
            raise ValueError(f"{key} is a coefficient, not an extra entry")
        record[key] = value
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def read_coefficients(path):
    """Read a file from write_coefficients; a missing key or an unusable value raises ValueError."""
    try:
        record = json.loads(Path(path).read_text())
        base, gain, offset = record["base"], float(record["gain_pF"]), float(record["offset_pF"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a trim coefficient file ({error})") from None
    if isinstance(base, bool) or not isinstance(base, int) or base not in BASE_CODES:
        raise ValueError(f"{path}: BASE {base!r} is not a code from 0 to 63")
    if not (math.isfinite(gain) and math.isfinite(offset) and gain > 0.0):
        raise ValueError(f"{path}: gain {gain} and offset {offset} are not a usable trim")
    chopped = {}
    for key, name in (("chopped_offset_pF", "chopped_offset"), ("chopped_gain_pF", "chopped_gain")):
        if key not in record:
            continue
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} {value!r} is not a usable trim")
        chopped[name] = float(value)
    if "chopped_gain" in chopped and ("chopped_offset" not in chopped or chopped["chopped_gain"] <= 0.0):
        raise ValueError(f"{path}: chopped_gain_pF without a usable chopped trim")
    return Coefficients(base, gain, offset, **chopped)
