#!/usr/bin/env python3
"""Datasheet plots: settling at tt and at the slowest corner, closed-loop response and output spectrum.

The settle, ac and thd decks are run once more through signoff sim, with one wrdata line added
after their measures, so every curve comes from the same netlists and corners as the sign-off run.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots"
KEPT_TABLES = ("[library]", "[[cell]]", "[[corner]]", "[spice]")

# where each deck gets its wrdata line, and what it writes
HOOKS = {
    "settle": ("let vid = v(inp)-v(inn)", "wrdata settle_wave vod vcm v(pd) v(xdut.hold)"),
    "ac": ("let gain_db = db(gain)",
           "let phase_deg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))\nwrdata ac_wave gain_db phase_deg"),
    "thd": ("let vod = v(outp)-v(outn)", "wrdata thd_wave vod"),
}
CONTROL = re.compile(r"^\.include\s+bench/settle\.control\s*$", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def kept_tables(text):
    """The include line and the library, cell, corner and spice tables of robia.toml."""
    out, keep = [], False
    for line in text.splitlines():
        if line.startswith("include"):
            out.append(line)
            continue
        if line.startswith("["):
            keep = line.strip() in KEPT_TABLES
        if keep:
            out.append(line)
    return "\n".join(out)


def plot_deck(bench):
    text = (ROOT / "bench" / f"{bench}.sp").read_text()
    if bench == "settle":
        text = CONTROL.sub(lambda _: (ROOT / "bench" / "settle.control").read_text(), text)
    anchor, added = HOOKS[bench]
    if text.count(anchor) != 1:
        raise PlotError(f"bench/{bench}.sp: no single line '{anchor}' to add the data after")
    return text.replace(anchor, anchor + "\n" + added)


def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = [kept_tables((ROOT / "signoff" / "robia.toml").read_text()), ""]
    for bench in HOOKS:
        deck = OUT / f"{bench}.sp"
        deck.write_text(plot_deck(bench))
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck.relative_to(ROOT)}"']
        if bench == "settle":
            lines.append('may_fail = ["last", "lastc", "entry", "tzero", "tturn", "errext", '
                         '"larrive_in_nbias", "larrive_in_pbias"]')
        lines.append("")
    config = OUT / "robia_plots.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def run(config, bench, corners, jobs):
    out = OUT / f"run_{bench}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"run_{bench}.log").write_text(result.stdout + result.stderr)
    return out


def wave(run_folder, bench, corner, name):
    """Columns of a wrdata file: the scale, then each vector."""
    # a row's own point (thd's temperature and supply) is part of the run folder's name
    folders = [folder for folder in (run_folder / "spec" / bench).glob(f"{corner}*")
               if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise PlotError(f"{len(folders)} {bench} runs at {corner}; see {OUT}/run_{bench}.log")
    path = folders[0] / name
    if not path.exists():
        raise PlotError(f"no {name} from the {bench} run at {corner}; see {OUT}/run_{bench}.log")
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise PlotError(f"{path}: too few points")
    # wrdata repeats the scale before every vector
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def slowest_corner(values):
    with open(values) as handle:
        settle = [(float(r["value"]), r["where"]) for r in csv.DictReader(handle) if r["row"] == "settle_diff"]
    if not settle:
        raise PlotError(f"{values} has no settle_diff row")
    return max(settle)[1]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if result.returncode:
        raise PlotError("not a git checkout, so the plots cannot name their commit")
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def stamp(figure, label):
    figure.text(0.995, 0.005, f"signoff sim on commit {label}", ha="right", va="bottom", fontsize=6, color="0.4")


def settle_plot(run_folder, corners, path, label):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner, colour in zip(corners, ("tab:blue", "tab:red")):
        time, (vod, vcm, pd, hold) = wave(run_folder, "settle", corner, "settle_wave")
        vdd = pd[0] if pd[0] > 0.5 else np.max(pd)
        crossing = np.nonzero((pd[:-1] > vdd / 2) & (pd[1:] <= vdd / 2))[0]
        if not len(crossing):
            raise PlotError(f"pd never falls in the settle run at {corner}")
        start = crossing[0]
        t0 = time[start]
        window = (time >= t0 - 10e-9) & (time <= t0 + 199e-9)
        final_d = vod[np.searchsorted(time, t0 + 199e-9)]
        final_c = vcm[np.searchsorted(time, t0 + 199e-9)]
        axes[0].plot(1e9 * (time[window] - t0), vod[window], color=colour, label=f"vod, {corner}")
        axes[0].plot(1e9 * (time[window] - t0), hold[window] * abs(final_d) / vdd, color=colour,
                     linestyle=":", linewidth=0.8, label=f"hold (scaled), {corner}")
        error = 100 * (vod[window] - final_d) / abs(final_d)
        axes[1].plot(1e9 * (time[window] - t0), error, color=colour, label=f"vod, {corner}")
        error_cm = 100 * (vcm[window] - final_c) / abs(final_c)
        axes[1].plot(1e9 * (time[window] - t0), error_cm, color=colour, linestyle="--", label=f"vcm, {corner}")
    axes[1].axhspan(-1, 1, color="0.9")
    axes[1].set_ylim(-5, 5)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("error, % of final")
    axes[1].set_xlabel("time after pd falls through 50%, ns")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[0].set_title("first pulse, 250 mV differential input, 1 pF on each output", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    stamp(figure, label)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def ac_plot(run_folder, corners, path, label):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, colour in zip(corners, ("tab:blue", "tab:red")):
        frequency, (gain_db, phase_deg) = wave(run_folder, "ac", corner, "ac_wave")
        axes[0].semilogx(frequency, gain_db, color=colour, label=corner)
        axes[1].semilogx(frequency, np.unwrap(np.radians(phase_deg)) * 180 / np.pi, color=colour, label=corner)
    axes[0].set_ylabel("vod / vid, dB")
    axes[0].set_ylim(-30, 20)
    axes[1].set_ylabel("phase, deg")
    axes[1].set_xlabel("frequency, Hz")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    stamp(figure, label)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def spectrum_plot(run_folder, corner, path, label, fundamental=1e6, periods=4, start=2e-6):
    import matplotlib.pyplot as plt

    time, (vod,) = wave(run_folder, "thd", corner, "thd_wave")
    step = time[1] - time[0]
    count = int(round(periods / fundamental / step))
    first = np.searchsorted(time, start - step / 2)
    segment = vod[first:first + count]
    if len(segment) != count:
        raise PlotError("thd run too short for the spectrum")
    # whole periods on a uniform grid, so no window is needed
    spectrum = np.abs(np.fft.rfft(segment - segment.mean())) * 2 / count
    frequency = np.fft.rfftfreq(count, step)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum.max())
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    shown = frequency <= 12e6
    axis.vlines(frequency[shown] / 1e6, -160, level[shown], color="tab:blue")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("dBc")
    axis.set_title(f"differential output, 2 Vpp at 1 MHz, {corner}", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    stamp(figure, label)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default="doc/runs/robia.csv", help="values.csv of the sign-off run")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    label = commit()
    worst = slowest_corner(ROOT / args.values).split()[0]
    corners = ["tt"] if worst == "tt" else ["tt", worst]
    config = write_config()
    runs = {bench: run(config, bench, corners if bench != "thd" else ["ss_cold"], args.jobs) for bench in HOOKS}

    settle_plot(runs["settle"], corners, ROOT / "doc" / "settle.png", label)
    ac_plot(runs["ac"], corners, ROOT / "doc" / "closed_loop.png", label)
    spectrum_plot(runs["thd"], "ss_cold", ROOT / "doc" / "spectrum.png", label)
    for name in ("settle", "closed_loop", "spectrum"):
        size = (ROOT / "doc" / f"{name}.png").stat().st_size
        if size > 100_000:
            raise PlotError(f"doc/{name}.png is {size} bytes, over 100 kB")
    print(f"plots: doc/settle.png, doc/closed_loop.png, doc/spectrum.png (tt and {worst})")


if __name__ == "__main__":
    try:
        main()
    except PlotError as failure:
        sys.exit(f"plots: {failure}")
