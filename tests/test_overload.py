#-------------------------------------------------------------------------------
# test_overload.py         Overload runs of the converter against the model
#-------------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from ns_sar import model

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("overload", ROOT / "benches" / "overload.py")
overload = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overload)

PERIOD = overload.PERIOD
FRAME = overload.CYCLES * PERIOD
VDD = 1.2


def converter_table(codes, start, back, first=overload.FIRST_START, steps=()):
    """Sequencer outputs of conversions from first on, as a converter run writes them.

    Track is high in cycles 0 to 3, valid in 13.5 to 14.5 and integrate in
    14 to 15.5; the input is VDIFF with the burst from start to back, plus
    any (instant, offset) steps. The output common mode of conversion n is
    0.6 V + n mV.
    """
    time = np.arange(0.0, first + len(codes) * FRAME + PERIOD, 5e-9)
    index = np.floor((time - first) / FRAME).astype(int)
    phase = (time - first - index * FRAME) / PERIOD
    inside = (index >= 0) & (index < len(codes))
    track = inside & (phase < 3)
    valid = inside & (phase >= 13.5) & (phase < 14.5)
    integrate = inside & (phase >= 14) & (phase < 15.5)
    shown = np.where(phase >= 13.5, index, index - 1)
    code = np.array([codes[n] if 0 <= n < len(codes) else 0 for n in shown])
    vdiff = np.where((time >= start) & (time < back), model.BURST, overload.VDIFF)
    for instant, offset in steps:
        vdiff = vdiff + np.where(time >= instant, offset, 0.0)
    common = 0.6 + 1e-3 * np.clip(index, 0, None)
    table = {"time": list(time), "track": list(VDD * track), "valid": list(VDD * valid),
             "integrate": list(VDD * integrate), "vdiff": list(vdiff),
             "outp": list(common + 0.2), "outn": list(common - 0.2),
             "vdd": [VDD] * len(time), "vref": [1.0] * len(time)}
    for bit in range(10):
        table[f"dout{bit}"] = list(VDD * ((code >> bit) & 1))
    return table


CODES = [600, 601, 600, 600, 601, 600] + [1023] * 4 + [640, 620, 601, 600, 601, 600, 601,
                                                     600, 601, 600, 600, 601, 600, 601]


#---- Plan ----------------------------------------------------------------------
def test_schedule_steps_in_the_middle_of_conversions():
    start, back, stop = overload.schedule(6, 14)
    first = overload.FIRST_START
    assert start == pytest.approx(first + 5 * FRAME + 8 * PERIOD)
    assert back == pytest.approx(first + 9 * FRAME + 8 * PERIOD)
    assert stop == pytest.approx(first + 24 * FRAME + PERIOD)
    for before, after in ((2, 14), (6, 0)):
        with pytest.raises(overload.OverloadError):
            overload.schedule(before, after)


def test_burst_inputs_of_the_model():
    inputs = overload.burst_inputs(1.0, 6, 14)
    assert len(inputs) == 24
    assert inputs[5] == pytest.approx(600.30, abs=0.01)
    assert inputs[6:10] == pytest.approx([1075.2] * 4)
    assert inputs[10] == pytest.approx(inputs[0])


