# -----------------------------------------------------------------------------
# model.py                 Behavioural loop of the converter
# -----------------------------------------------------------------------------

import bisect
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

#---- Overload burst --------------------------------------------------------------
BURST = 1.1               # V differential, above full scale
BURST_LENGTH = 4
RECOVERY_INPUT = 600.30   # code, off the half code
RECOVERY_BEFORE = 64      # conversions at the input before the burst
RECOVERY_AFTER = 256
RECOVERY_STEADY = 128     # conversions after the burst before the steady mean is taken
RECOVERY_RUN = 8
RECOVERY_BAND = 1.0       # LSB about the steady mean
# The second-order loop's steady codes at 600.30 span 599 to 602, about 30% of
# them outside 1 LSB of the mean, so its run is judged within 2 LSB
RECOVERY_BANDS = {1: RECOVERY_BAND, 2: 2.0}

REQUIRED = ("vref", "vdd", "weights_p", "weights_n", "ctot_p", "ctot_n", "alpha", "gain_g",
            "opamp_gain", "opamp_offset", "opamp_swing", "comparator_offset", "keep_above", "k",
            "pair2_levels", "pair2_transfer", "opamp_noise", "opamp_flicker",
            "comparator_noise", "g_a", "g_b", "c_a", "c_b")
ORDERS = (1, 2)
TRANSFER_POINTS = 3       # fewest points of the pair-2 table


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """The loop in LSB at the converter's input; the held residue I is in LSB too."""

    weights: tuple                 # bit 0 first, mean of the P and N arrays
    k: float                       # small-signal decision on U - DAC + k I, signed as wired
    pole: float                    # integrator leak per conversion
    opamp_offset: float            # charge left on the top plates each integration
    comparator_offset: float       # added to the decision input
    keep_above: bool               # the comparator keeps the trial bit above its trip point
    sampling_noise: float          # rms, each conversion
    integration_noise: float       # rms, each conversion, kT/C and op-amp together
    comparator_noise: float        # rms, each decision
    swing: float                   # largest |I| the op-amp output can hold
    overload_run: int              # end codes in a row that clear the integrator
    gains: tuple = (1.0, 1.0)      # g of held capacitors a and b
    decays: tuple = (1.0, 1.0)     # c of held capacitors a and b
    transfer_ratio: float = 0.0    # offset of a transfer per g, over an integration's
    flicker: float = 0.0           # op-amp 1/f density times frequency, LSB^2
    pair2: tuple = ()              # (I, pair-2 term) points in LSB, in place of k I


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


def _table(params, name):
    values = params.get(name)
    if not isinstance(values, (list, tuple)) or len(values) < TRANSFER_POINTS:
        raise ModelError(f"parameter {name} must hold {TRANSFER_POINTS} or more values")
    return [_number({name: value}, name) for value in values]


def pair2_transfer(levels, worth, gain, alpha, step):
    """The pair-2 term of a decision against I, both in LSB at the input.

    levels are pair-2 inputs (outp - outn) and worth the pair-1 voltage that
    each is worth, so I = level / (G step) and the term is worth / (alpha step),
    as k I is G / alpha times gm2 / gm1 times I.
    """
    if len(levels) != len(worth):
        raise ModelError(f"{len(levels)} pair-2 levels against {len(worth)} transfer values")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ModelError("the pair-2 levels of the transfer do not rise")
    if gain == 0 or alpha <= 0 or step <= 0:
        raise ModelError("the transfer needs a G, alpha and LSB that refer it")
    points = sorted((level / (gain * step), value / (alpha * step))
                    for level, value in zip(levels, worth))
    return tuple(point for point, _ in points), tuple(value for _, value in points)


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
    """A Loop from one block run's parameters (volts, as params.json holds them).

    A transfer leaves the op-amp offset on the held capacitor's plate at the
    summing node, which adds g / (1 - 1/A) of it at the integrator output.
    Referred to the input through G, that is transfer_ratio * g times the
    offset that an integration leaves.
    """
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
    if vref <= 0 or vdd <= 0:
        raise ModelError(f"vref {vref} V or vdd {vdd} V leaves the loop no range")
    swing = _number(params, "opamp_swing")
    if not 0 < swing <= 2 * vdd:
        raise ModelError(f"op-amp swing {swing} V is not an output between the supplies")
    if opamp_gain <= 1 or gain == 0 or ctot_p <= 0 or ctot_n <= 0:
        raise ModelError("op-amp gain, G and the array capacitances must be positive")
    for name in ("opamp_noise", "opamp_flicker", "comparator_noise"):
        if _number(params, name) < 0:
            raise ModelError(f"parameter {name} is negative")
    gains = tuple(_number(params, name) for name in ("g_a", "g_b"))
    decays = tuple(_number(params, name) for name in ("c_a", "c_b"))
    # Any positive g is a circuit: one far above 1 (C3 little larger than H)
    # is a fault that the rows on g must show, so the loop is still stepped
    if not all(value > 0 for value in gains):
        raise ModelError(f"held-capacitor gains {gains} are not all positive")
    if not all(0.5 < value < 2 for value in decays):
        raise ModelError(f"held-capacitor decays {decays} are not plausible")

    step = lsb(vref)
    at_input = alpha * step
    weights_p, weights_n = _weights(params, "weights_p"), _weights(params, "weights_n")
    kt_c = thermal_noise(ctot_p, ctot_n, temperature) / step
    opamp_noise = _number(params, "opamp_noise") / step
    pair2 = pair2_transfer(_table(params, "pair2_levels"), _table(params, "pair2_transfer"),
                           gain, alpha, step)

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
        gains=gains,
        decays=decays,
        transfer_ratio=alpha / (gain * (1 - 1 / opamp_gain)),
        flicker=_number(params, "opamp_flicker") / step ** 2,
        pair2=pair2,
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
    held: np.ndarray           # S, the integrator output after each conversion
    decided: np.ndarray        # F, the integrator output during each search
    clears: int                # integrator clears by the overload rule


