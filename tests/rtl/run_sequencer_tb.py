#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# run_sequencer_tb.py      Compiles and runs the sequencer testbench
#-------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", HERE / "sequencer_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def tally(log):
    """Passed and failed counts from the one summary line of a log."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    passed, failed = (int(number) for number in found[0])
    if passed == 0:
        raise BenchError("the testbench checked nothing")
    return passed, failed


def run(build):
    compiler, simulator = tool("iverilog"), tool("vvp")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "sequencer_tb.vvp"

    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}\n{compiled.stderr}")

    done = subprocess.run([simulator, "-n", str(image)],
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}\n{log}")
    return (*tally(log), log)


def main():
    build = ROOT / "build" / "rtl"
    try:
        passed, failed, log = run(build)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(log, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
