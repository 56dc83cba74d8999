#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py                 Block runs, parameters and the model's SNDR
# -----------------------------------------------------------------------------

import math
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

# Bands of the SNDR figures at oversampling ratios 16 and 8
WIDE_BANDS = ((16, 4e3), (8, 8e3))

# Bands of the noise estimates (Hz)
LOW_BAND = (0.1, 10.0)
SIGNAL_BAND = (0.1, model.BAND)

# Printed name, parameter and scale; params.json keeps volts and ratios
FIGURES = (
    ("inl_p_lsb", "inl_p_lsb", 1), ("inl_n_lsb", "inl_n_lsb", 1),
    ("dnl_p_lsb", "dnl_p_lsb", 1), ("dnl_n_lsb", "dnl_n_lsb", 1),
    ("inl_lsb", "inl_lsb", 1), ("dnl_lsb", "dnl_lsb", 1),
    ("alpha", "alpha", 1), ("alpha_p", "alpha_p", 1), ("alpha_n", "alpha_n", 1),
    ("gain_g", "gain_g", 1), ("gm_ratio", "gm_ratio", 1),
    ("opamp_gain_db", "opamp_gain_db", 1), ("opamp_offset_mv", "opamp_offset", 1e3),
    ("opamp_offset_crossed_mv", "opamp_offset_crossed", 1e3),
    ("offset_residual_lsb", "offset_residual", 1), ("opamp_swing_v", "opamp_swing", 1),
    ("comparator_offset_mv", "comparator_offset", 1e3),
    ("pair2_cancel_mv", "pair2_cancel", 1e3),
    ("k", "k", 1),
    ("opamp_noise_uv", "opamp_noise", 1e6), ("comparator_noise_uv", "comparator_noise", 1e6),
    ("opamp_flicker_corner_hz", "opamp_flicker_corner", 1),
    ("g_a", "g_a", 1), ("g_b", "g_b", 1),
    ("hold_droop_a", "hold_droop_a", 1), ("hold_droop_b", "hold_droop_b", 1),
    ("c_a", "c_a", 1), ("c_b", "c_b", 1),
    ("cpu_s", "cpu_s", 1),
)


def noise_seed(text):
    """Seed of the loop's noise: the sample's own, or 0 for the run without mismatch."""
    return int(text) if text.strip() else 0


def peak_mv(record, result):
    """Largest |outp - outn| at pair 2 during the searches of a run."""
    step = model.lsb(result["vref"])
    return float(abs(record.decided).max()) * abs(result["gain_g"]) * step * 1e3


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
    print(f"g = {model.farther_from_one(result['g_a'], result['g_b']):.6g}")
    print(f"c_mean = {(result['c_a'] + result['c_b']) / 2:.6g}")
    print(f"opamp_flicker_1hz_uv = {math.sqrt(result['opamp_flicker']) * 1e6:.4g}")

    try:
        loop = model.loop_from_parameters(result, result["temperature"])
        sndr, record = model.tone_sndr(loop, seed)
        sndr2, record2 = model.tone_sndr(loop, seed, order=2)
        wide = {(order, ratio): model.sndr_db(run.codes[model.SETTLE:],
                                              top_bin=model.band_bins(band=band))
                for order, run in ((1, record), (2, record2)) for ratio, band in WIDE_BANDS}
        offset = model.dc_mean(loop, OFFSET_INPUT, seed, *OFFSET_WINDOW) - OFFSET_INPUT
        offset2 = model.dc_mean(loop, OFFSET_INPUT, seed, *OFFSET_WINDOW, order=2) - OFFSET_INPUT
        recovery = {order: model.burst_recovery(loop, result["vref"], seed, order)
                    for order in model.ORDERS}
        step = model.lsb(result["vref"])
        noise = {(order, band): model.input_noise(loop, *band, order=order) * step * 1e6
                 for order in model.ORDERS for band in (LOW_BAND, SIGNAL_BAND)}
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model.write_codes(record.codes, folder / "codes.txt")
    model.write_codes(record2.codes, folder / "codes2.txt")
    model.write_codes(recovery[1][1].codes, folder / "burst_codes.txt")
    model.write_codes(recovery[2][1].codes, folder / "burst_codes2.txt")

    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr2_db = {sndr2:.3f}")
    for order, prefix in ((1, "sndr"), (2, "sndr2")):
        for ratio, _ in WIDE_BANDS:
            print(f"{prefix}_osr{ratio}_db = {wide[order, ratio]:.3f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"offset2_lsb = {offset2:.4f}")
    print(f"loop_clears = {record.clears}")
    print(f"loop_clears2 = {record2.clears}")
    print(f"recovery = {recovery[1][0]}")
    print(f"recovery2 = {recovery[2][0]}")
    print(f"pair2_peak_mv = {peak_mv(record, result):.2f}")
    print(f"pair2_peak2_mv = {peak_mv(record2, result):.2f}")
    for order, prefix in ((1, "noise"), (2, "noise2")):
        print(f"{prefix}_0p1_10hz_uv = {noise[order, LOW_BAND]:.3g}")
        print(f"{prefix}_band_uv = {noise[order, SIGNAL_BAND]:.3g}")
    print(f"model: {NOISE_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
