# -----------------------------------------------------------------------------
# codes.py                 Figures of a converter deck's table
# -----------------------------------------------------------------------------

import os
import sys

from ns_sar.conversion import analyse
from ns_sar.waveform import WaveformError, column, read_table

TABLE = "converter.dat"


def figures(path):
    table = read_table(path)
    vdiff = column(table, "vdiff")[0]
    vref = column(table, "vref")[0]
    vdd = column(table, "vdd")[0]
    return analyse(table, vdiff, vref, vdd)


def report(result, out=sys.stdout):
    print("codes: " + " ".join(str(code) for code in result["codes"]), file=out)
    for name in ("alpha", "residue_max_lsb", "mean_error_lsb", "first_error_lsb", "power_uw",
                 "iref_ua"):
        print(f"{name} = {result[name]:.6g}", file=out)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("codes: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        report(figures(os.path.join(folder, TABLE)))
    except WaveformError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