def test_deck_holds_the_run(tmp_path):
    text = overload.deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                         {"vdiff": 0.17246, "order2": 1}, 1.9e-4)
    lines = text.splitlines()
    assert lines[0].startswith("overload:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param order2 = 1" in lines
    assert "tran 2e-08 0.00019" in lines
    assert "$ROOT" not in text and "d_cosim" in text
    assert lines[-1] == ".end"


#---- Converter run -------------------------------------------------------------
def test_codes_and_common_mode_of_each_conversion():
    start, back, _ = overload.schedule(6, 14)
    rows = overload.analyse(converter_table(CODES, start, back), 24, 6)
    assert [row["code"] for row in rows] == CODES
    assert rows[6]["input"] == pytest.approx(model.BURST)
    assert rows[5]["input"] == pytest.approx(overload.VDIFF)
    # The common mode is read just before integrate falls, in the same conversion
    assert [row["common"] for row in rows[:3]] == pytest.approx([0.600, 0.601, 0.602])


def test_sampling_shifted_by_a_few_cycles_still_holds():
    start, back, _ = overload.schedule(6, 14)
    table = converter_table(CODES, start, back, first=overload.FIRST_START + 3 * PERIOD)
    assert [row["code"] for row in overload.analyse(table, 24, 6)] == CODES


def test_burst_on_the_wrong_conversions_fails():
    start, back, _ = overload.schedule(5, 15)
    with pytest.raises(overload.OverloadError, match="burst fell on conversions"):
        overload.analyse(converter_table(CODES, start, back), 24, 6)


def test_input_moving_while_tracking_fails():
    start, back, _ = overload.schedule(6, 14)
    step = overload.FIRST_START + 2 * FRAME + PERIOD
    with pytest.raises(overload.OverloadError, match="moved while conversion 3 tracked"):
        overload.analyse(converter_table(CODES, start, back, steps=[(step, 0.01)]), 24, 6)


def test_short_run_fails():
    start, back, _ = overload.schedule(6, 14)
    with pytest.raises(overload.OverloadError, match="20 conversions in the run, 24 needed"):
        overload.analyse(converter_table(CODES[:20], start, back), 24, 6)


#---- Recovery ------------------------------------------------------------------
def test_recovery_against_the_mean_before_the_burst():
    # Conversions 3 to 6 average 600.25: 640 and 620 are out, then eight in band
    assert overload.recovery(CODES, 6) == 2
    late = CODES[:10] + [640, 620, 615, 605, 599] + CODES[12:21]
    assert overload.recovery(late, 6) == 5
    with pytest.raises(overload.OverloadError, match="8 or more needed"):
        overload.recovery(CODES[:17], 6)


def test_recovery_beyond_the_run_is_stated_as_such():
    codes = CODES[:10] + [640] * 14
    found = overload.recovery(codes, 6)
    assert found == 14
    assert overload.recovery_text(found, 14) == "more than 6"
    assert overload.recovery_text(2, 14) == "2"


def test_section_tables_both_and_a_short_run_says_why():
    start, back, _ = overload.schedule(6, 14)
    rows = overload.analyse(converter_table(CODES, start, back), 24, 6)
    modelled = list(CODES)
    modelled[10] = 700
    text, circuit, predicted = overload.section("typ", 1, rows, modelled, 6, {1: 3, 2: 5})
    assert (circuit, predicted) == ("2", "2")
    assert "typ, first order" in text and "long record: 3" in text
    assert text.splitlines()[3 + 10].split()[2:4] == ["640", "700"]
    _, circuit, _ = overload.section("typ", 1, rows[:16], modelled[:16], 6, {1: 3, 2: 5})
    assert circuit.startswith("not measured")


#---- Model runs ----------------------------------------------------------------
def model_folder(root, corner, log="recovery = 4\nrecovery2 = 9\n", params=None):
    folder = overload.model_folder(root, corner)
    folder.mkdir(parents=True)
    (folder / "params.json").write_text(json.dumps(params or {"vref": 1.0}))
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_model_run_is_read(tmp_path):
    folder = model_folder(tmp_path, "typ")
    params, bench = overload.model_run(folder)
    assert params == {"vref": 1.0}
    assert bench == {1: 4, 2: 9}


@pytest.mark.parametrize("log, missing", [
    ("recovery = 4\n", None), ("recovery = 4\nrecovery2 = x\n", None),
    ("recovery = 4\nrecovery2 = 9\n", "cells.spice"), ("recovery = 4\nrecovery2 = 9\n",
                                                        "params.json")])
def test_incomplete_model_run_fails(tmp_path, log, missing):
    folder = model_folder(tmp_path, "typ", log)
    if missing:
        (folder / missing).unlink()
    with pytest.raises(overload.OverloadError):
        overload.model_run(folder)


def test_model_codes_need_whole_parameters():
    with pytest.raises(overload.OverloadError):
        overload.model_codes({"vref": 1.0, "temperature": 27.0}, [600.3] * 8, 1)


def test_finished_run_is_kept_and_its_cpu_read(tmp_path):
    (tmp_path / "overload.dat").write_text("time code\n")
    (tmp_path / "overload.log").write_text("Transient timepoints = 9\n"
                                           "Transient analysis time = 1573.8\n")
    assert overload.finished(tmp_path)
    assert overload.logged_cpu(tmp_path) == pytest.approx(1573.8)


def test_unfinished_run_is_not_kept_and_gives_no_cpu(tmp_path):
    (tmp_path / "overload.dat").write_text("time code\n")
    (tmp_path / "overload.log").write_text("Doing analysis at TEMP = 27\n")
    assert not overload.finished(tmp_path)
    with pytest.raises(overload.OverloadError, match="no analysis time"):
        overload.logged_cpu(tmp_path)
    (tmp_path / "overload.dat").unlink()
    (tmp_path / "overload.log").write_text("Transient analysis time = 12\n")
    assert not overload.finished(tmp_path)
