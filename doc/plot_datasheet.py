#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py        Generates the datasheet's plots from simulation runs
# -----------------------------------------------------------------------------
"""Generates doc/spectrum.png, sndr_amplitude.png, wake.png and loop_gain.png.

The spectrum and the SNDR sweep are the model's in both modes, each fed with
the parameters of the sign-off run whose SNDR in that mode is the lowest. The
wake and loop-gain plots read runs of the wake and opamp benches, which this
script makes with signoff sim.
"""

import argparse
import io
import json
import math
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar import model  # noqa: E402

CONFIG = "signoff/ns_sar.toml"
LIMITS = ROOT / "signoff" / "ns_sar.limits.toml"
WAKE_DECK = ROOT / "benches" / "wake.sp"
SIGNOFF = ROOT / "build" / "signoff" / "ns_sar" / "spec" / "model"
RUNS = ROOT / "build" / "plots"
OUT = ROOT / "doc"
SCRIPT = "doc/plot_datasheet.py"

PLOTS = ("spectrum", "sndr_amplitude", "wake", "loop_gain")
WAKE_CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
LOOP_CORNERS = ("typ", "slow_hot", "fast_hot")
NETWORKS = ("integration", "hold", "copy", "transfer")
NETWORK_STYLES = ("-", "--", "-.", ":")
PARALLEL = 2

ORDER_NAMES = {1: "first order", 2: "second order"}
SNDR_FIGURES = {1: "sndr_db", 2: "sndr2_db"}
SNDR_ROWS = {1: "sndr", 2: "sndr2"}
ORDER_COLORS = {1: "tab:blue", 2: "tab:green"}
SNDR_LIMITS = (("sndr", "first order"), ("sndr2", "second order"),
               ("sndr_stretch", "first-order stretch"))

TONE_HZ = model.TONE_BIN * model.RATE / model.RECORD
AMPLITUDES = sorted(set(range(-90, 1, 5)) | {-1})
WAKE_BAND_MV = 10

SIZE = (6.4, 4.0)
DPI = 100
PALETTE = 128
CAPTION_POINTS = 6.5
CAPTION_WIDTH = 120
COLORS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
          "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
RUN_NAME = re.compile(r"([a-z][a-z0-9_]*?)(?:_sample_(\d+))?")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)
RELEASE = re.compile(r"^\.param\s+t_release\s*=\s*"
                     r"\{\s*start\s*==\s*1\s*\?\s*(\S+)\s*:\s*(\S+?)\s*\}", re.M)
HOLD = re.compile(r"^\.param\s+t_wake\s*=\s*(\S+)\s*$", re.M)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(RuntimeError):
    pass


# Runs report from two threads
PRINTING = threading.Lock()


def say(text):
    with PRINTING:
        print(f"plot_datasheet: {text}", flush=True)


#---- Files --------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def printed_figures(path):
    """The "name = number" lines of a bench's log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}: figure line {line.strip()!r} holds no number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: figure {match[1]} is {match[2]}")
        figures[match[1]] = value
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file, each of exactly columns numbers."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path} line {number} is not a row of numbers") from None
        if len(values) != columns:
            raise PlotError(f"{path} line {number} holds {len(values)} numbers, "
                            f"expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} rows, too few to plot")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data


def real_vectors(path, count):
    """Scale and vectors of a wrdata file of real vectors, which repeats the scale."""
    data = read_wrdata(path, 2 * count)
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise PlotError(f"{path} holds vectors on different scales")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path} has a scale that does not rise")
    return scale, data[:, 1::2]


def complex_vector(path):
    """Scale and values of a wrdata file of one complex vector."""
    data = read_wrdata(path, 3)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} has a scale that does not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALES[match[2].lower()]


def wake_timing(path=WAKE_DECK):
    """Release time of each start and the int_reset hold after it, in seconds."""
    text = read_text(path)
    release = RELEASE.findall(text)
    hold = HOLD.findall(text)
    if len(release) != 1 or len(hold) != 1:
        raise PlotError(f"{path} does not set t_release and t_wake once each as expected")
    return ({"ramp": spice_number(release[0][0]), "ic": spice_number(release[0][1])},
            spice_number(hold[0]))


def limits(paths=(LIMITS, ROOT / CONFIG)):
    """Each row's min or max, by row name, from the limits file and the configuration."""
    table = {}
    for path in paths:
        try:
            rows = tomllib.loads(read_text(path)).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        table.update((row["name"], row.get("min", row.get("max")))
                     for row in rows if "name" in row)
    return table


