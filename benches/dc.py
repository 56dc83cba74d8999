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

from ns_sar.codes import TABLE, figures, report  # noqa: E402
from ns_sar.waveform import WaveformError  # noqa: E402

DECK = ROOT / "benches" / "span.sp"

# Code 637.5: both outcomes of the final step occur
VDIFF = 0.24512

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """The deck with every .include under the project written out in place."""
    if path in seen:
        raise RuntimeError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match and match.group(1).startswith(str(ROOT)):
            lines += inline(Path(match.group(1)), seen + (path,))
        else:
            lines.append(line)
    return lines


def deck(header, netlist):
    body = inline(DECK)
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest
                     + [f".param vdiff = {VDIFF}", ""])


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        if not (models / name).is_file():
            raise RuntimeError(f"no model library {models / name}")
        lines.append(f"osdi {models / name}")
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"dc: {missing} is not set", file=sys.stderr)
        return 2

    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "dc.sp").write_text(deck(header, netlist))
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
        report(figures(folder / TABLE))
    except WaveformError as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    print(f"timepoints = {points.group(1)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
