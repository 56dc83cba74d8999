# -----------------------------------------------------------------------------
# test_parameters.py       Model parameters on cases with known answers
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ns_sar import parameters as p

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
    for name in ("xcmp", "xint", "xdac", "xbias"):
        assert fixtures[name] == expected[name], name


def test_comparator_deck_shares_the_first_instances():
    deck = (ROOT / "benches" / "model" / "comparator.sp").read_text()
    array = (ROOT / "benches" / "model" / "array.sp").read_text()
    include = ".include $ROOT/benches/model/blocks.spice"
    for text in (deck, array):
        before = text.split(include)[0]
        assert include in text
        assert not re.search(r"^x", before, re.IGNORECASE | re.MULTILINE)
