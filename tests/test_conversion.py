# -----------------------------------------------------------------------------
# test_conversion.py       Converter figures on signals with known answers
# -----------------------------------------------------------------------------

import pytest

from ns_sar import conversion
from ns_sar.codes import figures
from ns_sar.waveform import (WaveformError, average, falling_edges, read_table,
                             rising_edges, value_at)

VDD = 1.2
VREF = 1.0
LSB = 2 * VREF / 1024
PERIOD = 1 / 2.048e6


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


#---- Table reader --------------------------------------------------------------
def test_reads_named_columns(tmp_path):
    path = write_table(tmp_path / "t.dat", ["time", "v(topp)", "i_vdd"],
                       [[0, 0.65, -1e-4], [1e-9, 0.66, -2e-4]])
    table = read_table(path)
    assert table["topp"] == [0.65, 0.66]
    assert table["i_vdd"] == [-1e-4, -2e-4]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("row", [["1e-9", "0.6"], ["1e-9", "0.6", "x"], ["1e-9", "nan", "0"]])
def test_garbled_row_fails(tmp_path, row):
    path = tmp_path / "t.dat"
    path.write_text("time topp i_vdd\n0 0.6 0\n" + " ".join(row) + "\n2e-9 0.6 0\n")
    with pytest.raises(WaveformError):
        read_table(path)


def test_time_running_backwards_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", ["time", "a"], [[0, 0], [2e-9, 1], [1e-9, 2]])
    with pytest.raises(WaveformError):
        read_table(path)


#---- Waveform arithmetic -------------------------------------------------------
def test_interpolation_and_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert value_at(time, values, 0.25) == pytest.approx(0.3)
    assert rising_edges(time, values, 0.6) == [pytest.approx(0.5)]
    assert falling_edges(time, values, 0.6) == [pytest.approx(2.5)]
    with pytest.raises(WaveformError):
        value_at(time, values, 5.0)


