#-------------------------------------------------------------------------------
# test_model.py            Behavioural loop and its spectrum
#-------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from ns_sar import model

AMPLITUDE = model.CODES / 2 * 10 ** (model.AMPLITUDE_DBFS / 20)

# A linear pair 2 whose gm2 / gm1 gives k = 0.9 at alpha = 0.95 and G = 4
LEVELS = (-0.6, -0.1, -0.06, 0.0, 0.06, 0.1, 0.6)
RATIO = 0.9 * 0.95 / 4.0


def parameters(**changes):
    """Block-run parameters of an exact array, in volts as params.json holds them."""
    values = {
        "vref": 1.0, "vdd": 1.2,
        "weights_p": [float(1 << bit) for bit in range(10)],
        "weights_n": [float(1 << bit) for bit in range(10)],
        "ctot_p": 14.3e-12, "ctot_n": 14.3e-12,
        "alpha": 0.95, "gain_g": 4.0, "opamp_gain": 10 ** (75 / 20),
        "opamp_offset": 0.0, "comparator_offset": 0.0, "keep_above": True, "k": 0.9,
        "opamp_noise": 0.0, "opamp_flicker": 0.0, "comparator_noise": 0.0,
        "g_a": 1.0, "g_b": 1.0, "c_a": 1.0, "c_b": 1.0, "opamp_swing": 1.1,
        "pair2_levels": list(LEVELS), "pair2_transfer": [RATIO * level for level in LEVELS],
    }
    values.update(changes)
    return values


#---- Loop ----------------------------------------------------------------------
@pytest.mark.parametrize("k", [1.0, 0.9])
def test_ideal_loop_reaches_first_order_sqnr(k):
    sndr, record = model.tone_sndr(model.ideal_loop(k), seed=1)
    theory = model.first_order_sqnr_db(AMPLITUDE, 32, k)
    assert abs(sndr - theory) < 1.0
    assert record.clears == 0


def test_ideal_loop_reaches_second_order_sqnr():
    sndr, record = model.tone_sndr(model.ideal_loop(1.0), seed=1, order=2)
    assert abs(sndr - model.second_order_sqnr_db(AMPLITUDE, 32)) < 1.0
    assert record.clears == 0
    # Far above the first-order figure, so the second transfer is not a no-op
    assert sndr > model.first_order_sqnr_db(AMPLITUDE, 32) + 20


def band_power(gain, decay, k, oversampling=32, points=20001):
    """In-band power of V/Q = (1 - L) / (1 - (1 - k) L), L = (1 + g) z^-1 - g c z^-2."""
    w = np.linspace(0, math.pi / oversampling, points)
    z = np.exp(-1j * w)
    feedback = (1 + gain) * z - gain * decay * z * z
    ntf = (1 - feedback) / (1 - (1 - k) * feedback)
    return np.trapezoid(np.abs(ntf) ** 2, w) / math.pi


