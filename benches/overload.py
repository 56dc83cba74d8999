#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# overload.py              Converter and model through an over-range burst
# -----------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar import conversion, model  # noqa: E402
from ns_sar.blocks import BlockError, inline, spiceinit  # noqa: E402
from ns_sar.conversion import ideal_code, read_codes  # noqa: E402
from ns_sar.parameters import ParameterError, figure, read_figures  # noqa: E402
from ns_sar.waveform import (WaveformError, column, falling_edges, read_table,  # noqa: E402
                             rising_edges, value_at)

DECK = ROOT / "benches" / "overload.sp"
TABLE = "overload.dat"

#---- Run plan ------------------------------------------------------------------
PERIOD = 488.28125e-9
CYCLES = 16
# Start of the first conversion after the release of rst_n at 3 us, on the
# 29th rising clock edge. The input steps at STEP_CYCLE of a conversion, so
# that an error of a few cycles here still leaves each step between two
# samplings; analyse() checks that.
FIRST_START = 29 * PERIOD
STEP_CYCLE = 8
TSTEP = 20e-9

VDIFF = 0.17246           # code 600.30
BEFORE = 6
AFTER = 20
FIRST_MEAN = 3            # first conversion of the mean before the burst, counted from 1
MODES = {1: "first order", 2: "second order"}
CORNERS = ("typ", "slow_cold", "fast_hot")

# Sampling offsets around the sequencer's edges
SETTLED_BEFORE = 20e-9
# Largest change of the input source while a conversion tracks
INPUT_TOLERANCE = 1e-3

CONTROL = """
.control
save v(track) v(integrate) v(valid) v(ovr) v(vinp_src) v(vinn_src) v(xana.outp) v(xana.outn)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(level_vref) v(level_vdd)
tran {tstep!r} {stop!r}
rusage totiter traniter tranpoints trantime
let vdiff = v(vinp_src) - v(vinn_src)
let outp = v(xana.outp)
let outn = v(xana.outn)
let vref = v(level_vref)
let vdd = v(level_vdd)
set wr_singlescale
set wr_vecnames
wrdata {table} track integrate valid ovr vdiff outp outn dout9 dout8 dout7 dout6 dout5
+ dout4 dout3 dout2 dout1 dout0 vref vdd
.endc
"""


class OverloadError(RuntimeError):
    pass


#---- Plan and deck -------------------------------------------------------------
def schedule(before, after, first=FIRST_START):
    """Instants of the burst's start and end, and the run's end."""
    if before < FIRST_MEAN or after < 1:
        raise OverloadError(f"the run needs {FIRST_MEAN} or more conversions before the burst "
                            "and one or more after it")
    frame = CYCLES * PERIOD
    start = first + (before - 1) * frame + STEP_CYCLE * PERIOD
    back = start + model.BURST_LENGTH * frame
    stop = first + (before + model.BURST_LENGTH + after) * frame + PERIOD
    return start, back, stop


def deck(header, cells, settings, stop):
    body = inline(DECK)
    control = CONTROL.format(tstep=TSTEP, stop=stop, table=TABLE)
    return "\n".join([body[0], f".include {header}", f".include {cells}"] + body[1:]
                     + [f".param {name} = {value!r}" for name, value in settings.items()]
                     + [control, ".end", ""])


def burst_inputs(vref, before, after, vdiff=VDIFF, burst=model.BURST):
    """The inputs of the converter run in LSB, one per conversion, for the model."""
    level, high = ideal_code(vdiff, vref), ideal_code(burst, vref)
    return ([level] * before + [high] * model.BURST_LENGTH + [level] * after)


