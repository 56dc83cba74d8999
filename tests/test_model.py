#-------------------------------------------------------------------------------
# test_model.py            Behavioural loop and its spectrum
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ns_sar import model

AMPLITUDE = model.CODES / 2 * 10 ** (model.AMPLITUDE_DBFS / 20)


def parameters(**changes):
    """Block-run parameters of an exact array, in volts as params.json holds them."""
    values = {
        "vref": 1.0, "vdd": 1.2,
        "weights_p": [float(1 << bit) for bit in range(10)],
        "weights_n": [float(1 << bit) for bit in range(10)],
        "ctot_p": 14.3e-12, "ctot_n": 14.3e-12,
        "alpha": 0.95, "gain_g": 4.0, "opamp_gain": 10 ** (75 / 20),
        "opamp_offset": 0.0, "comparator_offset": 0.0, "keep_above": True, "k": 0.9,
        "opamp_noise": 0.0, "comparator_noise": 0.0,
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


def test_swapped_loop_sign_does_not_converge():
    loop = model.ideal_loop(-0.9)
    record = model.convert(loop, np.full(200, 600.3), seed=1)
    assert record.clears > 0
    assert abs(record.codes[100:].mean() - 600.3) > 100


def test_opamp_offset_shifts_mean_code_by_offset_over_alpha():
    alpha, step = 0.95, model.lsb(1.0)
    for offset_lsb in (2.0, -2.0):
        loop = model.loop_from_parameters(parameters(opamp_offset=offset_lsb * alpha * step,
                                                     alpha=alpha), 27, run=16)
        assert loop.opamp_offset == pytest.approx(offset_lsb)
        mean = model.dc_mean(loop, 637.5, seed=1, first=33, last=96)
        assert mean - 637.5 == pytest.approx(-offset_lsb, abs=0.1)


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


@pytest.mark.parametrize("change", [
    {"k": None}, {"k": float("nan")}, {"k": "0.9"}, {"alpha": 1.4},
    {"weights_p": [1.0] * 9}, {"weights_n": [1.0] * 9 + [-512.0]},
    {"keep_above": 1}, {"opamp_gain": 0.5}, {"comparator_noise": -1e-3},
])
def test_garbled_parameter_fails(change):
    values = parameters()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(model.ModelError):
        model.loop_from_parameters(values, 27, run=16)


def test_sequencer_overload_run_is_read(tmp_path):
    assert model.overload_run() >= 16
    source = tmp_path / "sequencer.sv"
    source.write_text("module sequencer #(parameter int WAKE_CYCLES = 22);\n")
    with pytest.raises(model.ModelError):
        model.overload_run(source)
    with pytest.raises(model.ModelError):
        model.overload_run(tmp_path / "missing.sv")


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