def limit(table, name):
    value = table.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise PlotError(f"the sign-off rows hold no row {name} with a limit")
    return float(value)


def netlist_view(folder):
    """How a run's cells were netlisted, from the heading lines of its cells.spice."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = re.findall(r"^\* (\w+), extracted", text, re.M)
    if not extracted:
        return "transistors, schematic"
    names = ", ".join("op-amp" if name == "opamp" else name for name in extracted)
    return f"transistors, {names} extracted"


#---- Sign-off model runs ------------------------------------------------------
@dataclass
class ModelRun:
    folder: Path
    corner: str
    sample: int            # 0 for the run without mismatch
    params: dict
    sndr: dict = field(default_factory=dict)     # by order
    codes: dict = field(default_factory=dict)

    @property
    def where(self):
        return f"{self.corner} sample {self.sample}" if self.sample else f"{self.corner}"

    @property
    def seed(self):
        return self.params["noise_seed"]


def run_name(name):
    """Corner and sample of a run folder (typ, slow_hot_sample_7)."""
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise PlotError(f"run folder {name} names no corner")
    return match[1], int(match[2]) if match[2] else 0


def read_model_runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no sign-off folder {folder}: run signoff run {CONFIG} first, "
                        f"or give --signoff")
    runs = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, sample = run_name(run.name)
        if not (run / "params.json").is_file():
            raise PlotError(f"{run} has no params.json: the sign-off run is incomplete")
        try:
            params = json.loads(read_text(run / "params.json"))
        except json.JSONDecodeError as error:
            raise PlotError(f"{run / 'params.json'}: {error}") from None
        if not isinstance(params, dict):
            raise PlotError(f"{run / 'params.json'} holds no parameter table")
        for name in ("temperature", "noise_seed"):
            if not isinstance(params.get(name), (int, float)) or isinstance(params[name], bool):
                raise PlotError(f"{run / 'params.json'} holds no {name}")
        runs.append(ModelRun(run, corner, sample, params))
    if not runs:
        raise PlotError(f"{folder} holds no run folders")
    return runs


def model_sndr(run):
    """The model's SNDR of a run in both modes, each checked against its bench's figure."""
    log = run.folder / "command.log"
    names = [SNDR_FIGURES[order] for order in model.ORDERS]
    printed = dict(zip(model.ORDERS, require(printed_figures(log), names, log)))
    try:
        loop = model.loop_from_parameters(run.params, run.params["temperature"])
        records = {order: model.tone_sndr(loop, run.seed, order=order) for order in model.ORDERS}
    except model.ModelError as error:
        raise PlotError(f"{run.folder}: {error}") from None

    # The bench prints three decimals
    for order, (sndr, record) in records.items():
        if abs(printed[order] - sndr) > 1.5e-3:
            raise PlotError(f"{run.folder}: the model gives {SNDR_FIGURES[order]} {sndr:.3f} dB "
                            f"where the bench printed {printed[order]:.3f} dB, so the run and "
                            f"ns_sar/model.py disagree")
        run.sndr[order], run.codes[order] = sndr, record.codes[model.SETTLE:]
    return run.sndr


def worst(runs, order):
    """The run of lowest SNDR in one mode, the first of equal ones."""
    if not runs:
        raise PlotError("no model runs to pick the worst from")
    missing = [run.folder for run in runs if order not in run.sndr]
    if missing:
        raise PlotError(f"{missing[0]} has no {SNDR_FIGURES[order]} from the model")
    return min(runs, key=lambda run: run.sndr[order])


def worst_runs(runs):
    """The worst run of each mode, by order."""
    return {order: worst(runs, order) for order in model.ORDERS}


def model_source(picked):
    """Caption lines that name the run of each mode, one line for a run shared by both."""
    lines = []
    shared = {id(run): run for run in picked.values()}
    for run in shared.values():
        orders = [ORDER_NAMES[order] for order, each in picked.items() if each is run]
        modes = "both modes" if len(orders) == len(model.ORDERS) else " and ".join(orders)
        lines.append(f"Model in {modes}, parameters from the block runs in {shown(run.folder)}, "
                     f"noise seed {run.seed} ({netlist_view(run.folder)})")
    return "\n".join(lines)


def spectrum_dbfs(codes):
    """Power of each bin against a full-scale tone at the centre of a bin."""
    power = model.spectrum(codes)
    full_scale = (model.CODES / 2 * model.blackman_harris(len(codes)).sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power, full_scale * 1e-30) / full_scale)


def amplitude_sweep(run, order, amplitudes=AMPLITUDES):
    try:
        loop = model.loop_from_parameters(run.params, run.params["temperature"])
        return [model.tone_sndr(loop, run.seed, amplitude, order)[0] for amplitude in amplitudes]
    except model.ModelError as error:
        raise PlotError(f"{run.folder}: {error}") from None


#---- Bench runs ---------------------------------------------------------------
def bench_run(bench, corner, runs, reuse):
    """Run folder of one bench at one corner, simulated unless reuse is set."""
    out = Path(runs) / f"{bench}_{corner}"
    folder = out / "spec" / bench / corner
    if reuse:
        if not (folder / "run.log").is_file():
            raise PlotError(f"no run {folder} to reuse: run without --reuse")
        say(f"read {shown(folder)}")
        return folder

    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", shown(out)]
    log = out.with_name(out.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot start signoff: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed with exit status {result.returncode} "
                        f"after {seconds:.0f} s; see {log}")
    if not (folder / "run.log").is_file():
        raise PlotError(f"{' '.join(command)} left no {folder / 'run.log'}; see {log}")
    say(f"ran {' '.join(command)} ({seconds:.0f} s)")
    return folder


def bench_runs(jobs, runs, reuse):
    """Folders of (bench, corner) jobs, run two at a time."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {job: pool.submit(bench_run, *job, runs, reuse) for job in jobs}
        try:
            return {job: future.result() for job, future in futures.items()}
        except PlotError:
            pool.shutdown(cancel_futures=True)
            raise


