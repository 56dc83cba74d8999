# -----------------------------------------------------------------------------
# test_parameters.py       Model parameters on cases with known answers
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from ns_sar import blocks
from ns_sar import parameters as p
from ns_sar.waveform import WaveformError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

IDEAL = [float(1 << bit) for bit in range(10)]


def heavy(bit, share):
    weights = list(IDEAL)
    weights[bit] *= 1 + share
    return weights


#---- Linearity -------------------------------------------------------------------
def test_ideal_weights_are_linear():
    result = p.linearity(IDEAL)
    assert abs(result["inl"][1]) < 1e-12
    assert abs(result["dnl"][1]) < 1e-12


def test_heavy_msb_gives_positive_inl_and_dnl_at_mid_scale():
    # 1% of 512 units is 5.12 LSB, shared by the endpoint fit
    result = p.linearity(heavy(9, 0.01))
    step = (1023 + 5.12) / 1023
    assert result["inl"][0] == 512
    assert result["inl"][1] == pytest.approx((5.12 - 512 * (step - 1)) / step, abs=1e-9)
    assert result["inl"][1] == pytest.approx(2.545, abs=0.01)
    assert result["dnl"][0] == 512
    assert result["dnl"][1] == pytest.approx(6.12 / step - 1, abs=1e-9)


def test_light_msb_gives_negative_dnl_at_mid_scale():
    # The bow is then highest just below mid-scale
    result = p.linearity(heavy(9, -0.01))
    step = (1023 - 5.12) / 1023
    assert result["inl"][0] == 511
    assert result["inl"][1] == pytest.approx(511 * (1 - step) / step, abs=1e-9)
    assert result["dnl"][0] == 512
    assert result["dnl"][1] == pytest.approx(-4.12 / step - 1, abs=1e-9)


def test_heavy_bit_six_shows_where_it_switches():
    # 5% of 64 units: +3.2 LSB where bit 6 sets, -3.2 LSB where it clears
    result = p.linearity(heavy(6, 0.05))
    assert abs(result["dnl"][1]) == pytest.approx(3.19, abs=0.01)
    assert result["dnl"][0] % 64 == 0


def test_wrong_number_of_weights_fails():
    with pytest.raises(p.ParameterError):
        p.linearity(IDEAL[:9])


@pytest.mark.parametrize("first, second, expected", [
    (0.3, -0.5, -0.5), (-0.5, 0.3, -0.5), (0.4, 0.2, 0.4), (0.2, 0.4, 0.4)])
def test_worse_keeps_the_larger_magnitude_and_its_sign(first, second, expected):
    assert p.worse(first, second) == expected


def test_signed_worst_picks_largest_magnitude_in_either_order():
    assert p.signed_worst([0.1, -0.7, 0.5]) == (1, -0.7)
    assert p.signed_worst([0.5, -0.7, 0.1][::-1]) == (1, -0.7)
    assert p.signed_worst([0.7, -0.2]) == (0, 0.7)


#---- Capacitor tables ------------------------------------------------------------
def test_reads_show_tables():
    values = p.read_capacitances(CASES / "show_capacitance.txt")
    assert ("cw_topn", 4e-14) in values
    assert ("c.xdac.xcp9.xb.xb.xb.", 1.39405e-14) in values
    assert len(values) == 5


def test_missing_capacitor_file_fails(tmp_path):
    with pytest.raises(p.ParameterError):
        p.read_capacitances(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "     device  a  b\ncapacitance  1e-15\n",
    "     device  a\ncapacitance  x\n",
    "capacitance  1e-15\n"])
def test_garbled_capacitor_file_fails(tmp_path, text):
    path = tmp_path / "caps.txt"
    path.write_text(text)
    with pytest.raises(p.ParameterError):
        p.read_capacitances(path)


def unit_table(unit=14e-15, change=None):
    """Capacitor list of both arrays as ngspice names it, names cut to 21 characters."""
    values = []
    for side in "pn":
        for bit in [str(index) for index in range(10)] + ["d"]:
            count = 1 if bit == "d" else 1 << int(bit)
            for index in range(count):
                name = f"c.xdac.xc{side}{bit}.x{index}.xc.c1"[:21]
                value = unit
                if change and change[0] == side and change[1] == bit and index == 0:
                    value *= change[2]
                values.append((name, value))
    return values