#---- Converter run -------------------------------------------------------------
def analyse(table, count, before):
    """Code and output common mode at the end of the integration of each conversion.

    Each conversion's input is read from the source when its tracking ends,
    and must not move while it tracks; the burst must fall on exactly the
    conversions after the first before.
    """
    time = column(table, "time")
    threshold = column(table, "vdd")[0] / 2
    strobes, codes = read_codes(table, threshold)
    if len(codes) < count:
        raise OverloadError(f"{len(codes)} conversions in the run, {count} needed")
    strobes, codes = strobes[:count], codes[:count]

    vdiff = column(table, "vdiff")
    rises = rising_edges(time, column(table, "track"), threshold)
    falls = falling_edges(time, column(table, "track"), threshold)
    ends = falling_edges(time, column(table, "integrate"), threshold)
    common = [(p + n) / 2 for p, n in zip(column(table, "outp"), column(table, "outn"))]
    rows = []
    for index, (strobe, code) in enumerate(zip(strobes, codes)):
        fall = last_before(falls, strobe)
        rise = last_before(rises, fall)
        sampled = value_at(time, vdiff, fall)
        if abs(value_at(time, vdiff, rise) - sampled) > INPUT_TOLERANCE:
            raise OverloadError(f"the input moved while conversion {index + 1} tracked")
        end = next_after(ends, strobe)
        rows.append({"input": sampled, "code": code,
                     "common": value_at(time, common, end - SETTLED_BEFORE)})

    middle = (min(row["input"] for row in rows) + max(row["input"] for row in rows)) / 2
    burst = [index for index, row in enumerate(rows) if row["input"] > middle]
    expected = list(range(before, before + model.BURST_LENGTH))
    if burst != expected:
        raise OverloadError(f"the burst fell on conversions {[index + 1 for index in burst]}, "
                            f"not {[index + 1 for index in expected]}")
    return rows


def last_before(edges, instant):
    try:
        return conversion._last_before(edges, instant)
    except WaveformError as error:
        raise OverloadError(str(error)) from None


def next_after(edges, instant):
    try:
        return conversion._next_after(edges, instant)
    except WaveformError as error:
        raise OverloadError(f"{error}: the run ends too early") from None


def recovery(codes, before):
    """Recovery after the burst against the mean of the codes before it."""
    if len(codes) < before + model.BURST_LENGTH + model.RECOVERY_RUN:
        raise OverloadError(f"{len(codes) - before - model.BURST_LENGTH} conversions after "
                            f"the burst, {model.RECOVERY_RUN} or more needed for a recovery")
    settled = codes[FIRST_MEAN - 1:before]
    steady = sum(settled) / len(settled)
    try:
        return model.recovery(codes[before + model.BURST_LENGTH:], steady)
    except model.ModelError as error:
        raise OverloadError(str(error)) from None


def recovery_text(found, after):
    if found > after - model.RECOVERY_RUN:
        return f"more than {after - model.RECOVERY_RUN}"
    return str(found)


#---- Model ----------------------------------------------------------------------
def model_folder(models, corner):
    return Path(models) / f"model_{corner}" / "spec" / "model" / corner


def model_run(folder):
    """Parameters and printed recoveries of a model run without mismatch."""
    try:
        params = json.loads((folder / "params.json").read_text())
        printed = read_figures(folder / "command.log")
        bench = {order: int(figure(printed, name))
                 for order, name in ((1, "recovery"), (2, "recovery2"))}
    except (OSError, ValueError, ParameterError) as error:
        raise OverloadError(f"{folder}: no complete model run ({error})") from None
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise OverloadError(f"{folder} holds no {name}")
    return params, bench


def model_codes(params, inputs, order):
    try:
        loop = model.loop_from_parameters(params, params["temperature"])
        return [int(code) for code in model.convert(loop, inputs, 0, order).codes]
    except (KeyError, model.ModelError) as error:
        raise OverloadError(f"model: {error}") from None


#---- Summary -------------------------------------------------------------------
def section(corner, order, rows, modelled, before, bench):
    """Text of one run beside the model, and the two recoveries as text.

    A run too short for a recovery is tabled all the same, and its recovery
    is the reason.
    """
    after = len(rows) - before - model.BURST_LENGTH
    try:
        circuit = recovery_text(recovery([row["code"] for row in rows], before), after)
        predicted = recovery_text(recovery(modelled, before), after)
    except OverloadError as error:
        circuit = predicted = f"not measured ({error})"
    lines = [f"{corner}, {MODES[order]}",
             f"recovery: converter {circuit}, model {predicted} "
             f"(model bench, long record: {bench[order]})",
             f"{'conversion':>10}  {'vdiff_v':>8}  {'code':>5}  {'model':>5}  {'cm_mv':>7}"]
    for index, (row, code) in enumerate(zip(rows, modelled)):
        lines.append(f"{index + 1:>10}  {row['input']:>8.5f}  {row['code']:>5}  {code:>5}  "
                     f"{row['common'] * 1e3:>7.1f}")
    return "\n".join(lines) + "\n", circuit, predicted


