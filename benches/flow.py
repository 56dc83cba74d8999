#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py                  Sequencer through the ORFS flow, then its slack
# -----------------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar.timing import (ReportError, corner_slacks, log_count,  # noqa: E402
                           read_route_violations, read_text, worst)

DESIGN = ROOT / "benches" / "flow"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_MINUTES = 20
STA_MINUTES = 5
VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES",
             "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


def run(command, log, cwd, minutes, env=None):
    """Run a command into its log; a failure or a time-out raises."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes; see {log}") from None
    if status != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"{command[0]} exited {status}; see {log}\n{tail}")


def make_environment():
    """The environment without the flags of any make that started this bench."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def flow_variables(make, folder):
    """Paths that the flow derives from the design's configuration."""
    log = folder / "variables.log"
    run(make + [f"print-{name}" for name in VARIABLES], log, folder, 2, make_environment())
    found = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in VARIABLES:
            found[name] = value.strip()
    for name in VARIABLES:
        if not found.get(name):
            raise FlowError(f"the flow gives no {name}")
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"):
        for path in found[name].split():
            if not Path(path).is_file():
                raise FlowError(f"{name} names a missing file {path}")
    return found


def time_corner(corner, variables, folder):
    results = Path(variables["RESULTS_DIR"])
    log = folder / f"timing_{corner}.log"
    env = dict(os.environ,
               FLOW_ODB=str(results / "5_route.odb"),
               FLOW_LIB=variables[f"{corner.upper()}_LIB_FILES"],
               FLOW_SDC=str(DESIGN / "constraint.sdc"),
               FLOW_RCX=variables["RCX_RULES"],
               FLOW_SPEF=str(folder / f"{corner}.spef"),
               FLOW_CORNER=corner)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "corner.tcl")],
        log, folder, STA_MINUTES, env)
    return read_text(log)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    started = time.monotonic()

    # Every run starts from an empty work area, because make would keep stale results
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    make = ["make", "-f", str(flow_home / "Makefile"), "--no-print-directory",
            f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    try:
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile in {flow_home}")
        variables = flow_variables(make, folder)

        run(make + ["route"], folder / "flow.log", folder, FLOW_MINUTES, make_environment())

        violations = read_route_violations(
            Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
            Path(variables["LOG_DIR"]) / "5_2_route.json")

        slacks = {}
        cells = set()
        electrical = {}
        for corner in CORNERS:
            text = time_corner(corner, variables, folder)
            try:
                slacks[corner] = corner_slacks(text)
                cells.add(log_count(text, "cells"))
                electrical[corner] = log_count(text, "electrical")
            except ReportError as error:
                raise ReportError(f"{corner}: {error}") from None
        if len(cells) != 1:
            raise ReportError("the corners count different cells")
        least = worst(slacks)
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    children = os.times()
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {least['setup']:.4f}")
    print(f"hold_slack_ns = {least['hold']:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    for corner in CORNERS:
        print(f"electrical_violations_{corner} = {electrical[corner]}")
    print(f"cells = {cells.pop()}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
