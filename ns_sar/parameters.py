# -----------------------------------------------------------------------------
# parameters.py            Model parameters from the block runs
# -----------------------------------------------------------------------------

import math
import re

import numpy as np

from ns_sar.waveform import WaveformError, value_at

BITS = 10
UNITS = 1 << BITS

FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.()\[\]@,#-]*)\s*=\s*(\S+)\s*$")
UNIT_CAP = re.compile(r"^c\.{instance}\.xc([pn])(\d|d)\.")


class ParameterError(ValueError):
    pass


#---- Simulator output ----------------------------------------------------------
def read_figures(path):
    """Every 'name = number' line of an ngspice log; a name seen twice keeps the last."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    return figures


def figure(figures, name):
    try:
        value = figures[name.lower()]
    except KeyError:
        raise ParameterError(f"the run printed no {name}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} = {value}")
    return value


def read_capacitances(path):
    """Capacitor values from the tables that ngspice's 'show c : capacitance' writes."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    values = []
    names = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] == "capacitance":
            if names is None or len(fields) - 1 != len(names):
                raise ParameterError(f"{path}:{number}: capacitances without matching devices")
            try:
                values += [(name, float(field)) for name, field in zip(names, fields[1:])]
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number") from None
            names = None
    if not values:
        raise ParameterError(f"{path}: no capacitor table")
    return values


#---- Capacitor array -----------------------------------------------------------
def array_units(capacitances, instance="xdac"):
    """Unit capacitors of each array grouped by bit ('d' is the dummy).

    ngspice cuts long device names, so only the leading part (array and bit)
    is read, and each bit must hold exactly its number of units.
    """
    pattern = re.compile(UNIT_CAP.pattern.format(instance=re.escape(instance)))
    units = {side: {} for side in "pn"}
    for name, value in capacitances:
        match = pattern.match(name)
        if match:
            side, bit = match.groups()
            units[side].setdefault(bit, []).append(value)
    for side in "pn":
        for bit in [str(index) for index in range(BITS)] + ["d"]:
            count = len(units[side].get(bit, []))
            expected = 1 if bit == "d" else 1 << int(bit)
            if count != expected:
                raise ParameterError(f"array {side}, bit {bit}: {count} unit capacitors, "
                                     f"expected {expected}")
            if any(value <= 0 for value in units[side][bit]):
                raise ParameterError(f"array {side}, bit {bit}: a capacitance is not positive")
    return units


def bit_weights(units):
    """Bit capacitances of one array in LSB, the LSB being its total over 1024."""
    total = sum(sum(values) for values in units.values())
    lsb = total / UNITS
    return [sum(units[str(bit)]) / lsb for bit in range(BITS)], total


def transfer(weights):
    """Array level of every code, in the unit of the weights."""
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(UNITS)]


def signed_worst(values):
    """(index, value) of the largest magnitude; the first one wins a tie."""
    if not values:
        raise ParameterError("no values to pick from")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def linearity(weights):
    """Endpoint-fitted INL and DNL of a weight table, each as (code, LSB)."""
    if len(weights) != BITS:
        raise ParameterError(f"{len(weights)} weights, expected {BITS}")
    levels = transfer(weights)
    step = (levels[-1] - levels[0]) / (UNITS - 1)
    if step <= 0:
        raise ParameterError("the array's transfer does not rise")
    inl = [(level - levels[0] - code * step) / step for code, level in enumerate(levels)]
    dnl = [(levels[code] - levels[code - 1]) / step - 1 for code in range(1, UNITS)]
    inl_code, inl_worst = signed_worst(inl)
    dnl_index, dnl_worst = signed_worst(dnl)
    return {"inl": (inl_code, inl_worst), "dnl": (dnl_index + 1, dnl_worst)}


def worse(first, second):
    """The value of larger magnitude, sign kept; the first wins a tie."""
    return second if abs(second) > abs(first) else first


#---- Attenuation ---------------------------------------------------------------
def step_size(time, values, start, middle, end):
    """Mean of a bit's rising and falling top-plate steps, both taken as rising."""
    before = value_at(time, values, start)
    on = value_at(time, values, middle)
    after = value_at(time, values, end)
    return ((on - before) + (on - after)) / 2