def test_units_give_binary_weights():
    units = p.array_units(unit_table())
    weights, total = p.bit_weights(units["p"])
    assert weights == pytest.approx(IDEAL)
    assert total == pytest.approx(1024 * 14e-15)


def test_one_heavy_unit_moves_its_bit_and_its_array_only():
    units = p.array_units(unit_table(change=("n", "3", 1.01)))
    weights_n, _ = p.bit_weights(units["n"])
    weights_p, _ = p.bit_weights(units["p"])
    assert weights_n[3] == pytest.approx(8.01 * 1024 / (1024.01), rel=1e-9)
    assert weights_p == pytest.approx(IDEAL)


def test_missing_unit_fails():
    table = unit_table()
    table.remove(("c.xdac.xcp5.x0.xc.c1", 14e-15))
    with pytest.raises(p.ParameterError):
        p.array_units(table)


#---- Attenuation, gain, offset ----------------------------------------------------
def test_step_size_averages_both_edges():
    time = [0, 1, 2, 3, 4, 5]
    values = [0.65, 0.65, 0.68, 0.68, 0.6501, 0.6501]
    assert p.step_size(time, values, 0.5, 2.5, 4.5) == pytest.approx((0.03 + 0.0299) / 2)
    assert p.step_size(time, [-value for value in values], 0.5, 2.5, 4.5) == pytest.approx(
        -(0.03 + 0.0299) / 2)


def test_attenuation_of_a_bit_step():
    share = 32 / 1024
    alpha, alpha_p, alpha_n = p.attenuation(0.95 * share, -0.97 * share, share, share, 1.0)
    assert alpha_p == pytest.approx(0.95)
    assert alpha_n == pytest.approx(0.97)
    assert alpha == pytest.approx(0.96)


def test_step_that_never_reached_the_top_plates_fails():
    share = 32 / 1024
    with pytest.raises(p.ParameterError):
        p.attenuation(4e-6 * share, -4e-6 * share, share, share, 1.0)
    with pytest.raises(p.ParameterError):
        p.attenuation(1.9 * share, -1.9 * share, share, share, 1.0)


def test_swapped_top_plates_give_negative_alpha():
    share = 32 / 1024
    alpha, _, _ = p.attenuation(-0.95 * share, 0.95 * share, share, share, 1.0)
    assert alpha == pytest.approx(-0.95)


def test_integrator_gain_sign_and_size():
    # The input acts as a DAC step, so a falling output means a positive G
    assert p.integrator_gain(-4.0, 0.0, 1.0) == pytest.approx(4.0)
    assert p.integrator_gain(2.0, 0.0, 0.5) == pytest.approx(-4.0)
    with pytest.raises(p.ParameterError):
        p.integrator_gain(-4.0, 1.0, 1.0)


def test_opamp_gain_from_the_loop_transfer():
    assert p.opamp_gain(-1 / 2001) == pytest.approx(2000)
    assert p.decibel(p.opamp_gain(-1 / 1001)) == pytest.approx(60)
    with pytest.raises(p.ParameterError):
        p.opamp_gain(7e-4)


def test_opamp_offset_from_the_feedback_point():
    assert p.opamp_offset(-1e-3 * 1000 / 1001, 1000) == pytest.approx(-1e-3)
    with pytest.raises(p.ParameterError):
        p.opamp_offset(1e-3, -5)


def test_offset_residual_is_half_the_sum_in_lsb():
    # 1 mV and -0.8 mV leave 0.1 mV, 0.0539 LSB at alpha 0.95
    step = 2 * 1.0 / 1024
    assert p.offset_residual(1e-3, -0.8e-3, 0.95, 1.0) == pytest.approx(0.1e-3 / (0.95 * step))
    assert p.offset_residual(1e-3, -0.8e-3, 0.95, 1.0) == pytest.approx(0.05390, abs=1e-5)
    # Either order, and a negative sum as its magnitude
    assert p.offset_residual(-0.8e-3, 1e-3, 0.95, 1.0) == pytest.approx(0.05390, abs=1e-5)
    assert p.offset_residual(-1e-3, 0.8e-3, 0.95, 1.0) == pytest.approx(0.05390, abs=1e-5)
    # A chopper that does not flip the sign leaves the whole offset
    assert p.offset_residual(1e-3, 0.8e-3, 0.95, 1.0) == pytest.approx(0.9e-3 / (0.95 * step))
    assert p.offset_residual(0.5e-3, -0.5e-3, 0.95, 1.0) == 0


