#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py                 Block runs, parameters and the model's SNDR
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ns_sar import model  # noqa: E402
from ns_sar.blocks import NOISE_NOTE, BlockError, block_parameters, write_parameters  # noqa: E402

# DC input of the offset figure, and the conversions it averages after a reset
OFFSET_INPUT = 637.5
OFFSET_WINDOW = (33, 96)

# Printed name, parameter and scale; params.json keeps volts and ratios
FIGURES = (
    ("inl_p_lsb", "inl_p_lsb", 1), ("inl_n_lsb", "inl_n_lsb", 1),
    ("dnl_p_lsb", "dnl_p_lsb", 1), ("dnl_n_lsb", "dnl_n_lsb", 1),
    ("inl_lsb", "inl_lsb", 1), ("dnl_lsb", "dnl_lsb", 1),
    ("alpha", "alpha", 1), ("alpha_p", "alpha_p", 1), ("alpha_n", "alpha_n", 1),
    ("gain_g", "gain_g", 1), ("gm_ratio", "gm_ratio", 1),
    ("opamp_gain_db", "opamp_gain_db", 1), ("opamp_offset_mv", "opamp_offset", 1e3),
    ("comparator_offset_mv", "comparator_offset", 1e3),
    ("pair2_cancel_mv", "pair2_cancel", 1e3),
    ("k", "k", 1),
    ("opamp_noise_uv", "opamp_noise", 1e6), ("comparator_noise_uv", "comparator_noise", 1e6),
    ("cpu_s", "cpu_s", 1),
)


def noise_seed(text):
    """Seed of the loop's noise: the sample's own, or 0 for the run without mismatch."""
    return int(text) if text.strip() else 0


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = noise_seed(os.environ["SIGNOFF_SEED"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"model: SIGNOFF_SEED = {os.environ['SIGNOFF_SEED']!r} is not a whole number",
              file=sys.stderr)
        return 2

    try:
        result = block_parameters(header, netlist, folder)
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result["noise_seed"] = seed
    write_parameters(result, folder / "params.json")
    for name, key, scale in FIGURES:
        print(f"{name} = {result[key] * scale:.6g}")
    print(f"model: {NOISE_NOTE}")

    try:
        loop = model.loop_from_parameters(result, result["temperature"])
        sndr, record = model.tone_sndr(loop, seed)
        offset = model.dc_mean(loop, OFFSET_INPUT, seed, *OFFSET_WINDOW) - OFFSET_INPUT
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model.write_codes(record.codes, folder / "codes.txt")

    print(f"sndr_db = {sndr:.3f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"loop_clears = {record.clears}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
