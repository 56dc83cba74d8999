# -----------------------------------------------------------------------------
# model.py                 Behavioural loop of the converter
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"

BITS = 10
CODES = 1 << BITS
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

#---- Test tone -------------------------------------------------------------------
RATE = 128e3
RECORD = 1 << 14
TONE_BIN = 77             # 601.6 Hz; a prime bin, so every sample has its own phase
AMPLITUDE_DBFS = -1.0
BAND = 2e3
SETTLE = 256              # conversions before the record starts
MAIN_LOBE = 4             # bins each side of a tone in the Blackman-Harris window
DC_BINS = 5

#---- Integrator swing ------------------------------------------------------------
VCM = 0.65
SWING_MARGIN = 0.15       # each op-amp output stays this far inside its rails

REQUIRED = ("vref", "vdd", "weights_p", "weights_n", "ctot_p", "ctot_n", "alpha", "gain_g",
            "opamp_gain", "opamp_offset", "comparator_offset", "keep_above", "k",
            "opamp_noise", "comparator_noise")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """The loop in LSB at the converter's input; the held residue I is in LSB too."""

    weights: tuple             # bit 0 first, mean of the P and N arrays
    k: float                   # decision on U - DAC + k I, signed as wired
    pole: float                # integrator leak per conversion
    opamp_offset: float        # charge left on the top plates each integration
    comparator_offset: float   # added to the decision input
    keep_above: bool           # the comparator keeps the trial bit above its trip point
    sampling_noise: float      # rms, each conversion
    integration_noise: float   # rms, each conversion, kT/C and op-amp together
    comparator_noise: float    # rms, each decision
    swing: float               # largest |I| the op-amp output can hold
    overload_run: int          # end codes in a row that clear the integrator


#---- Parameters ------------------------------------------------------------------
def _number(params, name):
    try:
        value = params[name]
    except KeyError:
        raise ModelError(f"parameter {name} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} = {value!r} is not a finite number")
    return float(value)


def _weights(params, name):
    values = params.get(name)
    if not isinstance(values, (list, tuple)) or len(values) != BITS:
        raise ModelError(f"parameter {name} must hold {BITS} bit weights")
    weights = [_number({name: value}, name) for value in values]
    if any(weight <= 0 for weight in weights):
        raise ModelError(f"parameter {name} holds a weight that is not positive")
    return weights


def overload_run(path=SEQUENCER):
    """The sequencer's count of end codes that clears the integrator."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"parameter\s+int\s+OVERLOAD_RUN\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise ModelError(f"{path} sets OVERLOAD_RUN {len(found)} times, expected once")
    return int(found[0])


def lsb(vref):
    return 2 * vref / CODES


def thermal_noise(ctot_p, ctot_n, temperature):
    """Differential kT/C of both arrays, in V rms."""
    kelvin = temperature + ZERO_CELSIUS
    return math.sqrt(BOLTZMANN * kelvin * (1 / ctot_p + 1 / ctot_n))


def integrator_pole(opamp_gain, charge_ratio):
    """Leak of a switched-capacitor integrator whose op-amp has a finite gain.

    charge_ratio is the sampling capacitance over C3. G already carries the
    transfer loss, because it is read from the circuit, so only the leak is kept.
    """
    return (1 + 1 / opamp_gain) / (1 + (1 + charge_ratio) / opamp_gain)


def loop_from_parameters(params, temperature, run=None):
    """A Loop from one block run's parameters (volts, as params.json holds them)."""
    if not isinstance(params, dict):
        raise ModelError("the parameters must be a mapping")
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if not isinstance(params["keep_above"], bool):
        raise ModelError(f"parameter keep_above = {params['keep_above']!r} is not a truth value")
    if not -60 <= temperature <= 150:
        raise ModelError(f"temperature {temperature} C is outside -60..150")

    vref, vdd = _number(params, "vref"), _number(params, "vdd")
    alpha, gain = _number(params, "alpha"), _number(params, "gain_g")
    opamp_gain = _number(params, "opamp_gain")
    ctot_p, ctot_n = _number(params, "ctot_p"), _number(params, "ctot_n")
    if not 0.5 < alpha <= 1:
        raise ModelError(f"alpha {alpha} is not a plausible charge-sharing ratio")
    if vref <= 0 or vdd <= VCM + SWING_MARGIN:
        raise ModelError(f"vref {vref} V or vdd {vdd} V leaves the loop no range")
    if opamp_gain <= 1 or gain == 0 or ctot_p <= 0 or ctot_n <= 0:
        raise ModelError("op-amp gain, G and the array capacitances must be positive")
    for name in ("opamp_noise", "comparator_noise"):
        if _number(params, name) < 0:
            raise ModelError(f"parameter {name} is negative")

    step = lsb(vref)
    at_input = alpha * step
    weights_p, weights_n = _weights(params, "weights_p"), _weights(params, "weights_n")
    kt_c = thermal_noise(ctot_p, ctot_n, temperature) / step
    opamp_noise = _number(params, "opamp_noise") / step
    swing = 2 * min(VCM - SWING_MARGIN, vdd - SWING_MARGIN - VCM)

    return Loop(
        weights=tuple((p + n) / 2 for p, n in zip(weights_p, weights_n)),
        k=_number(params, "k"),
        pole=integrator_pole(opamp_gain, abs(gain) / alpha),
        opamp_offset=_number(params, "opamp_offset") / at_input,
        comparator_offset=-_number(params, "comparator_offset") / at_input,
        keep_above=params["keep_above"],
        sampling_noise=kt_c,
        integration_noise=math.hypot(kt_c, opamp_noise),
        comparator_noise=_number(params, "comparator_noise") / at_input,
        swing=swing / (abs(gain) * step),
        overload_run=overload_run() if run is None else run,
    )