@pytest.mark.parametrize("offset, crossed, alpha, vref", [
    (float("nan"), 0.0, 0.95, 1.0), (0.0, float("inf"), 0.95, 1.0), (1e-3, 0.0, 0.0, 1.0),
    (1e-3, 0.0, 0.95, -1.0)])
def test_garbled_offset_residual_fails(offset, crossed, alpha, vref):
    with pytest.raises(p.ParameterError):
        p.offset_residual(offset, crossed, alpha, vref)


def test_opamp_swing_is_the_smaller_side():
    assert p.opamp_swing(1.19, 0.2, -1.15, -0.2) == pytest.approx(1.15)
    assert p.opamp_swing(1.15, 0.2, -1.19, -0.2) == pytest.approx(1.15)


@pytest.mark.parametrize("high, high_input, low, low_input", [
    (1.19, 0.2, 1.15, -0.2), (-1.19, 0.2, -1.15, -0.2),
    (1.19, 0.02, -1.15, -0.2), (1.19, 0.2, -1.15, 0.05),
    (float("nan"), 0.2, -1.15, -0.2)])
def test_swing_not_driven_to_both_sides_fails(high, high_input, low, low_input):
    with pytest.raises(p.ParameterError):
        p.opamp_swing(high, high_input, low, low_input)


#---- Comparator ------------------------------------------------------------------
def ramp(start, stop, count, trip, keep_above=True):
    values = [start + (stop - start) * index / (count - 1) for index in range(count)]
    return [(value, (value > trip) == keep_above) for value in values]


def test_trip_point_of_a_rising_ramp():
    trip, keep_above = p.trip_point(ramp(-3e-3, 3e-3, 31, 1.05e-3))
    assert trip == pytest.approx(1.1e-3)
    assert keep_above is True


def test_trip_point_of_a_swapped_comparator():
    trip, keep_above = p.trip_point(ramp(-3e-3, 3e-3, 31, -0.95e-3, keep_above=False))
    assert trip == pytest.approx(-0.9e-3)
    assert keep_above is False


def test_trip_point_of_a_falling_ramp():
    trip, keep_above = p.trip_point(ramp(3e-3, -3e-3, 31, 1.05e-3))
    assert trip == pytest.approx(1.1e-3)
    assert keep_above is True


def test_trip_outside_the_ramp_fails():
    with pytest.raises(p.ParameterError):
        p.trip_point(ramp(-3e-3, 3e-3, 31, 5e-3))


def test_decisions_read_input_at_edge_and_output_later():
    time = [0, 1, 2, 3, 4]
    samples = p.decisions(time, [0, 1, 2, 3, 4], [0, 0, 1.2, 1.2, 0], [0.5, 2.5], 1.2, 0.6)
    assert samples == [(0.5, True), (2.5, False)]


def test_crossing_needs_exactly_one():
    assert p.crossing([0, 1, 2], [-1, 1, 3], 0) == pytest.approx(0.5)
    assert p.crossing([0, 1, 2], [3, 1, -1], 2) == pytest.approx(0.5)
    with pytest.raises(p.ParameterError):
        p.crossing([0, 1, 2], [1, 2, 3], 0)
    with pytest.raises(p.ParameterError):
        p.crossing([0, 1, 2, 3], [-1, 1, -1, 1], 0)


#---- Pair 2 at large signals ----------------------------------------------------
LEVELS = [-0.6, -0.1, -0.06, 0.0, 0.06, 0.1, 0.6]


