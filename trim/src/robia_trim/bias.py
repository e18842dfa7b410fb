import math
from dataclasses import dataclass

import numpy as np

from .errors import TrimError, check_series, check_value

TARGET = 10e-6
CODES = range(32)

# loose on purpose: a mirror with part of its range lost is still trimmed by measurement
FIT_TOLERANCE = 0.30


@dataclass(frozen=True)
class BiasPick:
    code: int
    reference: float
    predicted: float
    error_pct: float


@dataclass(frozen=True)
class BiasPlan:
    code: int
    current: float
    error_pct: float
    measured: bool
    next_codes: tuple
    reference: float


@dataclass(frozen=True)
class BiasTrim:
    code: int
    current: float
    error_pct: float
    reference: float
    measured: dict


def ratio(code):
    return (16 + code) / 32


def error_pct(current, target=TARGET):
    current = check_value(current, "bias current")
    return 100.0 * (current - target) / target


def fit_reference(codes, currents):
    """Least-squares reference current of ibias_mon currents measured at known codes."""
    measured = check_series(codes, currents, 0, 31, "bias")
    if any(current <= 0 for current in measured.values()):
        raise TrimError("bias currents must be positive magnitudes in amperes")

    ordered = [measured[code] for code in sorted(measured)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise TrimError("bias current does not rise with the code")

    x = np.array([ratio(code) for code in measured])
    y = np.array(list(measured.values()))
    reference = float(x @ y / (x @ x))

    worst = float(np.max(np.abs(y / (reference * x) - 1)))
    if worst > FIT_TOLERANCE:
        raise TrimError(f"bias currents depart {100 * worst:.0f}% from (16 + code)/32 scaling")
    return reference


def pick_bias_code(codes, currents, target=TARGET):
    """Code 0..31 whose predicted current is nearest the target."""
    reference = fit_reference(codes, currents)
    predicted = [reference * ratio(code) for code in CODES]
    code = min(CODES, key=lambda c: abs(predicted[c] - target))
    return BiasPick(code, reference, predicted[code], error_pct(predicted[code], target))


def plan_bias(codes, currents, target=TARGET):
    """Pick from the currents measured so far, and name the codes that would close the search.

    The search is closed once the data holds the two adjacent codes whose currents bracket the
    target, or the end code past which the target lies, and the pick is then the measured code
    nearest the target. Until then the pick is interpolated between the nearest measured codes
    either side of the target, and the codes either side of the crossing are named.
    """
    reference = fit_reference(codes, currents)
    measured = dict(zip((int(code) for code in codes), (float(current) for current in currents)))
    if len(measured) < 2:
        raise TrimError("bias search needs currents at two codes at least")
    ordered = sorted(measured)
    below = [code for code in ordered if measured[code] <= target]
    above = [code for code in ordered if measured[code] >= target]

    if below and above and below[-1] == above[0]:
        code = above[0]
        return BiasPlan(code, measured[code], error_pct(measured[code], target), True, (), reference)

    # the line to interpolate on and the span it may pick from
    if below and above:
        first, last = below[-1], above[0]
        low, high = first, last
    elif above:
        first, last = ordered[0], ordered[1]
        low, high = CODES[0], ordered[0]
    else:
        first, last = ordered[-2], ordered[-1]
        low, high = ordered[-1], CODES[-1]
    per_code = (measured[last] - measured[first]) / (last - first)

    def predicted(code):
        return measured[code] if code in measured else measured[first] + per_code * (code - first)

    code = min(range(low, high + 1), key=lambda c: (abs(predicted(c) - target), c))
    step = math.floor(first + (target - measured[first]) / per_code)
    following = sorted({min(max(c, low), high) for c in (step, step + 1)} - set(measured))

    current = predicted(code)
    return BiasPlan(code, current, error_pct(current, target), code in measured, tuple(following), reference)


def trim_bias(measure, probes=(0, 16, 31), steps=6, target=TARGET):
    """Run the bias search on a part through measure(code), the ibias_mon current in amperes.

    The probe codes are measured first, then the codes that plan_bias names, pass by pass,
    at most steps passes. The result is the closed search's pick.
    """
    measured = {}

    def take(code):
        value = check_value(measure(code), f"bias measurement at code {code}")
        if value <= 0:
            raise TrimError(f"bias measurement at code {code} is not a positive current: {value!r}")
        measured[code] = value

    for code in probes:
        take(code)
    plan = plan_bias(list(measured), list(measured.values()), target)
    for _ in range(steps):
        if not plan.next_codes:
            break
        for code in plan.next_codes:
            take(code)
        plan = plan_bias(list(measured), list(measured.values()), target)
    if plan.next_codes:
        raise TrimError(f"bias search still open after {steps} passes, at codes {sorted(measured)}")
    return BiasTrim(plan.code, plan.current, plan.error_pct, plan.reference, dict(measured))