def attenuation(step_p, step_n, share_p, share_n, vref):
    """Top-plate attenuation of one bit step, per array and as pair 1 sees it.

    step_p and step_n are the top-plate steps when the bit's P bottom plate
    goes from vssa to vref (and its N plate from vref to vssa); share_p and
    share_n are the bit's capacitance over its array's total. The signed
    figure is d(topn - topp)/d(residue): a set bit raises the DAC level by
    (share_p + share_n) * vref and lowers the residue by as much.
    """
    if share_p <= 0 or share_n <= 0 or vref <= 0:
        raise ParameterError("bit share and vref must be positive")
    alpha_p = step_p / (share_p * vref)
    alpha_n = -step_n / (share_n * vref)
    alpha = (step_p - step_n) / ((share_p + share_n) * vref)
    # Charge sharing can only lose part of a step; a step near zero means the
    # top plates were not floating (tracking or reset still on)
    for name, value in (("alpha", alpha), ("alpha_p", alpha_p), ("alpha_n", alpha_n)):
        if not 0.5 <= abs(value) <= 1.0:
            raise ParameterError(f"{name} = {value:.4g} is no charge-sharing ratio")
    return alpha, alpha_p, alpha_n


#---- Integrator and op-amp -----------------------------------------------------
def integrator_gain(out_real, out_imag, input_diff):
    """G as d(outp - outn)/d(residue) from an AC run that drives the input.

    With the tracking switches on, the input moves every bottom plate as a
    DAC step of the same size would, which lowers the residue by it.
    """
    if input_diff == 0:
        raise ParameterError("no differential input")
    gain = -out_real / input_diff
    if abs(out_imag) > 0.01 * abs(out_real):
        raise ParameterError(f"the integrator output is {out_imag / out_real:.3g} out of phase")
    return gain


def opamp_gain(loop_transfer):
    """DC gain from vid/vloop = -1/(1 + A) of the op-amp in unity DC feedback."""
    if loop_transfer >= 0 or loop_transfer < -1:
        raise ParameterError(f"loop transfer {loop_transfer:.4g}: the op-amp's DC gain at its "
                             "balanced output is not positive, so its DC transfer folds there")
    return -1 / loop_transfer - 1


def opamp_offset(input_diff, gain):
    """Input offset from the input difference that unity feedback leaves."""
    if gain <= 0:
        raise ParameterError("op-amp gain must be positive")
    return input_diff * (1 + gain) / gain


def decibel(gain):
    if gain <= 0:
        raise ParameterError("gain must be positive")
    return 20 * math.log10(gain)


def offset_residual(offset, crossed, alpha, vref):
    """Offset that chopping leaves, |(Vos0 + Vos1) / 2| at the converter's input in LSB.

    offset and crossed are the op-amp offsets read with chop_phase low and
    high; a working chopper flips the sign of the second.
    """
    for name, value in (("offset", offset), ("crossed offset", crossed), ("alpha", alpha),
                        ("vref", vref)):
        if not math.isfinite(value):
            raise ParameterError(f"{name} = {value}")
    if alpha <= 0 or vref <= 0:
        raise ParameterError("alpha and vref must be positive")
    return abs(offset + crossed) / 2 / (alpha * 2 * vref / UNITS)


# An op-amp driven into its swing is left with this much input or more
SWING_INPUT = 0.1


def opamp_swing(high, high_input, low, low_input):
    """Smaller of the largest differential outputs to either side, in V.

    high and low are outp - outn with the op-amp driven up and down, and
    high_input and low_input its input difference at each; a small input
    means that the drive never took the output to its limit.
    """
    for name, value in (("high", high), ("high_input", high_input), ("low", low),
                        ("low_input", low_input)):
        if not math.isfinite(value):
            raise ParameterError(f"swing {name} = {value}")
    if not high > 0 > low:
        raise ParameterError(f"the op-amp driven up gave {high:.4g} V and driven down "
                             f"{low:.4g} V: not one output to each side")
    for side, value in (("up", high_input), ("down", low_input)):
        if abs(value) < SWING_INPUT:
            raise ParameterError(f"driven {side}, the op-amp's input was left at "
                                 f"{value * 1e3:.3g} mV, so its output never reached its limit")
    return min(high, -low)


#---- Comparator ----------------------------------------------------------------
def decisions(time, inputs, outputs, edges, settle, threshold):
    """Input at each clock edge and the decision read settle seconds later."""
    if not edges:
        raise ParameterError("no clock edges")
    return [(value_at(time, inputs, edge), value_at(time, outputs, edge + settle) > threshold)
            for edge in edges]


def trip_point(samples):
    """Input at which the decisions of a ramp change, and the side that keeps.

    Returns (trip, keep_above). A ramp whose decisions change more than once
    is judged by their count, as a noisy comparator's would be.
    """
    if len(samples) < 2:
        raise ParameterError("fewer than two decisions")
    inputs = [value for value, _ in samples]
    rising = inputs[-1] > inputs[0]
    if any((later > earlier) != rising for earlier, later in zip(inputs, inputs[1:])):
        raise ParameterError("the ramp is not monotonic")
    first, last = samples[0][1], samples[-1][1]
    if first == last:
        raise ParameterError("every decision of the ramp is the same: the trip point lies "
                             "outside it")
    keep_above = last if rising else first
    before = sum(1 for _, decision in samples if decision == first)
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    return inputs[0] + (before - 0.5) * step, keep_above


