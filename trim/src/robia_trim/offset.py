from dataclasses import dataclass

import numpy as np

from .codes import OFFSET_LIMIT
from .errors import TrimError, check_series, check_value

# the probed span must move the offset this many times the fit's scatter, and by at least
# MIN_SWING volts, which is about 1% of what +-32 steps give at the output of a working part
MIN_SIGNAL_TO_SCATTER = 5.0
MIN_SWING = 1e-3


@dataclass(frozen=True)
class OffsetFit:
    intercept: float
    slope: float
    code: int
    clamped: bool


@dataclass(frozen=True)
class OffsetPlan:
    code: int
    offset: float
    measured: bool
    next_codes: tuple
    slope: float
    intercept: float
    clamped: bool


@dataclass(frozen=True)
class OffsetTrim:
    code: int
    offset: float
    slope: float
    intercept: float
    clamped: bool
    measured: dict


def fit_offset(codes, offsets):
    """Straight line through output offsets measured at signed DAC values."""
    measured = check_series(codes, offsets, -OFFSET_LIMIT, OFFSET_LIMIT, "offset", least=2)
    x = np.array(list(measured), dtype=float)
    y = np.array(list(measured.values()))
    if np.ptp(x) == 0:
        raise TrimError("offset slope needs at least two different codes")

    slope, intercept = np.polyfit(x, y, 1)
    scatter = float(np.sqrt(np.mean((y - (intercept + slope * x)) ** 2)))
    swing = abs(slope) * np.ptp(x)
    if swing < MIN_SWING or swing < MIN_SIGNAL_TO_SCATTER * scatter:
        raise TrimError(
            f"offset does not follow the DAC code: {1e3 * swing:.3g} mV across the probes "
            f"against {1e3 * scatter:.3g} mV of scatter")
    return float(intercept), float(slope)


def pick_offset_code(codes, offsets):
    """Signed DAC value that brings the fitted offset nearest zero, within +-63."""
    intercept, slope = fit_offset(codes, offsets)
    ideal = -intercept / slope
    code = int(np.clip(np.rint(ideal), -OFFSET_LIMIT, OFFSET_LIMIT))
    return OffsetFit(intercept, slope, code, abs(ideal) > OFFSET_LIMIT + 0.5)


def plan_offset(codes, offsets):
    """Pick from the output offsets measured so far, and name the code that would close the search.

    The residual of the best measured code, divided by the slope fitted over every measured code,
    points at the code to measure next. The search is closed when it points back at that code or
    at one already measured, because unit mismatch bends the DAC away from the straight line.
    """
    intercept, slope = fit_offset(codes, offsets)
    measured = dict(zip((int(code) for code in codes), (float(offset) for offset in offsets)))
    clamped = abs(intercept / slope) > OFFSET_LIMIT + 0.5

    best = min(measured, key=lambda c: (abs(measured[c]), abs(c)))
    following = int(np.clip(best - np.rint(measured[best] / slope), -OFFSET_LIMIT, OFFSET_LIMIT))
    if following == best or following in measured:
        return OffsetPlan(best, measured[best], True, (), slope, intercept, clamped)
    predicted = measured[best] + slope * (following - best)
    return OffsetPlan(following, predicted, False, (following,), slope, intercept, clamped)


def trim_offset(measure, probes=(-32, 0, 32), steps=6):
    """Run the offset search on a part through measure(value), the output offset in volts.

    The probe codes are measured first, then the code that plan_offset names, pass by pass,
    at most steps passes. The result is the closed search's pick.
    """
    measured = {}

    def take(code):
        measured[code] = check_value(measure(code), f"offset measurement at code {code}")

    for code in probes:
        take(code)
    plan = plan_offset(list(measured), list(measured.values()))
    for _ in range(steps):
        if not plan.next_codes:
            break
        for code in plan.next_codes:
            take(code)
        plan = plan_offset(list(measured), list(measured.values()))
    if plan.next_codes:
        raise TrimError(f"offset search still open after {steps} passes, at codes {sorted(measured)}")
    return OffsetTrim(plan.code, plan.offset, plan.slope, plan.intercept, plan.clamped, dict(measured))


def fit_gain(inputs, outputs):
    """Slope of output against input voltage, from at least two distinct inputs."""
    if inputs is None or outputs is None:
        raise TrimError("no gain measurements given")
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise TrimError(f"gain needs pairs of at least two points, got {len(inputs)} and {len(outputs)}")
    x = np.array([check_value(v, "gain input") for v in inputs])
    y = np.array([check_value(v, "gain output") for v in outputs])
    if np.ptp(x) == 0:
        raise TrimError("gain needs two different input voltages")
    return float(np.polyfit(x, y, 1)[0])


def input_referred(output_offset, gain):
    """Output offset over the measured signal gain magnitude."""
    output_offset = check_value(output_offset, "output offset")
    gain = check_value(gain, "signal gain")
    if abs(gain) < 0.5:
        raise TrimError(f"signal gain {gain!r} is too small to refer the offset to the input")
    return output_offset / abs(gain)


def drift_per_c(cold, hot, cold_temp=-40.0, hot_temp=125.0):
    """Offset change per degree between two temperatures."""
    cold = check_value(cold, "offset at the cold end")
    hot = check_value(hot, "offset at the hot end")
    if hot_temp <= cold_temp:
        raise TrimError("the hot temperature must be above the cold one")
    return (hot - cold) / (hot_temp - cold_temp)
