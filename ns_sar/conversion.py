# -----------------------------------------------------------------------------
# conversion.py            Codes, residue and power of a converter run
# -----------------------------------------------------------------------------

import math

from ns_sar.waveform import (WaveformError, average, column, falling_edges,
                             rising_edges, value_at)

BITS = 10
CODES = 1 << BITS

# Sampling offsets around the sequencer's edges
SETTLED_BEFORE = 20e-9
DOUT_AFTER = 100e-9

# Conversions whose code lies this close to mid-scale do not set alpha
ALPHA_MIN_STEP = 32


def lsb(vref):
    return 2 * vref / CODES


def ideal_code(vdiff, vref):
    return CODES / 2 + vdiff / lsb(vref)


def searched_code(vdiff, vref):
    """Code that the search gives from an empty integrator: it truncates."""
    return math.floor(ideal_code(vdiff, vref))


def dac_voltage(code, vref):
    """Differential DAC level of a code, zero at mid-scale."""
    return (2 * code - CODES) / CODES * vref


def mean_error_lsb(codes, vdiff, vref):
    if not codes:
        raise WaveformError("no codes to average")
    return abs(sum(codes) / len(codes) - ideal_code(vdiff, vref))


def worst_residue_lsb(residues, alpha, vref):
    """Largest top-plate residue, in LSB at the input."""
    if not residues:
        raise WaveformError("no residues")
    if not 0.5 < alpha <= 1.0:
        raise WaveformError(f"alpha {alpha:.4f} is not a plausible charge-sharing ratio")
    return max(abs(residue) for residue in residues) / (alpha * lsb(vref))


def worst_residue_error_lsb(residues, codes, alpha, vdiff, vref):
    """Largest departure of the top-plate residue from the code's own, code - input.

    In the second-order mode the loop lets code - input reach about 2 LSB, so
    the DAC's final step is judged by this departure rather than by the size.
    """
    if not residues or len(residues) != len(codes):
        raise WaveformError("residues and codes do not pair up")
    if not 0.5 < alpha <= 1.0:
        raise WaveformError(f"alpha {alpha:.4f} is not a plausible charge-sharing ratio")
    ideal = ideal_code(vdiff, vref)
    return max(abs(residue / (alpha * lsb(vref)) - (code - ideal))
               for residue, code in zip(residues, codes))


def alpha_from_steps(steps):
    """Mean ratio of top-plate swing to ideal DAC swing over (swing, ideal) pairs."""
    ratios = [swing / ideal for swing, ideal in steps if ideal != 0]
    if not ratios:
        raise WaveformError("no conversion moved the DAC far enough to measure alpha")
    return sum(ratios) / len(ratios)


def _next_after(edges, instant):
    for edge in edges:
        if edge > instant:
            return edge
    raise WaveformError(f"no edge after {instant:.4g} s")


def _last_before(edges, instant):
    earlier = [edge for edge in edges if edge < instant]
    if not earlier:
        raise WaveformError(f"no edge before {instant:.4g} s")
    return earlier[-1]


def read_codes(table, threshold):
    """Codes at each valid strobe, with the strobe times."""
    time = column(table, "time")
    strobes = rising_edges(time, column(table, "valid"), threshold)
    bits = [column(table, f"dout{bit}") for bit in range(BITS)]
    codes = []
    for strobe in strobes:
        instant = strobe + DOUT_AFTER
        if instant > time[-1]:
            break
        codes.append(sum((value_at(time, bits[bit], instant) > threshold) << bit
                         for bit in range(BITS)))
    return strobes[:len(codes)], codes


def release_to_first_code(table, threshold):
    """Time from the last fall of pd to the first valid strobe after it."""
    time = column(table, "time")
    releases = falling_edges(time, column(table, "pd"), threshold)
    if not releases:
        raise WaveformError("pd never falls in the run")
    strobes = rising_edges(time, column(table, "valid"), threshold)
    return _next_after(strobes, releases[-1]) - releases[-1]


def _drawn_ua(current, name):
    # ngspice counts a source's current into its positive node
    if current >= 0:
        raise WaveformError(f"the {name} sinks {current:.4g} A on average")
    return -current * 1e6


def analyse(table, vdiff, vref, vdd, first=3, last=10):
    """Figures of conversions first to last (counted from 1 after reset)."""
    if not 2 <= first <= last:
        raise WaveformError("conversions are counted from 2 so that power has a window")
    threshold = vdd / 2
    time = column(table, "time")
    strobes, codes = read_codes(table, threshold)
    if len(codes) < last:
        raise WaveformError(f"{len(codes)} conversions in the run, {last} needed")

    top = [p - n for p, n in zip(column(table, "topp"), column(table, "topn"))]
    track_falls = falling_edges(time, column(table, "track"), threshold)
    compares = rising_edges(time, column(table, "cmp_clk"), threshold)
    integrates = rising_edges(time, column(table, "integrate"), threshold)

    residues, steps = [], []
    for index in range(first - 1, last):
        strobe, code = strobes[index], codes[index]
        final = value_at(time, top, _next_after(integrates, strobe) - SETTLED_BEFORE)
        trial_edge = _next_after(compares, _last_before(track_falls, strobe))
        trial = value_at(time, top, trial_edge - SETTLED_BEFORE)
        residues.append(final)
        if abs(code - CODES // 2) >= ALPHA_MIN_STEP:
            steps.append((final - trial, dac_voltage(code, vref)))

    alpha = alpha_from_steps(steps)
    kept = codes[first - 1:last]
    window = strobes[first - 2], strobes[last - 1]
    supply = average(time, column(table, "i_vdd"), *window)
    reference = average(time, column(table, "i_ref"), *window)
    return {
        "codes": codes,
        "alpha": alpha,
        "residue_max_lsb": worst_residue_lsb(residues, alpha, vref),
        "residue_error_lsb": worst_residue_error_lsb(residues, kept, alpha, vdiff, vref),
        "mean_error_lsb": mean_error_lsb(kept, vdiff, vref),
        "first_error_lsb": abs(codes[0] - ideal_code(vdiff, vref)),
        "first_search_error_lsb": abs(codes[0] - searched_code(vdiff, vref)),
        "power_uw": _drawn_ua(supply, "supply") * vdd,
        "iref_ua": _drawn_ua(reference, "reference"),
    }