#---- Plots --------------------------------------------------------------------
def figure(pyplot, size=SIZE, rows=1):
    fig, axes = pyplot.subplots(rows, 1, figsize=size, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def caption(fig, text):
    """Writes the caption and gives the share of the figure's height that it takes."""
    lines = [textwrap.fill(line, CAPTION_WIDTH, break_long_words=False, break_on_hyphens=False)
             for line in f"{text}.\nGenerated by {SCRIPT}.".splitlines()]
    text = "\n".join(lines)
    fig.text(0.01, 0.01, text, fontsize=CAPTION_POINTS, color="dimgray", ha="left",
             va="bottom", linespacing=1.3)
    return 0.02 + (text.count("\n") + 1) * CAPTION_POINTS * 1.3 / 72 / fig.get_figheight()


def shown(path):
    """A path as the caption gives it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def save(fig, out, name, source):
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)

    # Each PNG is quantized to a palette, because the full-colour wake and loop-gain
    # plots exceed 80 kB.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by {SCRIPT}")
    info.add_text("Source", source)
    image.save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    say(f"wrote {shown(path)} ({size / 1024:.0f} kB)")
    return path


def plot_spectrum(pyplot, picked, table):
    fig, axes = figure(pyplot, (6.4, 6.2), rows=len(picked))
    for axis, (order, run) in zip(axes, picked.items()):
        power = spectrum_dbfs(run.codes[order])
        bins = np.arange(1, len(power))
        frequency = bins * model.RATE / len(run.codes[order])
        row = SNDR_ROWS[order]

        axis.semilogx(frequency, power[1:], lw=0.6, color=ORDER_COLORS[order])
        axis.axvline(model.BAND, color="tab:red", lw=1, ls="--")
        axis.text(model.BAND * 1.08, -15, "2 kHz band edge", color="tab:red", fontsize=8)
        axis.set_xlim(frequency[0], model.RATE / 2)
        axis.set_ylim(-160, 5)
        axis.set_ylabel("Power (dBFS)")
        axis.set_title(f"{ORDER_NAMES[order].capitalize()}, worst run of {SNDR_FIGURES[order]}",
                       fontsize=9)
        axis.grid(True, lw=0.3, alpha=0.5)
        axis.text(0.02, 0.05, f"{run.where}, noise seed {run.seed}\n"
                  f"SNDR {run.sndr[order]:.1f} dB in 2 kHz (limit {limit(table, row):.0f} dB)\n"
                  f"{len(run.codes[order])} codes, Blackman-Harris window",
                  transform=axis.transAxes, fontsize=8, va="bottom",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes[-1].set_xlabel("Frequency (Hz)")
    fig.suptitle(f"Output spectrum, -1 dBFS tone at {TONE_HZ:.1f} Hz", fontsize=11)
    source = model_source(picked)
    fig.tight_layout(rect=(0, caption(fig, source), 1, 1))
    return fig, source


def limit_lines(table):
    """Each distinct SNDR limit with the rows that set it, in the order of SNDR_LIMITS."""
    lines = {}
    for name, label in SNDR_LIMITS:
        lines.setdefault(limit(table, name), []).append(label)
    return lines


def plot_sndr_amplitude(pyplot, picked, sweeps, table):
    oversampling = model.RATE / (2 * model.BAND)
    levels = np.linspace(AMPLITUDES[0], 0, 200)
    ideals = {1: model.first_order_sqnr_db, 2: model.second_order_sqnr_db}

    fig, (axis,) = figure(pyplot, (6.4, 4.6))
    highest = -math.inf
    for order, run in picked.items():
        ideal = [ideals[order](model.CODES / 2 * 10 ** (level / 20), oversampling)
                 for level in levels]
        highest = max(highest, max(ideal), max(sweeps[order]))
        axis.plot(levels, ideal, color=ORDER_COLORS[order], lw=0.8, ls=":",
                  label=f"ideal {ORDER_NAMES[order].replace(' ', '-')} loop, k = 1")
        axis.plot(AMPLITUDES, sweeps[order], color=ORDER_COLORS[order], marker="o", ms=3, lw=1,
                  label=f"model, {ORDER_NAMES[order]}, {run.where}, noise seed {run.seed}")

    # limits, each labelled below its line but the highest, so that close ones stay apart
    lines = limit_lines(table)
    for value, labels in lines.items():
        style = "--" if all("stretch" in label for label in labels) else "-"
        above = value == max(lines)
        axis.axhline(value, color="tab:red", lw=0.8, ls=style)
        axis.text(AMPLITUDES[0] + 1, value + (1.5 if above else -1.5),
                  f"{value:.0f} dB ({', '.join(labels)})", color="tab:red", fontsize=7,
                  va="bottom" if above else "top")

    lowest = min(min(sweep) for sweep in sweeps.values())
    axis.set_xlim(AMPLITUDES[0] - 2, 2)
    axis.set_ylim(min(-10, lowest - 5), highest + 5)
    axis.set_xlabel("Input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 2 kHz (dB)")
    axis.set_title(f"SNDR against input amplitude, {TONE_HZ:.1f} Hz tone")
    axis.grid(True, lw=0.3, alpha=0.5)
    axis.legend(loc="upper left", fontsize=7)
    source = model_source(picked)
    fig.tight_layout(rect=(0, caption(fig, source), 1, 1))
    return fig, source


def common_mode_error(path, release):
    """Time after the release (s) and the output common mode less vcm (V)."""
    scale, vectors = real_vectors(path, 3)
    after = scale >= release
    if not np.any(after):
        raise PlotError(f"{path} ends before the release at {release * 1e6:.3g} us")
    outp, outn, vcm = vectors[after].T
    return scale[after] - release, (outp + outn) / 2 - vcm


def plot_wake(pyplot, folders, table):
    releases, hold = wake_timing()
    fig, (axis,) = figure(pyplot)
    axis.axhspan(-WAKE_BAND_MV, WAKE_BAND_MV, color="tab:green", alpha=0.12, lw=0)
    for name, style in (("wakeup", "-"), ("wakeup_stretch", "--")):
        value = limit(table, name)
        axis.axvline(value, color="tab:red", lw=0.8, ls=style)
        text = f"{value:.0f} us" + (" (stretch)" if "stretch" in name else "")
        axis.text(value * 0.96, 700, text, color="tab:red", fontsize=7, rotation=90,
                  ha="right", va="top")

    views = set()
    for corner, (folder, worst_us) in folders.items():
        for start, style in (("ramp", "-"), ("ic", "--")):
            elapsed, error = common_mode_error(folder / f"wake_{start}.dat", releases[start])
            keep = elapsed > 0
            label = f"{corner}, {worst_us:.2f} us" if start == "ramp" else None
            axis.plot(elapsed[keep] * 1e6, error[keep] * 1e3, color=COLORS.get(corner),
                      lw=0.9, ls=style, label=label)
        views.add(netlist_view(folder))
    axis.plot([], [], color="gray", lw=0.9, ls="-", label="supply ramp start")
    axis.plot([], [], color="gray", lw=0.9, ls="--", label="nodes at vdd start")
    axis.axvline(hold * 1e6, color="gray", lw=0.6, ls=":",
                 label=f"int_reset falls\n{hold * 1e6:.2f} us")
    axis.fill_between([], [], color="tab:green", alpha=0.12, lw=0,
                      label=f"±{WAKE_BAND_MV} mV band")

    axis.set_xscale("log")
    axis.set_yscale("symlog", linthresh=WAKE_BAND_MV, linscale=1.5)
    axis.set_xlim(1e-2, 14)
    axis.set_ylim(-1000, 1000)
    axis.set_yticks([-1000, -100, -10, 0, 10, 100, 1000])
    axis.set_yticklabels(["-1000", "-100", "-10", "0", "10", "100", "1000"])
    axis.set_xlabel("Time after power-down release (us)")
    axis.set_ylabel("Output common mode - vcm (mV)")
    axis.set_title("Integrator wake-up, output common-mode error")
    axis.grid(True, which="major", lw=0.3, alpha=0.5)
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=6.5, title="corner, wake time",
                title_fontsize=6.5, borderaxespad=0)
    runs = shown(next(iter(folders.values()))[0].parents[3])
    source = (f"Wake bench ({'; '.join(sorted(views))}), one run a corner, read from "
              f"{runs}/wake_CORNER")
    fig.tight_layout(rect=(0, caption(fig, source), 1, 1))
    return fig, source


def loop_phase(frequency, loop, crossover):
    """Unwrapped phase (deg), turned so that it lies in -360..0 at the crossover."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_crossover = np.interp(math.log10(crossover), np.log10(frequency), phase)
    return phase - 360 * math.floor(at_crossover / 360 + 1)


def plot_loop_gain(pyplot, folders, table):
    fig, (gain_axis, phase_axis) = figure(pyplot, (6.4, 6.4), rows=2)
    views = set()
    for corner, (folder, figures) in folders.items():
        for network, style in zip(NETWORKS, NETWORK_STYLES):
            frequency, loop = complex_vector(folder / f"loop_{network}.dat")
            ugf = figures[f"{network}_ugf_mhz"] * 1e6
            margin = figures[f"{network}_pm_deg"]
            phase = loop_phase(frequency, loop, ugf)
            label = f"{corner} {network}, {margin:.1f} deg at {ugf / 1e6:.1f} MHz"
            gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLORS.get(corner),
                               lw=0.9, ls=style, label=label)
            phase_axis.semilogx(frequency, phase, color=COLORS.get(corner), lw=0.9, ls=style)
            phase_axis.plot([ugf], [margin - 180], color=COLORS.get(corner), marker="o", ms=3)
        views.add(netlist_view(folder))

    gain_axis.axhline(0, color="gray", lw=0.6)
    margin_limit = limit(table, "dm_stability")
    phase_axis.axhline(-180, color="gray", lw=0.6)
    phase_axis.axhline(margin_limit - 180, color="tab:red", lw=0.8, ls="--")
    phase_axis.text(1.2e5, margin_limit - 175, f"{margin_limit:.0f} deg margin",
                    color="tab:red", fontsize=7)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_ylim(-270, 0)
    phase_axis.set_yticks(range(-270, 1, 45))
    gain_axis.set_xlim(1e5, 2e9)
    gain_axis.set_title(f"Op-amp differential loop gain, {', '.join(NETWORKS[:-1])} and "
                        f"{NETWORKS[-1]} networks", fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, lw=0.3, alpha=0.5)

    # legend under the phase plot, because twelve traces leave no room inside
    handles, labels = gain_axis.get_legend_handles_labels()
    phase_axis.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, -0.22),
                      fontsize=5.5, ncol=len(folders), frameon=False)
    runs = shown(next(iter(folders.values()))[0].parents[3])
    source = (f"Opamp bench with Tian injection ({'; '.join(sorted(views))}), one run a "
              f"corner, read from {runs}/opamp_CORNER")
    fig.tight_layout(rect=(0, caption(fig, source), 1, 1))
    return fig, source