def flicker_noise(coefficient, count, rng, rate=RATE):
    """A sequence whose one-sided density is coefficient / f, DC left out.

    White noise is shaped bin by bin, so the sequence repeats with the record.
    """
    if coefficient < 0 or count < 2:
        raise ModelError("a 1/f sequence needs a coefficient of 0 or more and two samples")
    bins = count // 2 + 1
    frequency = np.arange(bins) * rate / count
    density = np.zeros(bins)
    density[1:] = coefficient / frequency[1:]
    spectrum = np.sqrt(density * rate * count / 4) * (rng.standard_normal(bins)
                                                      + 1j * rng.standard_normal(bins))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)


def pair2_term(loop, state):
    """The decision's pair-2 term at integrator output state, both in LSB.

    Beyond the table the term holds its end value, as a pair steered through does.
    """
    if not loop.pair2:
        return loop.k * state
    points, worth = loop.pair2
    if state <= points[0]:
        return worth[0]
    if state >= points[-1]:
        return worth[-1]
    index = bisect.bisect_right(points, state)
    share = (state - points[index - 1]) / (points[index] - points[index - 1])
    return worth[index - 1] + share * (worth[index] - worth[index - 1])


def clip(value, limit):
    return min(max(value, -limit), limit)


def convert(loop, inputs, seed, order=1):
    """Codes of a sequence of inputs (LSB, ideal mean code equal to the input).

    Each conversion samples the input, searches with the comparator deciding on
    U - DAC + k F (the tabulated pair-2 term in place of k F where the loop
    has one), and integrates the residue U - DAC less the op-amp offset,
    S = F + residue. In first order F is the last S. In second order the held
    capacitor of the turn (a in the first conversion, then b, a, ...) first
    gives F = S + g (S - c S'), S' being the S that it copied two conversions
    before, less g times its share of the op-amp offset, and then copies this
    conversion's S.
    A run of end codes clears C3 and both held capacitors in place of an
    integration, as the sequencer does.
    """
    if order not in ORDERS:
        raise ModelError(f"order {order!r} is not one of {ORDERS}")
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("the inputs must be one finite sequence")
    rng = np.random.default_rng(seed)
    count = len(inputs)
    sampled = inputs + loop.sampling_noise * rng.standard_normal(count)
    integration = loop.integration_noise * rng.standard_normal(count)
    decision_noise = loop.comparator_noise * rng.standard_normal((count, BITS))
    offset = np.full(count, loop.opamp_offset)
    if loop.flicker > 0 and count > 1:
        offset += flicker_noise(loop.flicker, count, rng)

    weights = loop.weights
    codes = np.empty(count, dtype=int)
    held_after = np.empty(count)
    decided = np.empty(count)
    held = 0.0
    copies = [0.0, 0.0]
    # The first transfer moves a cleared capacitor, which leaves only the offset
    state = 0.0 if order == 1 else -loop.gains[0] * loop.transfer_ratio * offset[0]
    end_run = 0
    clears = 0
    for n in range(count):
        feedback = pair2_term(loop, state) + loop.comparator_offset
        decided[n] = state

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
            copies = [0.0, 0.0]
        else:
            residue = sampled[n] - level
            held = loop.pole * state + residue - offset[n] + integration[n]
            held = clip(held, loop.swing)
            copies[n % 2] = held
        held_after[n] = held

        # transfer of the next conversion
        if order == 1:
            state = held
        elif n + 1 < count:
            turn = (n + 1) % 2
            gain = loop.gains[turn]
            state = (held + gain * (held - loop.decays[turn] * copies[turn])
                     - gain * loop.transfer_ratio * offset[n + 1])
            state = clip(state, loop.swing)

    return Record(codes, held_after, decided, clears)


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


