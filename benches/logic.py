#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# logic.py                 Sequencer testbench and reset test under Icarus
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "logic" / "sequencer_tb.sv"]
FIGURES = ("checks", "failures", "unknown_outputs", "listed_misses")
SUMMARY = re.compile(r"^summary: checks (\d+) failures (\d+) unknown_outputs (\d+) listed_misses (\d+)$")
LISTED  = re.compile(r"^listed miss: \S")
FAILURE = re.compile(r"^FAIL at ")

# A hung simulator is stopped here; the testbench's own watchdog comes first
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def tally(log):
    """Figures of a testbench log, from its one summary line."""
    lines = log.splitlines()
    found = [SUMMARY.match(line) for line in lines if line.startswith("summary:")]
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    if found[0] is None:
        raise BenchError("the summary line cannot be read")
    counts = dict(zip(FIGURES, (int(number) for number in found[0].groups())))

    if counts["checks"] == 0:
        raise BenchError("the testbench checked nothing")
    if counts["failures"] > counts["checks"]:
        raise BenchError("more failures than checks")
    shown = sum(1 for line in lines if FAILURE.match(line))
    if shown > counts["failures"]:
        raise BenchError(f"{shown} failures shown, {counts['failures']} counted")
    misses = [line for line in lines if LISTED.match(line)]
    if len(misses) != counts["listed_misses"]:
        raise BenchError(f"{len(misses)} listed misses shown, {counts['listed_misses']} counted")
    return counts, misses


def run(folder):
    compiler, simulator = tool("iverilog"), tool("vvp")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"

    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}\n{compiled.stderr}")

    try:
        done = subprocess.run([simulator, "-n", str(image)], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp still running after {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "logic.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {folder / 'logic.log'}")
    if "watchdog" in log:
        raise BenchError(f"the watchdog stopped the testbench; see {folder / 'logic.log'}")
    return (*tally(log), log)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        counts, misses, log = run(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if FAILURE.match(line) or line.startswith("UNKNOWN at "):
            print(line)
    for line in misses:
        print(line)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