def test_second_order_sqnr_formula_matches_the_ntf():
    edge = math.pi / 32
    shaped = (6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi
    assert band_power(1.0, 1.0, 1.0) == pytest.approx(shaped, rel=1e-6)


def test_held_decay_raises_shaped_noise_as_its_ntf_does():
    clean, _ = model.tone_sndr(model.ideal_loop(1.0), seed=1, order=2)
    drooped, record = model.tone_sndr(model.ideal_loop(1.0, decays=(0.98, 0.98)), seed=1,
                                      order=2)
    expected = 10 * math.log10(band_power(1.0, 0.98, 1.0) / band_power(1.0, 1.0, 1.0))
    assert expected > 10
    assert clean - drooped == pytest.approx(expected, abs=1.0)
    assert record.clears == 0


def test_each_frame_uses_its_own_held_capacitor():
    loop = model.ideal_loop(0.9, gains=(0.9, 1.2), decays=(0.97, 1.01))
    record = model.convert(loop, 600.3 + 30 * np.sin(np.arange(12)), seed=1, order=2)
    held, decided = record.held, record.decided
    assert decided[0] == 0
    assert decided[1] == pytest.approx(held[0] + 1.2 * held[0])
    for n in range(2, 12):
        gain, decay = loop.gains[n % 2], loop.decays[n % 2]
        assert decided[n] == pytest.approx(held[n - 1] + gain * (held[n - 1] - decay * held[n - 2]))
        assert held[n] == pytest.approx(decided[n] + 600.3 + 30 * math.sin(n) - record.codes[n],
                                        abs=1e-9)


def test_swapped_loop_sign_does_not_converge():
    loop = model.ideal_loop(-0.9)
    record = model.convert(loop, np.full(200, 600.3), seed=1)
    assert record.clears > 0
    assert abs(record.codes[100:].mean() - 600.3) > 100


def test_swapped_loop_sign_does_not_converge_in_second_order():
    record = model.convert(model.ideal_loop(-0.9), np.full(200, 600.3), seed=1, order=2)
    assert record.clears > 0
    assert abs(record.codes[100:].mean() - 600.3) > 100
    settled = model.convert(model.ideal_loop(0.9), np.full(200, 600.3), seed=1, order=2)
    assert settled.clears == 0
    assert settled.codes[100:].mean() == pytest.approx(600.3, abs=0.05)


def test_unknown_order_fails():
    for order in (0, 3, "2"):
        with pytest.raises(model.ModelError):
            model.convert(model.ideal_loop(), np.full(8, 600.0), seed=1, order=order)


def test_opamp_offset_shifts_mean_code_by_offset_over_alpha():
    alpha, step = 0.95, model.lsb(1.0)
    for offset_lsb in (2.0, -2.0):
        loop = model.loop_from_parameters(parameters(opamp_offset=offset_lsb * alpha * step,
                                                     alpha=alpha), 27, run=16)
        assert loop.opamp_offset == pytest.approx(offset_lsb)
        mean = model.dc_mean(loop, 637.5, seed=1, first=33, last=96)
        assert mean - 637.5 == pytest.approx(-offset_lsb, abs=0.1)


def test_transfer_adds_its_share_of_the_opamp_offset_in_second_order():
    alpha, step, offset_lsb = 0.95, model.lsb(1.0), 2.0
    loop = model.loop_from_parameters(parameters(opamp_offset=offset_lsb * alpha * step,
                                                 alpha=alpha, gain_g=4.0), 27, run=16)
    share = alpha / (4.0 * (1 - 10 ** (-75 / 20)))
    assert loop.transfer_ratio == pytest.approx(share)
    mean = model.dc_mean(loop, 637.5, seed=1, first=33, last=96, order=2)
    assert mean - 637.5 == pytest.approx(-offset_lsb * (1 + share), abs=0.1)


def test_comparator_offset_is_absorbed():
    loop = model.loop_from_parameters(parameters(comparator_offset=3 * 0.95 * model.lsb(1.0)),
                                      27, run=16)
    assert loop.comparator_offset == pytest.approx(-3.0)
    assert model.dc_mean(loop, 637.5, seed=1, first=33, last=96) == pytest.approx(637.5, abs=0.2)


def test_overload_clears_after_the_sequencers_run():
    loop = model.ideal_loop(0.9, overload_run=16)
    record = model.convert(loop, np.full(40, 1100.0), seed=1)
    assert record.clears == 2
    assert record.held[15] == 0 and record.held[31] == 0 and record.held[14] > 0


def test_overload_clears_both_held_capacitors():
    loop = model.ideal_loop(0.9, overload_run=16, swing=50.0)
    inputs = np.concatenate([np.full(16, 1100.0), np.full(8, 700.3)])
    record = model.convert(loop, inputs, seed=1, order=2)
    held, decided = record.held, record.decided
    assert record.clears == 1
    assert held[13] != 0 and held[14] != 0 and held[15] == 0
    # Capacitor a held S[14] and b held S[13] before the clear
    assert decided[16] == 0
    assert decided[17] == pytest.approx(2 * held[16])
    assert np.abs(decided[:16]).max() == pytest.approx(50.0)


def test_swing_limits_both_integrator_outputs():
    inputs = 512 + 400 * np.sin(0.3 * np.arange(300))
    # A weak loop lets S reach the swing
    record = model.convert(model.ideal_loop(0.05, swing=3.0), inputs, seed=1, order=2)
    assert np.abs(record.held).max() == pytest.approx(3.0)
    assert np.abs(record.decided).max() == pytest.approx(3.0)
    # A large g takes F past the swing while S stays inside it
    loop = model.ideal_loop(0.9, swing=3.0, gains=(5.0, 5.0))
    record = model.convert(loop, inputs, seed=1, order=2)
    assert np.abs(record.held).max() < 2.0
    assert np.abs(record.decided).max() == pytest.approx(3.0)


#---- 1/f noise -----------------------------------------------------------------
def in_band(values, low, high, rate=model.RATE):
    """Power of a sequence between low and high from its one-sided periodogram."""
    values = np.asarray(values, dtype=float)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    frequency = np.arange(len(spectrum)) * rate / len(values)
    chosen = (frequency >= low) & (frequency < high)
    return 2 * spectrum[chosen].sum() / len(values) ** 2


def test_flicker_sequence_holds_its_coefficient():
    # One record scatters by about 0.6 dB, so eight are averaged
    coefficient, low, high = 1e-3, 20.0, 2000.0
    found = np.mean([in_band(model.flicker_noise(coefficient, model.RECORD,
                                                 np.random.default_rng(seed)), low, high)
                     for seed in range(8)])
    expected = coefficient * math.log(high / low)
    assert 10 * math.log10(found / expected) == pytest.approx(0, abs=1.0)
    # 20 to 200 Hz holds half the power of 20 Hz to 2 kHz, as a 1/f density does
    tenth = np.mean([in_band(model.flicker_noise(coefficient, model.RECORD,
                                                 np.random.default_rng(seed)), low, 200.0)
                     for seed in range(8)])
    assert tenth / found == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("order", [1, 2])
def test_flicker_reaches_the_codes_unshaped(order):
    coefficient, low, high = 2.0, 20.0, 2000.0
    found = np.mean([in_band(model.convert(model.ideal_loop(0.9, flicker=coefficient),
                                           np.full(model.RECORD, 600.3), seed, order).codes,
                             low, high) for seed in range(4)])
    expected = coefficient * math.log(high / low)
    assert 10 * math.log10(found / expected) == pytest.approx(0, abs=1.0)


def test_flicker_coefficient_is_referred_to_lsb():
    step = model.lsb(1.0)
    loop = model.loop_from_parameters(parameters(opamp_flicker=4 * step ** 2), 27, run=16)
    assert loop.flicker == pytest.approx(4.0)
    with pytest.raises(model.ModelError):
        model.flicker_noise(-1.0, 64, np.random.default_rng(1))


def test_input_noise_adds_flicker_and_white_parts():
    loop = model.ideal_loop(0.9, flicker=2e-4, transfer_ratio=0.25, gains=(0.9, 1.1))
    assert model.input_noise(loop, 0.1, 10.0) == pytest.approx(math.sqrt(2e-4 * math.log(100)))
    assert model.input_noise(loop, 0.1, 10.0, order=2) == pytest.approx(
        1.25 * math.sqrt(2e-4 * math.log(100)))
    white = model.ideal_loop(0.9, sampling_noise=0.3, integration_noise=0.4)
    assert model.input_noise(white, 1e3, 3e3) == pytest.approx(
        math.sqrt(0.25 / 64e3 * 2e3))
    with pytest.raises(model.ModelError):
        model.input_noise(loop, 0.0, 10.0)
    with pytest.raises(model.ModelError):
        model.input_noise(loop, 10.0, 1e5)


def test_mismatched_weights_lower_sndr():
    weights = [float(1 << bit) for bit in range(10)]
    weights[9] *= 1.002
    loop = model.ideal_loop(0.9, weights=tuple(weights))
    sndr, _ = model.tone_sndr(loop, seed=1)
    assert sndr < model.tone_sndr(model.ideal_loop(0.9), seed=1)[0] - 10


#---- Parameters ----------------------------------------------------------------
def test_mean_weights_and_referred_figures():
    weights_p = [float(1 << bit) for bit in range(10)]
    weights_n = list(weights_p)
    weights_p[0], weights_n[0] = 1.2, 0.9
    loop = model.loop_from_parameters(parameters(weights_p=weights_p, weights_n=weights_n,
                                                 comparator_noise=0.95 * model.lsb(1.0) / 2,
                                                 opamp_noise=model.lsb(1.0)), 27, run=32)
    assert loop.weights[0] == pytest.approx(1.05)
    assert loop.comparator_noise == pytest.approx(0.5)
    assert loop.integration_noise == pytest.approx(math.hypot(1.0, loop.sampling_noise))
    assert loop.overload_run == 32


def test_thermal_noise_of_two_arrays():
    kelvin = 300.0
    expected = math.sqrt(2 * model.BOLTZMANN * kelvin / 1e-12)
    assert model.thermal_noise(1e-12, 1e-12, kelvin - model.ZERO_CELSIUS) == pytest.approx(expected)
    assert model.thermal_noise(0.5e-12, 1e-12, 27) > model.thermal_noise(1e-12, 0.5e-12, 26)


def test_integrator_pole():
    assert model.integrator_pole(1e12, 4.0) == pytest.approx(1.0)
    assert model.integrator_pole(1000.0, 4.0) == pytest.approx(1 - 4.0 / 1000, abs=2e-5)


def changed_parameters(change):
    """Sample parameters with the names of change set, or removed where None."""
    values = parameters()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return values


@pytest.mark.parametrize("change", [
    {"k": None}, {"k": float("nan")}, {"k": "0.9"}, {"alpha": 1.4},
    {"weights_p": [1.0] * 9}, {"weights_n": [1.0] * 9 + [-512.0]},
    {"keep_above": 1}, {"opamp_gain": 0.5}, {"comparator_noise": -1e-3},
    {"g_a": None}, {"g_b": "1.0"}, {"c_a": float("inf")}, {"c_b": 0.0}, {"g_a": -1.0},
    {"opamp_flicker": None}, {"opamp_flicker": -1e-12},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ModelError):
        model.loop_from_parameters(changed_parameters(change), 27, run=16)


def test_held_gain_far_above_one_is_stepped_not_refused():
    # C3 built no larger than H gives g in the thousands: a fault, whose
    # figures must still be printed so that the rows on k and g can fail
    loop = model.loop_from_parameters(parameters(g_a=5644.9, g_b=5644.9), 27, run=16)
    assert loop.gains == (5644.9, 5644.9)
    sndr2, _ = model.tone_sndr(model.ideal_loop(1.0, gains=loop.gains, swing=40.0), seed=1,
                               order=2)
    assert sndr2 < 60


def test_sequencer_overload_run_is_read(tmp_path):
    assert model.overload_run() >= 16
    source = tmp_path / "sequencer.sv"
    source.write_text("module sequencer #(parameter int WAKE_CYCLES = 22);\n")
    with pytest.raises(model.ModelError):
        model.overload_run(source)
    with pytest.raises(model.ModelError):
        model.overload_run(tmp_path / "missing.sv")


def test_held_gains_and_decays_are_read_per_capacitor():
    loop = model.loop_from_parameters(parameters(g_a=0.99, g_b=1.01, c_a=0.998, c_b=0.997),
                                      27, run=16)
    assert loop.gains == (0.99, 1.01)
    assert loop.decays == (0.998, 0.997)


def test_farther_from_one_in_both_orders():
    assert model.farther_from_one(0.97, 1.01) == 0.97
    assert model.farther_from_one(1.01, 0.97) == 0.97
    assert model.farther_from_one(1.03, 0.99) == 1.03
    assert model.farther_from_one(0.99, 1.03) == 1.03
    assert model.farther_from_one(-0.5, 1.2) == -0.5


#---- Spectrum ------------------------------------------------------------------
def sine(amplitude, tone_bin=model.TONE_BIN, count=model.RECORD):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def test_sndr_of_sine_in_white_noise():
    # In-band share of the noise is 256 of 8192 bins. One record scatters by
    # about 0.5 dB, so sixteen are averaged.
    expected = 10 * math.log10((100.0 ** 2 / 2) / (256 / 8192))
    for amplitude, gain in ((100.0, 0.0), (200.0, 6.02)):
        found = [model.sndr_db(sine(amplitude) + np.random.default_rng(seed).standard_normal(
            model.RECORD)) for seed in range(16)]
        assert np.mean(found) == pytest.approx(expected + gain, abs=0.4)


def test_sndr_counts_in_band_distortion_only():
    clean = sine(100.0) + 1e-6 * np.random.default_rng(4).standard_normal(model.RECORD)
    third = sine(0.1, 3 * model.TONE_BIN)
    # 243 bins are counted and scaled to the 256 of the band
    assert model.sndr_db(clean + third) == pytest.approx(60.0 - 10 * math.log10(256 / 243),
                                                         abs=0.05)
    outside = sine(0.1, 40 * model.TONE_BIN)
    assert model.sndr_db(clean + outside) > 100


@pytest.mark.parametrize("codes", [np.zeros(32), np.array([1.0, float("nan")] * 64),
                                   np.zeros((2, 128))])
def test_garbled_record_fails(codes):
    with pytest.raises(model.ModelError):
        model.sndr_db(codes)


def test_tone_outside_band_fails():
    with pytest.raises(model.ModelError):
        model.sndr_db(sine(100.0, 300), tone_bin=300)
    with pytest.raises(model.ModelError):
        model.sndr_db(np.full(model.RECORD, 512.0))


def test_codes_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    model.write_codes([0, 512, 1023], path)
    assert list(model.read_codes(path)) == [0, 512, 1023]
    path.write_text("0\n1024\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path)
    path.write_text("0\nx\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path)


#---- Pair 2 at large signals ---------------------------------------------------
def test_pair2_transfer_is_referred_through_g_and_alpha():
    step = model.lsb(1.0)
    points, worth = model.pair2_transfer([-0.6, 0.0, 0.06, 0.6], [-0.05, 0.0, 0.0128, 0.05],
                                         4.0, 0.95, step)
    # 60 mV at pair 2 is I = 7.68 LSB; 12.8 mV at pair 1 is 6.90 LSB at the input
    assert points == pytest.approx((-76.8, 0.0, 7.68, 76.8))
    assert worth == pytest.approx((-26.947, 0.0, 6.8985, 26.947), abs=1e-3)
    # A G of the other sign turns the table round, each point keeping its value
    points, worth = model.pair2_transfer([-0.6, 0.0, 0.6], [-0.05, 0.0, 0.05], -4.0, 0.95, step)
    assert points == pytest.approx((-76.8, 0.0, 76.8))
    assert worth[0] == pytest.approx(26.947, abs=1e-3)


@pytest.mark.parametrize("levels, worth", [
    ([0.0, -0.1, 0.1], [0.0, 0.0, 0.0]), ([-0.1, 0.0, 0.1], [0.0, 0.0])])
def test_garbled_pair2_transfer_fails(levels, worth):
    with pytest.raises(model.ModelError):
        model.pair2_transfer(levels, worth, 4.0, 0.95, model.lsb(1.0))


def test_pair2_term_interpolates_and_holds_its_ends():
    loop = model.ideal_loop(0.9, pair2=((-10.0, 0.0, 10.0), (-4.0, 0.0, 8.0)))
    assert model.pair2_term(loop, 5.0) == pytest.approx(4.0)
    assert model.pair2_term(loop, -5.0) == pytest.approx(-2.0)
    assert model.pair2_term(loop, 25.0) == pytest.approx(8.0)
    assert model.pair2_term(loop, -25.0) == pytest.approx(-4.0)
    assert model.pair2_term(model.ideal_loop(0.9), 5.0) == pytest.approx(4.5)


def test_linear_table_gives_the_loop_of_k():
    loop = model.loop_from_parameters(parameters(), 27, run=16)
    assert model.pair2_term(loop, 10.0) == pytest.approx(9.0)
    assert model.pair2_term(loop, -10.0) == pytest.approx(-9.0)
    linear = dataclasses.replace(loop, pair2=())
    for order in model.ORDERS:
        assert model.tone_sndr(loop, 1, order=order)[0] == pytest.approx(
            model.tone_sndr(linear, 1, order=order)[0], abs=0.05)


def saturating(limit_lsb, alpha=0.95, gain=4.0, k=0.9):
    """Parameters of a pair 2 of slope k that saturates at limit_lsb at the input."""
    step = model.lsb(1.0)
    ratio = k * alpha / gain
    limit = limit_lsb * alpha * step
    levels = [-0.6, -0.2, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.2, 0.6]
    return parameters(pair2_levels=levels,
                      pair2_transfer=[limit * math.tanh(ratio * level / limit)
                                      for level in levels])


def test_saturated_pair2_unwinds_the_integrator_slowly():
    # From the 1.1 V swing (140.8 LSB of I) a pair 2 held to 5 LSB takes
    # about 28 conversions to unwind; a linear one about 2
    slow = model.loop_from_parameters(saturating(5.0), 27, run=32)
    assert slow.swing == pytest.approx(1.1 / (4.0 * model.lsb(1.0)))
    assert model.pair2_term(slow, 1000.0) == pytest.approx(5.0, rel=1e-3)
    assert model.pair2_term(slow, -1000.0) == pytest.approx(-5.0, rel=1e-3)
    found, record = model.burst_recovery(slow, 1.0, seed=1)
    assert 24 <= found <= 33
    assert record.clears == 0
    fast = model.loop_from_parameters(parameters(), 27, run=32)
    assert model.burst_recovery(fast, 1.0, seed=1)[0] <= 3
    # Held to 10 LSB, it unwinds about twice as fast
    assert model.burst_recovery(model.loop_from_parameters(saturating(10.0), 27, run=32),
                                1.0, seed=1)[0] <= 18


@pytest.mark.parametrize("change", [
    {"opamp_swing": None}, {"opamp_swing": 0.0}, {"opamp_swing": -1.1}, {"opamp_swing": 2.5},
    {"opamp_swing": "1.1"}, {"opamp_swing": float("nan")},
    {"pair2_levels": None}, {"pair2_transfer": None}, {"pair2_levels": 0.6},
    {"pair2_levels": [-0.6, 0.6]}, {"pair2_transfer": [0.0] * 6},
    {"pair2_levels": list(LEVELS[::-1])},
    {"pair2_transfer": [0.0, 0.0, float("nan"), 0.0, 0.0, 0.0, 0.0]},
])
def test_garbled_swing_or_transfer_fails(change):
    with pytest.raises(model.ModelError):
        model.loop_from_parameters(changed_parameters(change), 27, run=16)


#---- Overload recovery ---------------------------------------------------------
def test_burst_inputs():
    inputs = model.burst_inputs(1.0)
    assert len(inputs) == model.RECOVERY_BEFORE + model.BURST_LENGTH + model.RECOVERY_AFTER
    burst = slice(model.RECOVERY_BEFORE, model.RECOVERY_BEFORE + model.BURST_LENGTH)
    assert inputs[burst] == pytest.approx([1075.2] * 4)
    assert inputs[model.RECOVERY_BEFORE - 1] == pytest.approx(600.3)
    assert inputs[model.RECOVERY_BEFORE + model.BURST_LENGTH] == pytest.approx(600.3)
    with pytest.raises(model.ModelError):
        model.burst_inputs(0.0)


def test_recovery_counts_conversions_before_eight_in_band():
    settled = [601, 600, 601, 600, 600, 601, 600, 601, 600, 600]
    assert model.recovery([650, 620, 605, 602] + settled, 600.3) == 4
    # A code 1.3 LSB away breaks a run of seven, so the count starts after it
    codes = [640, 601, 600, 601, 600, 601, 600, 601, 599] + settled
    assert model.recovery(codes, 600.3) == 9
    assert model.recovery(settled, 600.3) == 0
    # The band is about the steady mean, not the code
    assert model.recovery([602] * 10, 600.3) == 10
    assert model.recovery([602] * 10, 601.5) == 0


@pytest.mark.parametrize("codes, steady", [
    ([600] * 7, 600.3), ([600.0, float("nan")] * 8, 600.3), (np.zeros((2, 8)), 0.0),
    ([600] * 10, float("nan"))])
def test_garbled_recovery_fails(codes, steady):
    with pytest.raises(model.ModelError):
        model.recovery(codes, steady)


def test_loop_that_settles_elsewhere_gets_the_whole_record(monkeypatch):
    before = model.RECOVERY_BEFORE + model.BURST_LENGTH
    codes = np.array([600, 601] * (before // 2) + [610] * model.RECOVERY_AFTER)
    record = model.Record(codes, np.zeros(len(codes)), np.zeros(len(codes)), 0)
    monkeypatch.setattr(model, "convert", lambda *arguments: record)
    found, _ = model.burst_recovery(model.ideal_loop(0.9), 1.0, seed=1)
    assert found == model.RECOVERY_AFTER
    # Back within the band of its mean before the burst, it counts as usual
    codes[before:before + 5] = 700
    codes[before + 5:] = 601
    assert model.burst_recovery(model.ideal_loop(0.9), 1.0, seed=1)[0] == 5


@pytest.mark.parametrize("order, most", [(1, 3), (2, 10)])
def test_noise_free_linear_loop_recovers_at_once(order, most):
    # In second order a steady code 1.3 LSB from the mean (599 at 600.3)
    # occurs every few conversions and can break the first runs
    loop = model.ideal_loop(0.9, swing=140.8)
    found, record = model.burst_recovery(loop, 1.0, seed=1, order=order)
    assert record.codes[model.RECOVERY_BEFORE] == model.CODES - 1
    assert found <= most