def test_balance_transfer_is_the_pair1_worth_of_pair2():
    # gm2 / gm1 = 0.2 and a trip point at 0.4 mV: pair 1 balances 0.4 mV - 0.2 v2
    level = 0.5e-3
    transfer = p.balance_transfer(LEVELS, [0.4e-3 - 0.2 * v2 for v2 in LEVELS], level,
                                  [level] * len(LEVELS))
    assert transfer == pytest.approx([0.2 * v2 for v2 in LEVELS], abs=1e-12)
    assert transfer[-1] == pytest.approx(0.12)
    # Pair 2 wired the other way round gives the opposite sign
    swapped = p.balance_transfer(LEVELS, [0.4e-3 + 0.2 * v2 for v2 in LEVELS], level,
                                 [level] * len(LEVELS))
    assert swapped[-1] == pytest.approx(-0.12)


def test_balance_transfer_keeps_a_saturating_pair():
    pair1 = [0.4e-3 - 0.05 * math.tanh(v2 / 0.2) for v2 in LEVELS]
    transfer = p.balance_transfer(LEVELS, pair1, 0.0, [0.0] * len(LEVELS))
    assert transfer[-1] == pytest.approx(0.05 * math.tanh(3.0))
    assert transfer[0] == pytest.approx(-0.05 * math.tanh(3.0))


@pytest.mark.parametrize("levels, pair1, outputs", [
    (LEVELS[:2], [0.0, 0.0], [0.0, 0.0]),
    (LEVELS, [0.0] * 6, [0.0] * 7),
    (LEVELS[::-1], [0.0] * 7, [0.0] * 7),
    ([-0.6, -0.1, 0.1, 0.6], [0.0] * 4, [0.0] * 4),
    (LEVELS, [0.0, 0.0, float("nan"), 0.0, 0.0, 0.0, 0.0], [0.0] * 7),
    (LEVELS, [0.0] * 7, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2e-3]),
])
def test_garbled_balance_transfer_fails(levels, pair1, outputs):
    with pytest.raises(p.ParameterError):
        p.balance_transfer(levels, pair1, 0.0, outputs)


class BalanceSession:
    """Stands for blocks.Session: writes each sweep of a known preamp."""

    def __init__(self, folder, ratio, trip):
        self.folder, self.ratio, self.trip = folder, ratio, trip
        self.calls = []

    def run(self, name, deck, params, control, prints=()):
        self.calls.append((name, deck, params, control))
        sweeps = re.findall(r"^dc vpair2 (\S+) (\S+) (\S+)$", control, re.MULTILINE)
        for index, (start, stop, step) in enumerate(sweeps):
            count = round((float(stop) - float(start)) / float(step)) + 1
            rows = [" v-sweep v(pair1) y"]
            for point in range(count):
                v2 = float(start) + point * float(step)
                rows.append(f" {v2:.10e} {self.trip - self.ratio * v2:.10e} "
                            f"{params['level']:.10e}")
            (self.folder / f"transfer_{index}.dat").write_text("\n".join(rows) + "\n")
        return {}

    table = blocks.Session.table


@pytest.mark.parametrize("rising, gain", [(True, blocks.BALANCE_GAIN),
                                          (False, -blocks.BALANCE_GAIN)])
def test_pair2_sweeps_merge_into_one_transfer(tmp_path, rising, gain):
    session = BalanceSession(tmp_path, 0.2, 0.4e-3)
    levels, transfer = blocks.pair2_transfer(session, 0.5e-3, rising)
    name, deck, params, control = session.calls[0]
    assert deck == "comparator.sp"
    assert params == {"balance": gain, "level": 0.5e-3}
    # 13 points at 10 mV and 13 at 100 mV share the one at 0
    assert len(levels) == 25 and levels.count(0.0) == 1
    assert levels[0] == pytest.approx(-0.6) and levels[-1] == pytest.approx(0.6)
    assert 0.06 in levels and 0.1 in levels
    assert transfer == pytest.approx([0.2 * v2 for v2 in levels], abs=1e-12)


def test_missing_pair2_sweep_fails(tmp_path):
    session = BalanceSession(tmp_path, 0.2, 0.4e-3)
    session.run = lambda *arguments, **keywords: {}
    with pytest.raises(blocks.BlockError):
        blocks.pair2_transfer(session, 0.5e-3, True)


