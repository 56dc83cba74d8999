#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dc.py                    Converter at code 637.5, then its figures
# -----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar import model  # noqa: E402
from ns_sar.blocks import BlockError, block_parameters, inline, spiceinit  # noqa: E402
from ns_sar.codes import TABLE, figures, report  # noqa: E402
from ns_sar.conversion import ideal_code  # noqa: E402
from ns_sar.waveform import WaveformError  # noqa: E402

DECK = ROOT / "benches" / "span.sp"

# Code 637.5: both outcomes of the final step occur
VDIFF = 0.24512

# The agreement row is held at this corner alone, so the model's block runs
# are made here only.
MODEL_CORNER = "typ"
FIRST, LAST = 3, 10


def deck(header, netlist):
    body = inline(DECK)
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest
                     + [f".param vdiff = {VDIFF}", ""])


def agreement(header, netlist, folder, result, seed):
    """Mean of the model's codes over the same conversions, and its gap to the circuit's."""
    params = block_parameters(header, netlist, folder / "model")
    loop = model.loop_from_parameters(params, params["temperature"])
    value = ideal_code(VDIFF, params["vref"])
    modelled = model.dc_mean(loop, value, seed, FIRST, LAST)
    measured = sum(result["codes"][FIRST - 1:LAST]) / (LAST - FIRST + 1)
    return modelled, measured, params["cpu_s"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"dc: {missing} is not set", file=sys.stderr)
        return 2

    try:
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "dc.sp").write_text(deck(header, netlist))
    except BlockError as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    started = time.process_time()
    with open(folder / "dc.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    children = os.times()
    cpu = children.children_user + children.children_system - started
    if run.returncode != 0:
        print(f"dc: ngspice exited {run.returncode}; see {folder / 'dc.log'}", file=sys.stderr)
        return 1

    text = (folder / "dc.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if "error" in text.lower() or points is None:
        print(f"dc: the run did not finish cleanly; see {folder / 'dc.log'}", file=sys.stderr)
        return 1
    try:
        result = figures(folder / TABLE)
    except WaveformError as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    report(result)
    print(f"timepoints = {points.group(1)}")
    print(f"cpu_s = {cpu:.1f}")

    if corner != MODEL_CORNER:
        return 0
    try:
        modelled, measured, model_cpu = agreement(header, netlist, folder, result, seed=0)
    except (BlockError, model.ModelError) as error:
        print(f"dc: model: {error}", file=sys.stderr)
        return 1
    print(f"model_mean_code = {modelled:.4f}")
    print(f"circuit_mean_code = {measured:.4f}")
    print(f"model_gap_lsb = {abs(modelled - measured):.4f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