def crossing(xs, ys, level):
    """x at which a sampled curve crosses level; exactly one crossing is allowed."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ParameterError("a sweep needs two equal columns of two or more points")
    found = []
    for index in range(1, len(xs)):
        low, high = ys[index - 1] - level, ys[index] - level
        if low == 0:
            found.append(xs[index - 1])
        elif low * high < 0:
            share = low / (low - high)
            found.append(xs[index - 1] + share * (xs[index] - xs[index - 1]))
    if ys[-1] == level:
        found.append(xs[-1])
    if len(found) != 1:
        raise ParameterError(f"{len(found)} crossings of {level:.4g} in the sweep, expected one")
    return found[0]


def balance_transfer(pair2, pair1, level, outputs, tolerance=1e-3):
    """Pair-1 voltage that each pair-2 input is worth, from balanced DC points.

    pair1 holds the pair-1 voltages that put the preamp output (outputs) at
    the trip level for each pair-2 input in pair2, which must include 0 and
    rise. The transfer is b(0) - b(v2): zero at zero and, near it, gm2 / gm1
    times the pair-2 input. A point whose output missed the level by more
    than tolerance was not balanced.
    """
    if not len(pair2) == len(pair1) == len(outputs) or len(pair2) < 3:
        raise ParameterError("a pair-2 transfer needs three or more points in equal columns")
    values = [float(value) for value in list(pair2) + list(pair1) + list(outputs)]
    if not all(math.isfinite(value) for value in values + [level]):
        raise ParameterError("the pair-2 transfer holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(pair2, pair2[1:])):
        raise ParameterError("the pair-2 inputs of the transfer do not rise")
    for v2, output in zip(pair2, outputs):
        if abs(output - level) > tolerance:
            raise ParameterError(f"at {v2 * 1e3:.4g} mV on pair 2 the preamp output stays "
                                 f"{(output - level) * 1e3:.3g} mV from the trip level: pair 1 "
                                 "could not balance it")
    zeros = [index for index, value in enumerate(pair2) if abs(value) < 1e-9]
    if len(zeros) != 1:
        raise ParameterError("the pair-2 transfer must hold the input 0 exactly once")
    centre = pair1[zeros[0]]
    return [float(centre - value) for value in pair1]


def loop_gain(gm_ratio, gain, alpha):
    """k = (gm2 / gm1) * G / alpha, each signed as the converter wires it."""
    if alpha == 0:
        raise ParameterError("alpha is zero")
    return gm_ratio * gain / alpha


def referred_noise(output_rms, gain):
    """Output rms noise referred to an input through a gain of either sign."""
    if gain == 0:
        raise ParameterError("no gain to refer the noise through")
    if output_rms < 0:
        raise ParameterError("negative rms noise")
    return output_rms / abs(gain)


#---- Held capacitors -----------------------------------------------------------
def subckt_units(lines, cell):
    """Instance names of the MIM units in one subcircuit of a deck, in order."""
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    inside = False
    units = []
    for line in lines:
        if not inside:
            inside = bool(start.match(line))
            continue
        fields = line.split()
        if fields and fields[0].lower().startswith(".ends"):
            if not units:
                raise ParameterError(f"subcircuit {cell} holds no cap_cmim unit")
            return units
        if fields and fields[0].lower().startswith("x") and "cap_cmim" in (
                field.lower() for field in fields):
            units.append(fields[0].lower())
    raise ParameterError(f"the deck defines no subcircuit {cell} with an .ends")


def capacitance_sum(figures, names):
    """Sum of printed capacitances; every name must have been printed, and positive."""
    if not names:
        raise ParameterError("no capacitors to add up")
    values = [figure(figures, name) for name in names]
    if any(value <= 0 for value in values):
        raise ParameterError(f"a capacitance among {names[0]} ... is not positive")
    return sum(values)


def held_gain(c3, hold, opamp_gain):
    """g of one side from the charge balance at its summing node during a transfer.

    K = C3 (1 + 1/A), D = K - H (1 - 1/A), g = H (1 - 1/A) / D.
    """
    if c3 <= 0 or hold <= 0 or opamp_gain <= 1:
        raise ParameterError("C3, H and the op-amp gain must be positive, the gain above 1")
    loss = 1 - 1 / opamp_gain
    denominator = c3 * (1 + 1 / opamp_gain) - hold * loss
    if denominator <= 0:
        raise ParameterError(f"H = {hold:.4g} F against C3 = {c3:.4g} F leaves the transfer "
                             "without negative feedback")
    return hold * loss / denominator


def charge_step(time, values, before, after):
    """Step of an integrator output between two instants."""
    return value_at(time, values, after) - value_at(time, values, before)


def transfer_change(steps, hold, feedback, held):
    """Share by which a pair's transfer moves more charge than an ideal H would.

    steps are the P and N integrator steps over the transfer, each the charge
    into plate b over feedback; hold are the P and N capacitances. The output
    moved by -held on the P side and +held on the N side since the copy, so an
    ideal pair moves (H_p + H_n) held.
    """
    if feedback <= 0 or held <= 0 or len(steps) != 2 or len(hold) != 2 or min(hold) <= 0:
        raise ParameterError("a transfer needs two steps, two positive H, a feedback "
                             "capacitance and a held difference")
    moved = feedback * (steps[0] - steps[1])
    ideal = (hold[0] + hold[1]) * held
    change = moved / ideal - 1
    if abs(change) > 0.5:
        raise ParameterError(f"the transfer moved {moved * 1e15:.4g} fC against "
                             f"{ideal * 1e15:.4g} fC of an ideal pair")
    return change


def held_decay(change, opamp_gain):
    """c = (1 + change) / (1 - 1/A), change being that of the transferred charge."""
    if opamp_gain <= 1:
        raise ParameterError("op-amp gain must be above 1")
    return (1 + change) / (1 - 1 / opamp_gain)


#---- Noise spectrum ------------------------------------------------------------
# The fit takes the points about the lowest density times frequency below
# FLICKER_TOP, as far as that product keeps rising and stays within
# FLICKER_SPAN of its lowest value on either side
FLICKER_SPAN = 2.0
FLICKER_TOP = 1e6
FLICKER_FIT = 0.15


def flicker_fit(frequency, density):
    """1/f coefficient K and white density W of a spectrum in V^2/Hz.

    Fits J/f^2 + K/f + W by relative least squares over the points around the
    lowest density times frequency, where 1/f is strongest, up to where the
    loop's roll-off turns that product down again. J takes charge that a
    current noise leaves on a floating capacitor, which a sampled loop does
    not see as 1/f. Returns (K, W, corner = K/W).
    """
    frequency = [float(value) for value in frequency]
    density = [float(value) for value in density]
    if len(frequency) != len(density) or len(frequency) < 6:
        raise ParameterError("a noise spectrum needs two equal columns of six or more points")
    if any(value <= 0 or not math.isfinite(value) for value in frequency + density):
        raise ParameterError("a noise spectrum holds a frequency or density that is not positive")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ParameterError("the spectrum's frequencies do not rise")

    product = [f * s for f, s in zip(frequency, density)]
    below = [index for index, f in enumerate(frequency) if f <= FLICKER_TOP]
    if not below:
        raise ParameterError(f"the spectrum starts above {FLICKER_TOP:.3g} Hz")
    lowest = min(below, key=lambda index: product[index])
    limit = FLICKER_SPAN * product[lowest]
    first = last = lowest
    while first > 0 and product[first] <= product[first - 1] <= limit:
        first -= 1
    while last + 1 < len(product) and product[last] <= product[last + 1] <= limit:
        last += 1
    chosen = range(first, last + 1)
    if len(chosen) < 4:
        raise ParameterError("the spectrum falls as 1/f over fewer than four points")

    terms = [lambda f: 1 / f ** 2, lambda f: 1 / f, lambda f: 1.0]
    for used in ((0, 1, 2), (1, 2)):
        rows = np.array([[terms[term](frequency[index]) / density[index] for term in used]
                         for index in chosen])
        solution = np.linalg.lstsq(rows, np.ones(len(rows)), rcond=None)[0]
        if solution[0] >= 0 or len(used) == 2:
            break
    coefficients = dict(zip(used, (float(value) for value in solution)))
    flicker, white = coefficients[1], coefficients[2]
    if not flicker > 0 or not white > 0:
        raise ParameterError(f"the fit gives K = {flicker:.3g} V^2 and W = {white:.3g} V^2/Hz")
    worst = max(abs(sum(coefficients[term] * terms[term](frequency[index]) for term in used)
                    / density[index] - 1) for index in chosen)
    if worst > FLICKER_FIT:
        raise ParameterError(f"the 1/f fit misses the spectrum by {worst:.0%}")
    if flicker < product[lowest] / 2:
        raise ParameterError("1/f holds less than half of the spectrum at its flattest point")
    return flicker, white, flicker / white