def ideal_loop(k=1.0, **changes):
    """Exact weights, no offset, no noise: the loop of the textbook."""
    values = dict(weights=tuple(float(1 << bit) for bit in range(BITS)), k=k, pole=1.0,
                  opamp_offset=0.0, comparator_offset=0.0, keep_above=True,
                  sampling_noise=0.0, integration_noise=0.0, comparator_noise=0.0,
                  swing=1e9, overload_run=overload_run())
    values.update(changes)
    return Loop(**values)


#---- Conversions -----------------------------------------------------------------
@dataclass
class Record:
    codes: np.ndarray
    held: np.ndarray           # I after each conversion
    clears: int                # integrator clears by the overload rule


def convert(loop, inputs, seed):
    """Codes of a sequence of inputs (LSB, ideal mean code equal to the input).

    Each conversion samples the input, searches with the comparator deciding on
    U - DAC + k I, and integrates the residue U - DAC less the op-amp offset.
    A run of end codes clears C3 in place of an integration, as the sequencer does.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("the inputs must be one finite sequence")
    rng = np.random.default_rng(seed)
    count = len(inputs)
    sampled = inputs + loop.sampling_noise * rng.standard_normal(count)
    integration = loop.integration_noise * rng.standard_normal(count)
    decision_noise = loop.comparator_noise * rng.standard_normal((count, BITS))

    weights = loop.weights
    codes = np.empty(count, dtype=int)
    held_after = np.empty(count)
    held = 0.0
    end_run = 0
    clears = 0
    for n in range(count):
        feedback = loop.k * held + loop.comparator_offset

        # search
        code, level = 0, 0.0
        for bit in range(BITS - 1, -1, -1):
            trial = level + weights[bit]
            above = sampled[n] - trial + feedback + decision_noise[n, bit] > 0
            if above == loop.keep_above:
                code |= 1 << bit
                level = trial
        codes[n] = code

        # overload rule
        end_run = end_run + 1 if code in (0, CODES - 1) else 0
        if end_run == loop.overload_run:
            end_run = 0
            clears += 1
            held = 0.0
        else:
            residue = sampled[n] - level
            held = loop.pole * held + residue - loop.opamp_offset + integration[n]
            held = min(max(held, -loop.swing), loop.swing)
        held_after[n] = held

    return Record(codes, held_after, clears)


def tone(amplitude_dbfs=AMPLITUDE_DBFS, tone_bin=TONE_BIN, record=RECORD, settle=SETTLE):
    """Inputs of a coherent tone about mid-scale, settle conversions first."""
    amplitude = CODES / 2 * 10 ** (amplitude_dbfs / 20)
    n = np.arange(-settle, record)
    return CODES / 2 + amplitude * np.sin(2 * np.pi * tone_bin * n / record)


#---- Spectrum --------------------------------------------------------------------
def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def band_bins(record=RECORD, rate=RATE, band=BAND):
    return int(round(band / rate * record))


def spectrum(codes):
    """Power of each bin of the windowed codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not np.all(np.isfinite(codes)):
        raise ModelError("the codes must be one finite record of 64 or more")
    window = blackman_harris(len(codes))
    return np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2


def sndr_db(codes, tone_bin=TONE_BIN, top_bin=None):
    """Signal over noise and distortion in bins DC_BINS..top_bin.

    The noise of the bins left out (DC and the tone's main lobe) is counted at
    the mean density of the others, so that the figure does not read high.
    """
    power = spectrum(codes)
    top_bin = band_bins(len(codes)) if top_bin is None else top_bin
    lobe = range(tone_bin - MAIN_LOBE, tone_bin + MAIN_LOBE + 1)
    if lobe[0] < DC_BINS or lobe[-1] > top_bin or top_bin >= len(power):
        raise ModelError(f"tone bin {tone_bin} does not fit in bins {DC_BINS}..{top_bin}")
    signal = power[lobe[0]:lobe[-1] + 1].sum()
    others = [index for index in range(DC_BINS, top_bin + 1) if index not in lobe]
    noise = power[others].sum() * top_bin / len(others)
    if not noise > 0:
        raise ModelError("the record holds no noise: it is not a converter's output")
    return 10 * math.log10(signal / noise)


def first_order_sqnr_db(amplitude, oversampling, k=1.0):
    """SQNR of a first-order loop with white quantization error of 1/12 LSB^2.

    In band, (1 - z^-1) / (1 - (1 - k) z^-1) is close to (1 - z^-1) / k.
    """
    ratio = 1 / (2 * oversampling)
    shaped = 4 * ratio - 2 / math.pi * math.sin(2 * math.pi * ratio)
    return 10 * math.log10((amplitude ** 2 / 2) / (shaped / 12 / k ** 2))


#---- Figures of a block run ------------------------------------------------------
def tone_sndr(loop, seed, amplitude_dbfs=AMPLITUDE_DBFS):
    record = convert(loop, tone(amplitude_dbfs), seed)
    return sndr_db(record.codes[SETTLE:]), record


def dc_mean(loop, value, seed, first=3, last=10):
    """Mean code of conversions first..last after a reset, counted from 1."""
    record = convert(loop, np.full(last, float(value)), seed)
    return float(record.codes[first - 1:last].mean())


def write_codes(codes, path):
    Path(path).write_text("".join(f"{code}\n" for code in codes))


def read_codes(path):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError:
        raise ModelError(f"{path} holds a line that is not a code") from None
    if len(codes) == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise ModelError(f"{path} holds no codes or a code outside 0..{CODES - 1}")
    return codes