def second_order_sqnr_db(amplitude, oversampling, k=1.0):
    """SQNR of a second-order loop with white quantization error of 1/12 LSB^2.

    In band, the NTF is close to (1 - z^-1)^2 / k, whose power 16 sin^4(w/2)
    integrates to (6W - 8 sin W + sin 2W) / pi over 0..W.
    """
    edge = math.pi / oversampling
    shaped = (6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi
    return 10 * math.log10((amplitude ** 2 / 2) / (shaped / 12 / k ** 2))


def input_noise(loop, low, high, order=1):
    """Unshaped noise at the input between low and high (Hz), LSB rms.

    The op-amp's 1/f part enters with its offset, once more for each transfer
    in second order, and the white part is kT/C and the sampled op-amp noise
    spread over the Nyquist band.
    """
    if order not in ORDERS:
        raise ModelError(f"order {order!r} is not one of {ORDERS}")
    if not 0 < low < high <= RATE / 2:
        raise ModelError(f"band {low} to {high} Hz is not inside 0 to {RATE / 2:g} Hz")
    share = 1.0 if order == 1 else 1 + sum(loop.gains) / 2 * loop.transfer_ratio
    white = (loop.sampling_noise ** 2 + loop.integration_noise ** 2) / (RATE / 2)
    return math.sqrt(loop.flicker * share ** 2 * math.log(high / low) + white * (high - low))


def farther_from_one(first, second):
    """The value farther from 1, sign kept; the first wins a tie."""
    return second if abs(second - 1) > abs(first - 1) else first


#---- Figures of a block run ------------------------------------------------------
def tone_sndr(loop, seed, amplitude_dbfs=AMPLITUDE_DBFS, order=1):
    record = convert(loop, tone(amplitude_dbfs), seed, order)
    return sndr_db(record.codes[SETTLE:]), record


def dc_mean(loop, value, seed, first=3, last=10, order=1):
    """Mean code of conversions first..last after a reset, counted from 1."""
    record = convert(loop, np.full(last, float(value)), seed, order)
    return float(record.codes[first - 1:last].mean())


#---- Overload recovery -----------------------------------------------------------
def burst_inputs(vref, before=RECOVERY_BEFORE, after=RECOVERY_AFTER, level=RECOVERY_INPUT):
    """Inputs in LSB: level, BURST_LENGTH conversions at BURST, then level again."""
    if vref <= 0 or before < 1 or after < 1:
        raise ModelError("a burst needs a positive vref and conversions on either side")
    high = CODES / 2 + BURST / lsb(vref)
    return np.concatenate([np.full(before, float(level)), np.full(BURST_LENGTH, high),
                           np.full(after, float(level))])


def recovery(codes, steady, run=RECOVERY_RUN, band=RECOVERY_BAND):
    """Conversions before the first run of codes in a row that lie within band of steady.

    codes start with the first conversion after the burst. A record that
    never holds such a run gives its own length, which no limit below it meets.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < run or not np.all(np.isfinite(codes)):
        raise ModelError(f"a recovery needs one finite sequence of {run} or more codes")
    if not math.isfinite(steady):
        raise ModelError(f"steady mean {steady} is not a number")
    inside = np.abs(codes - steady) <= band
    for start in range(len(codes) - run + 1):
        if inside[start:start + run].all():
            return start
    return len(codes)


def burst_recovery(loop, vref, seed, order=1):
    """Recovery from the over-range burst, and the run's record.

    The steady mean is that of the conversions from RECOVERY_STEADY after the
    burst on. A loop whose steady mean lies more than RECOVERY_BAND from its
    mean before the burst did not come back, and gets the whole record.
    """
    record = convert(loop, burst_inputs(vref), seed, order)
    after = record.codes[RECOVERY_BEFORE + BURST_LENGTH:]
    steady = float(after[RECOVERY_STEADY:].mean())
    before = float(record.codes[RECOVERY_BEFORE // 2:RECOVERY_BEFORE].mean())
    if abs(steady - before) > RECOVERY_BAND:
        return len(after), record
    return recovery(after, steady, band=RECOVERY_BANDS[order]), record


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