def test_loop_gain_keeps_sign_and_scale():
    assert p.loop_gain(0.21, 4.0, 0.95) == pytest.approx(0.21 * 4 / 0.95)
    assert p.loop_gain(-0.21, 4.0, 0.95) < 0
    assert p.loop_gain(0.21, -4.0, 0.95) < 0
    assert p.loop_gain(0.21, 8.0, 0.95) == pytest.approx(2 * p.loop_gain(0.21, 4.0, 0.95))
    with pytest.raises(p.ParameterError):
        p.loop_gain(0.21, 4.0, 0.0)


def test_noise_referred_through_either_sign():
    assert p.referred_noise(1.5e-3, -3.0) == pytest.approx(0.5e-3)
    with pytest.raises(p.ParameterError):
        p.referred_noise(1e-3, 0)


#---- Held capacitors -------------------------------------------------------------
DECK = """* integrator
.subckt integrator_c3 a b
x1  a  b  cap_cmim  w=24.4u  l=24.4u
x2  a  b  cap_cmim  w=24.4u  l=24.4u
.ends
.subckt integrator_hold a b
X1  a  b  cap_cmim  w=24.4u  l=24.4u
xb  a  b  sg13_lv_nmos
.ends
.subckt empty a b
.ends
""".splitlines()


def test_units_of_a_subcircuit():
    assert p.subckt_units(DECK, "integrator_c3") == ["x1", "x2"]
    assert p.subckt_units(DECK, "integrator_hold") == ["x1"]


@pytest.mark.parametrize("cell", ["empty", "absent", "integrator"])
def test_subcircuit_without_units_fails(cell):
    with pytest.raises(p.ParameterError):
        p.subckt_units(DECK, cell)


def test_unended_subcircuit_fails():
    with pytest.raises(p.ParameterError):
        p.subckt_units(DECK[:4], "integrator_c3")


def test_integrator_capacitors_follow_the_netlist():
    names = blocks.integrator_capacitors(blocks.inline(blocks.DECKS / "array.sp"))
    assert len(names["c3_p"]) == 4 and len(names["c3_n"]) == 4
    for held in ("hold_a_p", "hold_a_n", "hold_b_p", "hold_b_n"):
        assert len(names[held]) == 2
    assert names["hold_b_n"][1] == "@c.xint.xnet.xhbn.xc.x2.c1[capacitance]"
    assert names["c3_p"][0] == "@c.xint.xnet.xcp.x1.c1[capacitance]"


def test_capacitances_add_up_by_printed_name(tmp_path):
    log = tmp_path / "array.log"
    log.write_text("@c.xint.xnet.xhap.xc.x1.c1[capacitance] = 9.0e-13\n"
                   "@c.xint.xnet.xhap.xc.x2.c1[capacitance] = 8.5e-13\n"
                   "@c.xint.xnet.xhan.xc.x1.c1[capacitance] = -1e-13\n")
    figures = p.read_figures(log)
    names = [f"@c.xint.xnet.xhap.xc.x{unit}.c1[capacitance]" for unit in (1, 2)]
    assert p.capacitance_sum(figures, names) == pytest.approx(1.75e-12)
    with pytest.raises(p.ParameterError):
        p.capacitance_sum(figures, names + ["@c.xint.xnet.xhap.xc.x3.c1[capacitance]"])
    with pytest.raises(p.ParameterError):
        p.capacitance_sum(figures, ["@c.xint.xnet.xhan.xc.x1.c1[capacitance]"])
    with pytest.raises(p.ParameterError):
        p.capacitance_sum(figures, [])


def test_held_gain_of_half_c3_is_one():
    assert p.held_gain(3.6e-12, 1.8e-12, 1e15) == pytest.approx(1.0)
    # One unit of four: H = C3 / 4
    assert p.held_gain(3.6e-12, 0.9e-12, 1e15) == pytest.approx(1 / 3)
    # A larger H gives more, a larger C3 less
    assert p.held_gain(3.6e-12, 1.9e-12, 1e15) == pytest.approx(1.9 / 1.7)
    assert p.held_gain(3.7e-12, 1.8e-12, 1e15) == pytest.approx(1.8 / 1.9)


def test_held_gain_with_finite_opamp_gain():
    gain = 1000.0
    expected = 1.8 * (1 - 1 / gain) / (3.6 * (1 + 1 / gain) - 1.8 * (1 - 1 / gain))
    assert p.held_gain(3.6e-12, 1.8e-12, gain) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1 - 4 / gain, abs=2e-5)


