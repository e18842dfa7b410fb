"""Measurements of the block simulations and the model parameters taken from them."""

import math
from pathlib import Path

import numpy as np

CORE_LINES = ("in_nbias", "in_pbias", "in_ptail", "out_nbias", "out_pbias", "cm_nbias")


class ModelError(RuntimeError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name given twice in a row is a complex vector (real, then imaginary part).
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path.name} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}")
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path.name}: rows do not match the {len(names)} named columns")

    table = {names[0]: rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise ModelError(f"no vector {name} in the table")
    return table[name]


# waveform measures

def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise ModelError(f"time {at:.4g} s is outside the run")
    return float(np.interp(at, time, wave))


def mean_over(time, wave, start, stop):
    """Time-weighted mean between start and stop, for unevenly spaced time points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ModelError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def crossing(time, wave, level, start, rising):
    """First time after start at which the wave passes level in the given direction."""
    after = time >= start
    t, v = time[after], wave[after]
    below = v < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    if not len(found):
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")
    k = found[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def edge_time(time, wave, before, after, start, share, rising):
    """Time at which the wave has covered share of its swing from its level at before to its level at after."""
    low = value_at(time, wave, before)
    high = value_at(time, wave, after)
    return crossing(time, wave, low + share * (high - low), start, rising)


# power-up: pd to hold release, bias lines, supply and monitor currents

def power_up(table, pd_fall, stop):
    """Figures of one power-up of robia_ref with its loads, pd falling near pd_fall.

    Every threshold comes from the node's own levels: pd's before its edge and 20 ns after,
    hold's at pd's 50% point and at the end of the run, each line's before pd falls and at the end.
    """
    time = column(table, "time")
    pd = column(table, "v(pd)")
    hold = column(table, "v(xdut.hold)")

    t_pd = edge_time(time, pd, pd_fall - 1e-9, pd_fall + 20e-9, pd_fall - 1e-9, 0.5, rising=False)
    t_hold = edge_time(time, hold, t_pd, stop, t_pd, 0.5, rising=False)
    hold_90 = edge_time(time, hold, t_pd, stop, t_pd, 0.1, rising=False)
    hold_10 = edge_time(time, hold, t_pd, stop, t_pd, 0.9, rising=False)

    half, most = [], []
    for line in CORE_LINES:
        wave = column(table, f"v(xdut.{line})")
        clamp = value_at(time, wave, pd_fall - 1e-9)
        final = value_at(time, wave, stop)
        if abs(final - clamp) < 0.05:
            raise ModelError(f"{line} moves only {1e3 * abs(final - clamp):.1f} mV from its clamp")
        rising = final > clamp
        half.append(crossing(time, wave, clamp + 0.5 * (final - clamp), t_pd, rising) - t_pd)
        most.append(crossing(time, wave, clamp + 0.9 * (final - clamp), t_pd, rising) - t_pd)

    window = 50e-9
    supply = -column(table, "i(vsupply)")
    monitor = -column(table, "i(vmon)")
    return {
        "t_hold": t_hold - t_pd,
        "t_fall": hold_10 - hold_90,
        "line_half": max(half),
        "line_most": max(most),
        "idd_off": mean_over(time, supply, pd_fall - window, pd_fall - 1e-9),
        "idd_on": mean_over(time, supply, stop - window, stop),
        "imon": mean_over(time, monitor, stop - window, stop),
    }


def bias_rise(line_half, line_most):
    """Start and time constant of a first-order rise that passes 50% and 90% at the given times."""
    if not 0 < line_half < line_most:
        raise ModelError(f"line times out of order: 50% at {line_half:.4g} s, 90% at {line_most:.4g} s")
    t_bias = (line_most - line_half) / math.log(5)
    return max(0.0, line_half - t_bias * math.log(2)), t_bias


# open-loop response of the core inside its feedback network

def feedback_network(table):
    """rin and rf from the lowest frequency, where the core's inputs draw no current."""
    vin, vg, vout, current = differential(table)
    rin = float(np.real((vin[0] - vg[0]) / current[0]))
    rf = float(np.real((vg[0] - vout[0]) / current[0]))
    if not (rin > 0 and rf > 0):
        raise ModelError(f"feedback network reads rin {rin:.4g} and rf {rf:.4g} ohm")
    return rin, rf


def differential(table):
    vin = column(table, "v(inp)") - column(table, "v(inn)")
    vg = column(table, "v(xdut.vg_p)") - column(table, "v(xdut.vg_n)")
    vout = column(table, "v(outp)") - column(table, "v(outn)")
    # the sources' currents run from their positive nodes, out of the circuit
    current = column(table, "i(vinn)") - column(table, "i(vinp)")
    return vin, vg, vout, current


def open_loop(table):
    """Core gain from its own inputs to its outputs, positive at low frequency."""
    _, vg, vout, _ = differential(table)
    return np.real(column(table, "frequency")), -vout / vg


def loop_crossover(frequency, gain, beta):
    """First frequency at which beta times the open-loop magnitude falls through one."""
    loop = beta * np.abs(gain)
    found = np.nonzero((loop[:-1] >= 1) & (loop[1:] < 1))[0]
    if not len(found):
        raise ModelError("the loop gain never falls through one")
    k = found[0]
    # straight line in log magnitude against log frequency
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(loop[k]), np.log(loop[k + 1])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def input_capacitance(table, rf, frequency):
    """Capacitance on each virtual-ground node, from the current that neither resistor carries."""
    _, vg, vout, current = differential(table)
    f = np.real(column(table, "frequency"))
    core = current - (vg - vout) / rf
    susceptance = np.imag(core / vg) / (2 * math.pi * f)
    return float(np.interp(frequency, f, susceptance))


def fit_loop(frequency, gain, fmax, iterations=30):
    """a0, fp1, fz, fp2 and qp2 of a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(qp2 wp2) + s^2/wp2^2)), up to fmax.

    Sanathanan-Koerner iteration: the linear least-squares problem
    gain (1 + a1 s + a2 s^2 + a3 s^3) = b0 + b1 s, reweighted by the last denominator.
    The dominant pole is the real one nearest the origin; the other two are a real or complex pair.
    """
    keep = frequency <= fmax
    if keep.sum() < 10:
        raise ModelError(f"only {keep.sum()} points up to {fmax:.4g} Hz for the fit")
    s = 2j * math.pi * frequency[keep]
    h = gain[keep]
    weight = np.ones(len(s))
    for _ in range(iterations):
        rows = np.stack([np.ones_like(s), s, -h * s, -h * s ** 2, -h * s ** 3], axis=1) / weight[:, None]
        matrix = np.concatenate([rows.real, rows.imag])
        rhs = np.concatenate([(h / weight).real, (h / weight).imag])
        scale = np.abs(matrix).max(axis=0)
        b0, b1, a1, a2, a3 = np.linalg.lstsq(matrix / scale, rhs, rcond=None)[0] / scale
        weight = np.abs(1 + a1 * s + a2 * s ** 2 + a3 * s ** 3)

    poles = np.roots([a3, a2, a1, 1.0])
    real = [k for k, p in enumerate(poles) if abs(p.imag) <= 1e-9 * abs(p)]
    if len(poles) != 3 or not real or b0 <= 0:
        raise ModelError(f"the fit gives dc gain {b0:.4g} and poles {poles} rad/s")
    first = min(real, key=lambda k: abs(poles[k]))
    dominant = poles[first]
    others = np.delete(poles, first)
    product = float(np.real(others[0] * others[1]))
    total = float(np.real(others[0] + others[1]))
    if dominant.real >= 0 or product <= 0 or total >= 0:
        raise ModelError(f"the fit gives poles {poles} rad/s, not all in the left half-plane")
    wp2 = math.sqrt(product)
    return {
        "a0": float(b0),
        "fp1": float(-dominant.real / (2 * math.pi)),
        "fz": float(b0 / b1 / (2 * math.pi)) if b1 != 0 else math.inf,
        "fp2": wp2 / (2 * math.pi),
        "qp2": wp2 / -total,
    }


def loop_parameters(table, fit_loop_gain=0.1):
    """Model parameters of the differential loop from the core's open-loop response.

    The fit runs up to where the loop gain has fallen to fit_loop_gain, the band that shapes the
    closed-loop response.
    """
    rin, rf = feedback_network(table)
    frequency, gain = open_loop(table)
    beta = rin / (rin + rf)
    crossover = loop_crossover(frequency, gain, beta)
    fit = fit_loop(frequency, gain, loop_crossover(frequency, gain, beta / fit_loop_gain))
    return {
        "rin": rin,
        "rf": rf,
        "cin": input_capacitance(table, rf, crossover),
        "a0": fit["a0"],
        "fu": fit["a0"] * fit["fp1"],
        "fz": fit["fz"],
        "fp2": fit["fp2"],
        "qp2": fit["qp2"],
        "crossover": crossover,
    }


# held-on steps of the core: slew rate, offset, offset-DAC step and output swing

def slew_rate(time, vod, before, step, after, low=0.2, high=0.6):
    """Mean slope of vod between low and high shares of a step that starts at step."""
    start = value_at(time, vod, before)
    final = value_at(time, vod, after)
    rising = final > start
    t_low = crossing(time, vod, start + low * (final - start), step, rising)
    t_high = crossing(time, vod, start + high * (final - start), step, rising)
    return abs(final - start) * (high - low) / (t_high - t_low)


def input_offset(vod, vid, a0, beta):
    """Offset at the core's input that leaves vod at vid, for a core gain a0 inside a loop of factor beta."""
    return (vod * (1 + a0 * beta) + a0 * (1 - beta) * vid) / a0


def held_steps(table, times, a0, beta, code):
    """Slew rate, offsets, output common mode and swing of the held-on run.

    times gives the end of each settled stretch: low and high (vid negative, then positive, the step
    between them at the end of low), coded (vid positive at the offset code), over and under (vid
    far past the swing either way), each measured over the last window.
    A positive vid drives outp low and outn high.
    """
    time = column(table, "time")
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    vod = outp - outn
    vid = column(table, "v(inp)") - column(table, "v(inn)")
    vdd = column(table, "v(vdd)")

    def settled(wave, end):
        return mean_over(time, wave, times[end] - times["window"], times[end])

    def offset(end):
        return input_offset(settled(vod, end), settled(vid, end), a0, beta)

    low = max(settled(outp, "over"), settled(outn, "under"))
    high = min(settled(outn, "over"), settled(outp, "under"))
    cm = 0.5 * (settled(outp, "high") + settled(outn, "high"))
    return {
        "sr": slew_rate(time, vod, times["low"], times["low"], times["high"]),
        "vos": 0.5 * (offset("low") + offset("high")),
        "os_step": (offset("coded") - offset("high")) / code,
        "cm_offset": cm - 0.5 * settled(vdd, "high"),
        "swing_low": low,
        "swing_high": settled(vdd, "under") - high,
    }


# common-mode loop

def middlebrook(voltage_run, current_run):
    """Common-mode loop gain from a voltage and a current injection at the outputs."""
    tv = -(column(voltage_run, "v(drive_p)") + column(voltage_run, "v(drive_n)")) / (
        column(voltage_run, "v(outp)") + column(voltage_run, "v(outn)"))
    frequency = np.real(column(voltage_run, "frequency"))
    if not np.array_equal(frequency, np.real(column(current_run, "frequency"))):
        raise ModelError("the voltage and current injections ran at different frequencies")
    injected = column(current_run, "i(vinj_p)") + column(current_run, "i(vinj_n)")
    ti = injected / (1 - injected)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def unity_crossing(frequency, loop):
    return loop_crossover(frequency, loop, 1.0)


def phase_margin(frequency, loop, at):
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return float(180 + np.interp(at, frequency, phase))


# records on the model: settling of each pulse of a train, distortion of a held-on sine

def pulse_settling(time, vod, pd, final, fall, on_time, band=0.01):
    """From pd's 50% point until vod stays within band of final, inside the on-window; inf if it never does.

    pd's threshold comes from its own levels 1 ns before the fall and 20 ns after. The window ends
    1 ns before pd rises again.
    """
    t_pd = edge_time(time, pd, fall - 1e-9, fall + 20e-9, fall - 1e-9, 0.5, rising=False)
    stop = fall + on_time - 1e-9
    inside = (time > t_pd) & (time < stop)
    t = np.concatenate(([t_pd], time[inside], [stop]))
    error = np.abs(np.interp(t, time, vod) - final) - band * abs(final)
    if error[-1] > 0:
        return math.inf
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    return float(t[k] + (t[k + 1] - t[k]) * error[k] / (error[k] - error[k + 1]) - t_pd)


def harmonic_distortion(time, wave, frequency, start, periods, harmonics=10, points=64):
    """THD in dBc over whole periods from start, the wave resampled evenly, harmonics 2 to harmonics."""
    stop = start + periods / frequency
    if not (time[0] <= start and stop <= time[-1]):
        raise ModelError(f"{periods} periods from {start:.4g} s run past the data")
    t = start + np.arange(periods * harmonics * points) / (frequency * harmonics * points)
    v = np.interp(t, time, wave)
    phase = 2 * math.pi * frequency * (t - start)
    power = [np.mean(v * np.cos(k * phase)) ** 2 + np.mean(v * np.sin(k * phase)) ** 2
             for k in range(1, harmonics + 1)]
    if power[0] <= 0:
        raise ModelError("no fundamental in the wave")
    return 10 * math.log10(sum(power[1:]) / power[0])