def loop_figures(path):
    """Phase margin and crossover of each plotted network, from an opamp run's log."""
    names = [f"{network}_{figure}" for network in NETWORKS for figure in ("pm_deg", "ugf_mhz")]
    return dict(zip(names, require(printed_figures(path), names, path)))


#---- Main ---------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(description="Generates the datasheet's PNGs in doc/.")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="model runs of a sign-off (default build/signoff/ns_sar/spec/model)")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNGs (default doc)")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of the wake and opamp runs (default build/plots)")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help=f"plots to make, from {','.join(PLOTS)}")
    parser.add_argument("--wake-corners", default=",".join(WAKE_CORNERS),
                        help="corners of the wake runs")
    parser.add_argument("--loop-corners", default=",".join(LOOP_CORNERS),
                        help="corners of the opamp runs")
    parser.add_argument("--reuse", action="store_true",
                        help="read the wake and opamp runs already in --runs")
    options = parser.parse_args(argv)
    options.only = [name.strip() for name in options.only.split(",") if name.strip()]
    unknown = [name for name in options.only if name not in PLOTS]
    if unknown or not options.only:
        parser.error(f"--only takes names from {','.join(PLOTS)}")
    for name in ("wake_corners", "loop_corners"):
        corners = [corner.strip() for corner in getattr(options, name).split(",") if corner.strip()]
        if not corners or any(not re.fullmatch(r"[a-z][a-z0-9_]*", corner) for corner in corners):
            parser.error(f"--{name.replace('_', '-')} takes corner names with commas between them")
        setattr(options, name, corners)
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    table = limits()
    figures = []

    # model runs of the sign-off, read and checked before any simulation
    if {"spectrum", "sndr_amplitude"} & set(options.only):
        runs = read_model_runs(options.signoff)
        samples = sum(1 for run in runs if run.sample)
        say(f"read {len(runs)} model runs in {shown(options.signoff)} "
            f"({samples} with mismatch, {len(runs) - samples} without)")
        for run in runs:
            model_sndr(run)
        for order in model.ORDERS:
            for corner in sorted({run.corner for run in runs}):
                values = [run.sndr[order] for run in runs if run.corner == corner]
                say(f"model {SNDR_FIGURES[order]} {corner}: {min(values):.3f} to "
                    f"{max(values):.3f} dB over {len(values)} runs")
        picked = worst_runs(runs)
        for order, low in picked.items():
            say(f"worst {SNDR_FIGURES[order]} = {low.sndr[order]:.3f} dB at {low.where}, "
                f"noise seed {low.seed} ({shown(low.folder)})")
        if "spectrum" in options.only:
            figures.append(("spectrum.png", *plot_spectrum(pyplot, picked, table)))
        if "sndr_amplitude" in options.only:
            sweeps = {}
            for order, low in picked.items():
                sweeps[order] = amplitude_sweep(low, order)
                for amplitude, sndr in zip(AMPLITUDES, sweeps[order]):
                    say(f"{low.where} at {amplitude:4d} dBFS: {SNDR_FIGURES[order]} = {sndr:.2f}")
            figures.append(("sndr_amplitude.png",
                            *plot_sndr_amplitude(pyplot, picked, sweeps, table)))

    # bench runs
    jobs = []
    if "wake" in options.only:
        jobs += [("wake", corner) for corner in options.wake_corners]
    if "loop_gain" in options.only:
        jobs += [("opamp", corner) for corner in options.loop_corners]
    folders = bench_runs(jobs, options.runs, options.reuse) if jobs else {}

    if "wake" in options.only:
        wake = {}
        for corner in options.wake_corners:
            folder = folders["wake", corner]
            log = folder / "run.log"
            ramp, ic, worst_us = require(printed_figures(log),
                                         ["time_ramp_us", "time_ic_us", "time_us"], log)
            say(f"wake {corner}: time_us = {worst_us:.3f} "
                f"(supply ramp {ramp:.3f}, nodes at vdd {ic:.3f})")
            wake[corner] = (folder, worst_us)
        figures.append(("wake.png", *plot_wake(pyplot, wake, table)))

    if "loop_gain" in options.only:
        loops = {}
        for corner in options.loop_corners:
            folder = folders["opamp", corner]
            values = loop_figures(folder / "run.log")
            say(f"loop {corner}: " + ", ".join(
                f"{network} {values[network + '_pm_deg']:.1f} deg at "
                f"{values[network + '_ugf_mhz']:.1f} MHz" for network in NETWORKS))
            loops[corner] = (folder, values)
        figures.append(("loop_gain.png", *plot_loop_gain(pyplot, loops, table)))

    # written only once every plot is made, so that a failure leaves the old set
    for name, fig, source in figures:
        save(fig, options.out, name, source)
        pyplot.close(fig)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