@pytest.mark.parametrize("c3, hold, gain", [
    (3.6e-12, 4.0e-12, 1e4), (3.6e-12, 0.0, 1e4), (0.0, 1.8e-12, 1e4), (3.6e-12, 1.8e-12, 1.0)])
def test_implausible_held_capacitors_fail(c3, hold, gain):
    with pytest.raises(p.ParameterError):
        p.held_gain(c3, hold, gain)


def test_transfer_change_against_an_ideal_pair():
    # 1.8 pF a side and 0.2 V move 360 fC a side, 0.1 V on 3.6 pF
    hold = [1.8e-12, 1.8e-12]
    assert p.transfer_change([0.1, -0.1], hold, 3.6e-12, 0.2) == pytest.approx(0.0, abs=1e-12)
    assert p.transfer_change([0.1007, -0.1], hold, 3.6e-12, 0.2) == pytest.approx(0.0035)
    assert p.transfer_change([0.0995, -0.0995], hold, 3.6e-12, 0.2) == pytest.approx(-0.005)
    # An unequal pair is judged against its own total
    assert p.transfer_change([0.1, -0.1], [1.7e-12, 1.9e-12], 3.6e-12, 0.2) == pytest.approx(0.0)
    assert p.transfer_change([0.05, -0.05], hold, 3.6e-12, 0.1) == pytest.approx(0.0)


@pytest.mark.parametrize("steps, hold", [
    ([-0.1, 0.1], [1.8e-12, 1.8e-12]),
    ([0.1, 0.1], [1.8e-12, 1.8e-12]),
    ([0.1, -0.1], [0.9e-12, 0.9e-12]),
    ([0.1, -0.1], [1.8e-12, 0.0]),
    ([0.1], [1.8e-12, 1.8e-12]),
])
def test_transfer_that_moved_the_wrong_charge_fails(steps, hold):
    with pytest.raises(p.ParameterError):
        p.transfer_change(steps, hold, 3.6e-12, 0.2)


def test_charge_step_and_decay():
    time = [0.0, 1e-6, 2e-6]
    assert p.charge_step(time, [0.65, 0.65, 0.75], 0.5e-6, 2e-6) == pytest.approx(0.1)
    assert p.charge_step(time, [0.65, 0.65, 0.55], 0.5e-6, 2e-6) == pytest.approx(-0.1)
    with pytest.raises(WaveformError):
        p.charge_step(time, [0.65, 0.65, 0.75], 0.5e-6, 3e-6)
    assert p.held_decay(-0.0027, 1e4) == pytest.approx(0.9973 / 0.9999)
    assert p.held_decay(0.0, 100.0) == pytest.approx(1 / 0.99)
    with pytest.raises(p.ParameterError):
        p.held_decay(0.0, 1.0)


#---- Noise spectrum --------------------------------------------------------------
def spectrum(flicker, white, current=0.0, roll=5e6):
    """A spectrum of 5 points a decade from 100 Hz to 1 GHz, rolled off above roll."""
    frequency = [100 * 10 ** (index / 5) for index in range(36)]
    density = [(current / f ** 2 + flicker / f + white) / (1 + (f / roll) ** 2)
               for f in frequency]
    return frequency, density


@pytest.mark.parametrize("flicker, white, current, roll", [
    (1e-10, 2.5e-16, 0.0, 5e6), (1e-10, 2.5e-16, 2e-8, 5e6), (4e-12, 1e-16, 1e-10, 5e6),
    (8e-11, 4e-16, 3e-9, 1e6)])
def test_flicker_fit_recovers_its_terms(flicker, white, current, roll):
    found, floor, corner = p.flicker_fit(*spectrum(flicker, white, current, roll))
    assert found == pytest.approx(flicker, rel=0.05)
    assert floor == pytest.approx(white, rel=0.1)
    assert corner == pytest.approx(flicker / white, rel=0.15)


@pytest.mark.parametrize("name, gain, top", [
    ("integrator_spectrum_typ.dat", 3.9858, 1e6),
    ("integrator_spectrum_slow_cold.dat", 3.9757, 2.5e5)])