def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    assert average(time, [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    assert average(time, [3.0, 3.0, 3.0], 0.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(WaveformError):
        average(time, [0.0, 1.0, 2.0], 1.0, 3.0)


#---- Figures -------------------------------------------------------------------
def test_mean_error_catches_scale_and_sign():
    ideal = conversion.ideal_code(0.24512, VREF)
    assert ideal == pytest.approx(637.5014)
    assert conversion.mean_error_lsb([637, 638] * 4, 0.24512, VREF) == pytest.approx(0.0014, abs=1e-4)
    assert conversion.mean_error_lsb([640] * 8, 0.24512, VREF) == pytest.approx(2.4986, abs=1e-4)
    # a DAC of half the span or a swapped input would land far off
    assert conversion.mean_error_lsb([574] * 8, 0.24512, VREF) > 60
    assert conversion.mean_error_lsb([386, 387] * 4, 0.24512, VREF) > 250
    with pytest.raises(WaveformError):
        conversion.mean_error_lsb([], 0.1, VREF)


def test_worst_residue_in_both_orders():
    residues = [0.5e-3, -1.2e-3, 0.9e-3]
    expected = 1.2e-3 / (0.96 * LSB)
    assert conversion.worst_residue_lsb(residues, 0.96, VREF) == pytest.approx(expected)
    assert conversion.worst_residue_lsb(residues[::-1], 0.96, VREF) == pytest.approx(expected)
    assert expected == pytest.approx(0.64, abs=0.001)


def test_residue_error_against_the_code():
    vdiff = 88.3 * LSB
    codes = [600, 599, 601]
    exact = [0.96 * (code - 600.3) * LSB for code in codes]
    assert conversion.worst_residue_error_lsb(exact, codes, 0.96, vdiff, VREF) == \
        pytest.approx(0.0, abs=1e-9)
    # a final step that leaves half the residue, in both orders of the worst
    halved = [value / 2 for value in exact]
    assert conversion.worst_residue_error_lsb(halved, codes, 0.96, vdiff, VREF) == \
        pytest.approx(0.65, abs=1e-6)
    assert conversion.worst_residue_error_lsb(halved[::-1], codes[::-1], 0.96, vdiff, VREF) == \
        pytest.approx(0.65, abs=1e-6)
    # a residue of the wrong sign
    flipped = [-value for value in exact]
    assert conversion.worst_residue_error_lsb(flipped, codes, 0.96, vdiff, VREF) == \
        pytest.approx(2.6, abs=1e-6)
    with pytest.raises(WaveformError):
        conversion.worst_residue_error_lsb(exact, codes[:2], 0.96, vdiff, VREF)


@pytest.mark.parametrize("alpha", [0.0, -0.96, 1.5])
def test_implausible_alpha_fails(alpha):
    with pytest.raises(WaveformError):
        conversion.worst_residue_lsb([1e-3], alpha, VREF)


def test_alpha_from_steps():
    assert conversion.alpha_from_steps([(0.24, 0.25), (-0.48, -0.5)]) == pytest.approx(0.96)
    with pytest.raises(WaveformError):
        conversion.alpha_from_steps([(0.1, 0.0)])


#---- Whole run -------------------------------------------------------------------
def synthetic_run(path, codes, alpha=0.96, current=-100e-6, reference=-15e-6,
                  vdiff=0.24512, pd_fall=None):
    """Sequencer edges and top-plate levels of a converter run, sampled each 10 ns."""
    step = 10e-9
    start = 2 * PERIOD
    total = start + (len(codes) + 1) * 16 * PERIOD
    names = ["time", "topp", "topn", "track", "cmp_clk", "integrate", "valid"]
    names += [f"dout{bit}" for bit in range(10)] + ["i_vdd", "i_ref", "vdiff", "vref", "vdd"]
    names += ["pd"]
    rows, held = [], 0
    for index in range(int(total / step) + 1):
        now = index * step
        number = int((now - start) // (16 * PERIOD)) if now >= start else -1
        phase = ((now - start) % (16 * PERIOD)) / PERIOD if now >= start else -1.0
        track = cmp_clk = integrate = valid = top = 0.0
        if 0 <= number < len(codes):
            code = codes[number]
            track = VDD if phase < 3 else 0.0
            cmp_clk = VDD if 4 <= phase < 13 and phase % 1 < 0.5 else 0.0
            integrate = VDD if 14 <= phase < 15.5 else 0.0
            valid = VDD if 13.5 <= phase < 14.5 else 0.0
            if 3 <= phase < 4:
                top = alpha * (conversion.dac_voltage(512, VREF) - vdiff)
            elif 13.5 <= phase < 14:
                top = alpha * (conversion.dac_voltage(code, VREF) - vdiff)
            if phase >= 13.5:
                held = code
        bits = [VDD if held >> bit & 1 else 0.0 for bit in range(10)]
        pd = VDD if pd_fall is not None and now < pd_fall else 0.0
        rows.append([now, 0.65 + top / 2, 0.65 - top / 2, track, cmp_clk, integrate, valid]
                    + bits + [current, reference, vdiff, VREF, VDD, pd])
    return write_table(path, names, rows)


def test_whole_run_figures(tmp_path):
    codes = [637, 638] * 5
    result = figures(synthetic_run(tmp_path / "converter.dat", codes))
    assert result["codes"] == codes
    assert result["alpha"] == pytest.approx(0.96, rel=1e-3)
    assert result["residue_max_lsb"] == pytest.approx(0.5014, abs=2e-3)
    assert result["residue_error_lsb"] == pytest.approx(0.0, abs=2e-3)
    assert result["mean_error_lsb"] == pytest.approx(0.0014, abs=1e-3)
    assert result["first_error_lsb"] == pytest.approx(0.5014, abs=1e-3)
    assert result["first_search_error_lsb"] == 0
    assert result["power_uw"] == pytest.approx(120.0, rel=1e-3)
    assert result["iref_ua"] == pytest.approx(15.0, rel=1e-3)


def test_first_code_against_the_search_as_built(tmp_path):
    # 600.3: the search truncates to 600, so 601 is one code off and 599 too
    vdiff = 88.3 * LSB
    assert conversion.searched_code(vdiff, VREF) == 600
    assert conversion.searched_code(88.95 * LSB, VREF) == 600
    assert conversion.searched_code(-411.3 * LSB, VREF) == 100
    for first, error in ((600, 0), (601, 1), (599, 1), (602, 2)):
        codes = [first] + [600, 600, 601] * 3
        result = figures(synthetic_run(tmp_path / "converter.dat", codes, vdiff=vdiff))
        assert result["first_search_error_lsb"] == error
        assert result["first_error_lsb"] == pytest.approx(abs(first - 600.3), abs=1e-6)


def test_release_to_first_code(tmp_path):
    path = synthetic_run(tmp_path / "converter.dat", [637, 638] * 5, pd_fall=0.5 * PERIOD)
    table = read_table(path)
    # first valid strobe at 2 + 13.5 clock periods, pd falls at 0.5
    expected = 15.0 * PERIOD
    assert conversion.release_to_first_code(table, VDD / 2) == pytest.approx(expected, abs=20e-9)


def test_release_without_a_pd_fall_fails(tmp_path):
    table = read_table(synthetic_run(tmp_path / "converter.dat", [637, 638] * 5))
    with pytest.raises(WaveformError):
        conversion.release_to_first_code(table, VDD / 2)
    table.pop("pd")
    with pytest.raises(WaveformError):
        conversion.release_to_first_code(table, VDD / 2)


def test_wrong_code_shows_in_residue(tmp_path):
    codes = [637, 638, 637, 638, 637, 640, 637, 638, 637, 638]
    result = figures(synthetic_run(tmp_path / "converter.dat", codes))
    assert result["residue_max_lsb"] == pytest.approx(2.4986, abs=2e-3)


def test_swapped_top_plates_fail(tmp_path):
    with pytest.raises(WaveformError):
        figures(synthetic_run(tmp_path / "converter.dat", [637, 638] * 5, alpha=-0.96))


def test_supply_that_sinks_fails(tmp_path):
    with pytest.raises(WaveformError):
        figures(synthetic_run(tmp_path / "converter.dat", [637, 638] * 5, current=50e-6))


def test_reference_that_sinks_fails(tmp_path):
    with pytest.raises(WaveformError):
        figures(synthetic_run(tmp_path / "converter.dat", [637, 638] * 5, reference=15e-6))


def test_reference_current_is_not_the_supply_current(tmp_path):
    result = figures(synthetic_run(tmp_path / "converter.dat", [637, 638] * 5,
                                   current=-100e-6, reference=-30e-6))
    assert result["iref_ua"] == pytest.approx(30.0, rel=1e-3)
    assert result["power_uw"] == pytest.approx(120.0, rel=1e-3)


def test_too_few_conversions_fail(tmp_path):
    path = synthetic_run(tmp_path / "converter.dat", [637] * 5)
    with pytest.raises(WaveformError):
        figures(path)


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "converter.dat", ["time", "topp"], [[0, 0.6], [1e-9, 0.6]])
    with pytest.raises(WaveformError):
        figures(path)
