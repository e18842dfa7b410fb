#!/usr/bin/env python3
"""Writes the known-answer decks of the settle measures and their answers (settle_known.json).

Each deck drives the nodes that bench/settle.control reads with piecewise-linear waveforms whose
1% times, extrema, hold release and line levels are known in closed form, then includes the measures.
Run from anywhere: python3 tests/cases/make_settle_cases.py
"""

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

VDD = 1.8
VID = 0.25
OFFSET = 0.05
EDGE_NS = 1.0
# hold's fall per pulse, latest in the last pulse of order 0 and in the first of order 1
HOLD_NS = {0: (12.0, 11.0, 12.6), 1: (12.6, 12.0, 11.0)}
CM_START = 0.85
CM_FINAL = (0.905, 0.890, 0.905)
BLIP = (0.004, 0.008, 0.002)

# step shapes as (ns after pd's 50% point, share of the final value)
SHAPES = {
    # small first extremum inside the band, a larger one later
    "ring": [(13, 0.0), (28, 1.004), (38, 0.998), (48, 1.008), (68, 1.0)],
    # slow tail, entering the band late without an extremum
    "tail": [(13, 0.0), (28, 0.985), (53, 0.99), (88, 1.0)],
    # straight ramp
    "ramp": [(13, 0.0), (43, 1.0)],
}
ORDERS = {0: ("ring", "tail", "ramp"), 1: ("tail", "ramp", "ring")}

# core lines as (clamp level, final level, ns after pd's 50% point to reach final), the slow one per order
LINES = {
    "in_nbias": (0.0, 0.68, 8.0),
    "in_pbias": (1.8, 0.74, 8.0),
    "in_ptail": (1.8, 0.90, 8.0),
    "out_nbias": (0.0, 1.40, 8.0),
    "out_pbias": (1.8, 0.20, 8.0),
    "cm_nbias": (0.0, 0.70, 8.0),
}
SLOW = {0: ("in_nbias", 20.0), 1: ("out_pbias", 22.0)}
LINE_START_NS = 2.0


def falls(k):
    return 800.0 + 1000.0 * k


def pd_mid(k):
    return falls(k) + EDGE_NS / 2


def finals():
    signs = (1, -1, 1)
    return [sign * 1.0 + OFFSET for sign in signs]