def test_flicker_fit_of_a_simulated_spectrum(name, gain, top):
    # The white density is checked at the top of the fitted band, below the
    # loop's roll-off
    table = read_table(CASES / name)
    frequency = column(table, "frequency")
    density = [(value / gain) ** 2 for value in column(table, "onoise_spectrum")]
    flicker, white, corner = p.flicker_fit(frequency, density)
    product = [f * s for f, s in zip(frequency, density)]
    assert flicker == pytest.approx(min(product), rel=0.1)
    index = min(range(len(frequency)), key=lambda point: abs(frequency[point] - top))
    assert white == pytest.approx((product[index] - flicker) / frequency[index], rel=0.25)
    assert 1e5 < corner < 1e6


@pytest.mark.parametrize("frequency, density", [
    spectrum(0.0, 2.5e-16),
    spectrum(0.0, 2.5e-16, 1e-8),
    ([100.0, 200.0, 300.0], [1e-12, 1e-12, 1e-12]),
    (spectrum(1e-10, 2.5e-16)[0], spectrum(1e-10, 2.5e-16)[1][:-1]),
    (spectrum(1e-10, 2.5e-16)[0], [-1.0] + spectrum(1e-10, 2.5e-16)[1][1:]),
    (spectrum(1e-10, 2.5e-16)[0][::-1], spectrum(1e-10, 2.5e-16)[1]),
    (spectrum(1e-10, 2.5e-16)[0], [math.nan] + spectrum(1e-10, 2.5e-16)[1][1:]),
])
def test_spectrum_without_a_flicker_region_fails(frequency, density):
    with pytest.raises(p.ParameterError):
        p.flicker_fit(frequency, density)


#---- Simulator logs --------------------------------------------------------------
def test_reads_figures_and_device_parameters(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\npair1_gain = 3.1e+00\n"
                   "@n.xcmp.xpreamp.xm1.nsg13_lv_nmos[delvto] = -9.6e-04\nnoise = x\n")
    figures = p.read_figures(log)
    assert p.figure(figures, "pair1_gain") == 3.1
    assert p.figure(figures, "@n.xcmp.xpreamp.xm1.nsg13_lv_nmos[delvto]") == -9.6e-4
    with pytest.raises(p.ParameterError):
        p.figure(figures, "noise")


def test_missing_log_fails(tmp_path):
    with pytest.raises(p.ParameterError):
        p.read_figures(tmp_path / "absent.log")


#---- Fixture wiring --------------------------------------------------------------
def instances(path):
    """Node lists of the x-instances of a SPICE file, continuation lines joined."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("*")[0].rstrip() if not line.startswith("*") else ""
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    found = {}
    for line in joined:
        fields = line.split()
        if re.match(r"^x\w+$", fields[0], re.IGNORECASE):
            found[fields[0].lower()] = ["0" if node == "vss" else node for node in fields[1:]]
    return found


def converter_body():
    text = (ROOT / "spice" / "ns_sar_analog.spice").read_text()
    body = re.search(r"^\.subckt ns_sar_analog.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert body
    return body.group(0)


def test_fixtures_wire_the_blocks_as_the_converter_does(tmp_path):
    converter = tmp_path / "converter.spice"
    converter.write_text(converter_body())
    expected = instances(converter)
    fixtures = {**instances(ROOT / "benches" / "model" / "blocks.spice"),
                **instances(ROOT / "benches" / "model" / "array.sp")}
    # The array deck drives chop_phase for its crossed offset, where the
    # converter may tie it low
    fixtures["xint"] = ["0" if node == "chop_phase" and expected["xint"][index] == "0" else node
                        for index, node in enumerate(fixtures["xint"])]
    for name in ("xcmp", "xint", "xdac", "xbias"):
        assert fixtures[name] == expected[name], name


def test_comparator_deck_shares_the_first_instances():
    decks = [(ROOT / "benches" / "model" / name).read_text()
             for name in ("comparator.sp", "array.sp", "hold.sp")]
    include = ".include $ROOT/benches/model/blocks.spice"
    for text in decks:
        before = text.split(include)[0]
        assert include in text
        assert not re.search(r"^x", before, re.IGNORECASE | re.MULTILINE)
