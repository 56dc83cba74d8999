#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dc.py                    Converter runs at a DC input, then their figures
# -----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar import model  # noqa: E402
from ns_sar.blocks import BlockError, block_parameters, inline, spiceinit  # noqa: E402
from ns_sar.codes import TABLE, figures, report  # noqa: E402
from ns_sar.conversion import ideal_code, release_to_first_code  # noqa: E402
from ns_sar.waveform import WaveformError, column, read_table  # noqa: E402

DECK = ROOT / "benches" / "span.sp"

# Code 637.30: off the half code, so that the mean of eight codes shows a wrong
# k or offset, and both outcomes of the final step still occur
VDIFF = 0.24473

# Second-order run: code 600.30, off the half code so that the mean of eight
# codes can tell a wrong loop from the model's, woken from a settled power-down
VDIFF_ORDER2 = 0.17246
ORDER2 = {"vdiff": VDIFF_ORDER2, "order2": 1, "pd_level": "{vdd}"}

# The agreement row is held at this corner alone, so the model's block runs
# are made here only.
MODEL_CORNER = "typ"
FIRST, LAST = 3, 10


def deck(header, netlist, settings):
    body = inline(DECK)
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest
                     + [f".param {name} = {value}" for name, value in settings.items()] + [""])


def start(header, netlist, folder, settings):
    """One converter run in its own folder; the caller waits for it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "dc.sp").write_text(deck(header, netlist, settings))
    log = open(folder / "dc.log", "w")
    return subprocess.Popen(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(folder, run):
    """Figures of a finished run, or the reason it has none."""
    process, log = run
    process.wait()
    log.close()
    if process.returncode != 0:
        raise BlockError(f"ngspice exited {process.returncode}; see {folder / 'dc.log'}")
    text = (folder / "dc.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if "error" in text.lower() or points is None:
        raise BlockError(f"the run did not finish cleanly; see {folder / 'dc.log'}")
    try:
        result = figures(folder / TABLE)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    result["timepoints"] = int(points.group(1))
    return result


def measured_mean(result):
    return sum(result["codes"][FIRST - 1:LAST]) / (LAST - FIRST + 1)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"dc: {missing} is not set", file=sys.stderr)
        return 2

    # At the model's corner the second-order run and the model's block runs
    # go beside the first-order run
    started = time.process_time()
    blocks = None
    if corner == MODEL_CORNER:
        blocks = ThreadPoolExecutor(max_workers=1).submit(
            block_parameters, header, netlist, folder / "model")
    runs = {}
    try:
        runs["first"] = start(header, netlist, folder, {"vdiff": VDIFF})
        if corner == MODEL_CORNER:
            runs["order2"] = start(header, netlist, folder / "order2", ORDER2)
        first = finish(folder, runs.pop("first"))
        if corner == MODEL_CORNER:
            second = finish(folder / "order2", runs.pop("order2"))
    except BlockError as error:
        for process, log in runs.values():
            process.kill()
            log.close()
        print(f"dc: {error}", file=sys.stderr)
        return 1
    if blocks is not None:
        wait([blocks])
    children = os.times()
    cpu = children.children_user + children.children_system - started

    report(first)
    print(f"first_search_error_lsb = {first['first_search_error_lsb']:.6g}")
    print(f"residue_error_lsb = {first['residue_error_lsb']:.6g}")
    print(f"timepoints = {first['timepoints']}")
    print(f"cpu_s = {cpu:.1f}")
    if corner != MODEL_CORNER:
        return 0

    try:
        table = read_table(folder / "order2" / TABLE)
        lag = release_to_first_code(table, column(table, "vdd")[0] / 2)
    except WaveformError as error:
        print(f"dc: order2: {error}", file=sys.stderr)
        return 1
    print("order2 codes: " + " ".join(str(code) for code in second["codes"]))
    print(f"order2_first_time_us = {lag * 1e6:.4f}")
    print(f"order2_first_error_lsb = {second['first_search_error_lsb']:.6g}")
    print(f"order2_residue_max_lsb = {second['residue_max_lsb']:.6g}")
    print(f"order2_residue_error_lsb = {second['residue_error_lsb']:.6g}")
    print(f"order2_mean_error_lsb = {second['mean_error_lsb']:.6g}")
    print(f"order2_power_uw = {second['power_uw']:.6g}")
    print(f"order2_timepoints = {second['timepoints']}")

    try:
        params = blocks.result()
        loop = model.loop_from_parameters(params, params["temperature"])
        modelled = model.dc_mean(loop, ideal_code(VDIFF, params["vref"]), 0, FIRST, LAST)
        modelled2 = model.dc_mean(loop, ideal_code(VDIFF_ORDER2, params["vref"]), 0, FIRST,
                                  LAST, order=2)
    except (BlockError, model.ModelError) as error:
        print(f"dc: model: {error}", file=sys.stderr)
        return 1
    print(f"model_mean_code = {modelled:.4f}")
    print(f"circuit_mean_code = {measured_mean(first):.4f}")
    print(f"model_gap_lsb = {abs(modelled - measured_mean(first)):.4f}")
    print(f"order2_model_mean_code = {modelled2:.4f}")
    print(f"order2_circuit_mean_code = {measured_mean(second):.4f}")
    print(f"order2_model_gap_lsb = {abs(modelled2 - measured_mean(second)):.4f}")
    print(f"model_cpu_s = {params['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