def crossing(points, level):
    """First time at which a piecewise-linear waveform reaches level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise ValueError("level never reached")


def shape_answers(name):
    points = SHAPES[name]
    entry = crossing(points, 0.99)
    last = entry
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        for edge in (0.99, 1.01):
            if t0 >= entry and (v0 - edge) * (v1 - edge) < 0:
                last = max(last, t0 + (t1 - t0) * (edge - v0) / (v1 - v0))
    extrema = [abs(v - 1.0) for (t, v), (_, before), (_, following)
               in zip(points[1:-1], points[:-2], points[2:])
               if t > entry and (v - before) * (following - v) < 0]
    ring = max(extrema) / 0.01 if extrema else 0.0
    return last, ring


def pwl(points):
    """points as (ns, held-on value, pulsed value)"""
    body = " ".join("%.4fn {held*%.6g+(1-held)*%.6g}" % (t, held, pulsed) for t, held, pulsed in points)
    return "pwl(%s)" % body


def held_steps(values):
    """piecewise constant over the three pulses, switched half way through the off times"""
    points = [(0.0, values[0])]
    for k, switch in ((1, 1500.0), (2, 2500.0)):
        points += [(switch, values[k - 1]), (switch + 1.0, values[k])]
    return points


def merge(held, pulsed):
    times = sorted({t for t, _ in held} | {t for t, _ in pulsed})

    def at(points, t):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    return [(t, at(held, t), at(pulsed, t)) for t in times]


def vod_wave(order):
    final = finals()
    pulsed = [(0.0, 0.0)]
    for k, name in enumerate(ORDERS[order]):
        mid = pd_mid(k)
        pulsed += [(mid + 10.0, 0.0), (mid + HOLD_NS[order][k], BLIP[k] * final[k]), (mid + 13.0, 0.0)]
        pulsed += [(mid + t, share * final[k]) for t, share in SHAPES[name][1:]]
        pulsed += [(falls(k) + 200.0, final[k]), (falls(k) + 210.0, 0.0)]
    return merge(held_steps(final), pulsed)


def vcm_wave():
    pulsed = [(0.0, CM_START)]
    for k in range(3):
        mid = pd_mid(k)
        pulsed += [(mid + 2.0, CM_START), (mid + 12.0, CM_FINAL[k]),
                   (falls(k) + 200.0, CM_FINAL[k]), (falls(k) + 210.0, CM_START)]
    return merge(held_steps(CM_FINAL), pulsed)


def pd_wave():
    pulsed = [(0.0, VDD)]
    for k in range(3):
        pulsed += [(falls(k), VDD), (falls(k) + EDGE_NS, 0.0),
                   (falls(k) + 200.0, 0.0), (falls(k) + 200.0 + EDGE_NS, VDD)]
    return merge([(0.0, 0.0)], pulsed)


def hold_wave(order, stuck=False):
    pulsed = [(0.0, VDD)]
    for k in range(0 if stuck else 3):
        mid = pd_mid(k)
        fall = HOLD_NS[order][k]
        pulsed += [(mid + fall - 0.5, VDD), (mid + fall + 0.5, 0.0),
                   (falls(k) + 200.0, 0.0), (falls(k) + 201.0, VDD)]
    return merge([(0.0, 0.0)], pulsed)


def line_rise(order, line):
    clamp, final, rise = LINES[line]
    slow, slow_rise = SLOW[order]
    return clamp, final, slow_rise if line == slow else rise


def line_wave(order, line):
    clamp, final, rise = line_rise(order, line)
    pulsed = [(0.0, clamp)]
    for k in range(3):
        mid = pd_mid(k)
        pulsed += [(mid + LINE_START_NS, clamp), (mid + rise, final),
                   (falls(k) + 200.0, final), (falls(k) + 201.0, clamp)]
    return merge([(0.0, final)], pulsed)


def input_wave(sign):
    vcm = VDD / 2
    half = [sign * VID / 2, -sign * VID / 2, sign * VID / 2]
    points = held_steps([vcm + h for h in half])
    return [(t, v, v) for t, v in points]


def answers(order):
    final = finals()
    settle, ring = zip(*(shape_answers(name) for name in ORDERS[order]))
    cm = []
    for k in range(3):
        band = 0.01 * CM_FINAL[k]
        cm.append(2.0 + 10.0 * (1 - band / (CM_FINAL[k] - CM_START)))
    shares = []
    arrive = {}
    for line in LINES:
        clamp, level, rise = line_rise(order, line)
        for fall in HOLD_NS[order]:
            at_hold = clamp + (level - clamp) * min(1.0, (fall - LINE_START_NS) / (rise - LINE_START_NS))
            shares.append(1 - abs(at_hold - level) / abs(level - clamp))
        share_1pct = 1 - 0.01 * abs(level) / abs(level - clamp)
        arrive[line] = LINE_START_NS + (rise - LINE_START_NS) * share_1pct
    errors = [c - VDD / 2 for c in CM_FINAL]
    blips = [b * f for b, f in zip(BLIP, final)]
    gains = [20 * math.log10(abs(final[k] - final[k + 1]) / (2 * VID)) for k in (0, 1)]
    return {
        "diff_ns": max(settle),
        "ring_ratio": max(ring),
        "cm_ns": max(cm),
        "cm_peak_mv": 1e3 * max(c - CM_START for c in CM_FINAL),
        "cm_error_mv": 1e3 * max(errors, key=abs),
        "vod_hold_mv": 1e3 * max(blips, key=abs),
        "hold_ns": max(HOLD_NS[order]),
        "line_share": min(shares),
        "line_skew_ns": arrive["in_pbias"] - arrive["in_nbias"],
        "gain_db": gains,
    }


def deck(order, stuck=False):
    lines = [
        "robia settle measures: known-answer waveforms, order %d (written by make_settle_cases.py)" % order,
        ".param vdd=%g held=1" % VDD,
        "vsupply vdd 0 %g" % VDD,
        "vpd pd 0 %s" % pwl(pd_wave()),
        "vinp inp 0 %s" % pwl(input_wave(1)),
        "vinn inn 0 %s" % pwl(input_wave(-1)),
        "vvod vod 0 %s" % pwl(vod_wave(order)),
        "vvcm vcm 0 %s" % pwl(vcm_wave()),
        "bp outp 0 v=v(vcm)+v(vod)/2",
        "bn outn 0 v=v(vcm)-v(vod)/2",
        "xdut vdd stub",
        ".subckt stub vdd",
        "vhold hold 0 %s" % pwl(hold_wave(order, stuck)),
    ]
    lines += ["v%s %s 0 %s" % (line, line, pwl(line_wave(order, line))) for line in LINES]
    lines += [".ends", ".include ../../bench/settle.control", ".end", ""]
    return "\n".join(lines)


def main():
    expected = {}
    for order in ORDERS:
        (HERE / ("settle_known_%d.sp" % order)).write_text(deck(order))
        expected[str(order)] = answers(order)

    # hold never released: both hold rows fail and its delay reads the whole window
    (HERE / "settle_stuck_hold.sp").write_text(deck(0, stuck=True).replace("order 0", "hold never released"))
    (HERE / "settle_known.json").write_text(json.dumps(expected, indent=2) + "\n")


if __name__ == "__main__":
    main()