#---- Runs ----------------------------------------------------------------------
def start(folder, header, cells, settings, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "overload.sp").write_text(deck(header, cells, settings, stop))
    log = open(folder / "overload.log", "w")
    return subprocess.Popen(["ngspice", "-b", "overload.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finished(folder):
    """True where a converter run's log shows that its transient ran to its end."""
    log = folder / "overload.log"
    return (folder / TABLE).is_file() and log.is_file() and \
        "Transient analysis time" in log.read_text(errors="replace")


def logged_cpu(folder):
    """Analysis CPU seconds that a finished run's ngspice log gives."""
    match = re.search(r"Transient analysis time\s*=\s*(\S+)",
                      (folder / "overload.log").read_text(errors="replace"))
    if not match:
        raise OverloadError(f"{folder / 'overload.log'} gives no analysis time")
    return float(match.group(1))


def run_all(jobs, limit):
    """Every converter run, limit at a time; CPU seconds of each by its key."""
    waiting = list(jobs)
    running = {}
    cpu = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < limit:
            key, folder, arguments = waiting.pop(0)
            process, log = start(folder, *arguments)
            running[process.pid] = (key, folder, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        key, folder, log = running.pop(pid)
        log.close()
        cpu[key] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(f"{key}: ngspice exited {os.waitstatus_to_exitcode(status)}; "
                          f"see {folder / 'overload.log'}")
    return cpu, failed


def main():
    parser = argparse.ArgumentParser(description="converter and model through an over-range "
                                                 "burst and back")
    parser.add_argument("--out", default=str(ROOT / "build" / "overload"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--orders", nargs="+", type=int, default=list(MODES))
    parser.add_argument("--before", type=int, default=BEFORE)
    parser.add_argument("--after", type=int, default=AFTER)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="keep the converter runs whose log shows a finished transient")
    options = parser.parse_args()
    out = Path(options.out).resolve()

    try:
        if any(order not in MODES for order in options.orders):
            raise OverloadError(f"orders must be among {list(MODES)}")
        start_time, back, stop = schedule(options.before, options.after)
        runs = {corner: model_run(model_folder(out, corner)) for corner in options.corners}
    except OverloadError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    jobs = []
    for corner in options.corners:
        folder = model_folder(out, corner)
        for order in options.orders:
            settings = {"vdiff": VDIFF, "vburst": model.BURST, "t_burst": start_time,
                        "t_back": back, "order2": order - 1}
            jobs.append(((corner, order), out / f"{corner}_order{order}",
                         (folder / "header.spice", folder / "cells.spice", settings, stop)))
    pending = [job for job in jobs if not (options.reuse and finished(job[1]))]
    cpu, failed = run_all(pending, max(1, options.jobs))
    for line in failed:
        print(f"overload: {line}", file=sys.stderr)

    count = options.before + model.BURST_LENGTH + options.after
    text = []
    broken = bool(failed)
    for key, folder, _ in jobs:
        corner, order = key
        if any(line.startswith(f"{key}:") for line in failed):
            continue
        params, bench = runs[corner]
        try:
            table = read_table(folder / TABLE)
            rows = analyse(table, count, options.before)
            modelled = model_codes(params, burst_inputs(params["vref"], options.before,
                                                        options.after), order)
            block, circuit, predicted = section(corner, order, rows, modelled, options.before,
                                                bench)
        except (OverloadError, WaveformError, BlockError) as error:
            print(f"overload: {corner}, {MODES[order]}: {error}", file=sys.stderr)
            broken = True
            continue
        seconds = cpu[key] if key in cpu else logged_cpu(folder)
        text.append(block + f"cpu_s: {seconds:.0f}\n")
        print(f"{corner} order{order}: recovery {circuit}, model {predicted}, "
              f"cpu {seconds:.0f} s")
        broken = broken or circuit.startswith("not measured")
    (out / "summary.txt").write_text("\n".join(text))
    print(f"overload: summary in {out / 'summary.txt'}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
