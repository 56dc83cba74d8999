# -----------------------------------------------------------------------------
# test_plot_datasheet.py   Readers and figures of the datasheet's plots
# -----------------------------------------------------------------------------

import importlib.util
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ns_sar import model

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)
PlotError = plots.PlotError


def run_params(seed=3):
    return {"vref": 1.0, "vdd": 1.2, "temperature": 27.0, "noise_seed": seed,
            "weights_p": [float(1 << bit) for bit in range(10)],
            "weights_n": [float(1 << bit) for bit in range(10)],
            "ctot_p": 14.3e-12, "ctot_n": 14.3e-12, "alpha": 0.95, "gain_g": 4.0,
            "opamp_gain": 1e4, "opamp_offset": 0.0, "comparator_offset": 0.0,
            "keep_above": True, "k": 0.9, "opamp_noise": 50e-6, "comparator_noise": 400e-6}


def write_run(folder, params, printed=None):
    folder.mkdir(parents=True)
    (folder / "params.json").write_text(json.dumps(params))
    if printed is not None:
        (folder / "command.log").write_text(f"k = 0.9\nsndr_db = {printed:.3f}\n")
    return folder


#---- Logs and wrdata files ----------------------------------------------------
def test_figures_are_read_and_a_garbled_one_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\ntime_ramp_us = 0.74147\ntime_us = 1.5e0\n")
    assert plots.printed_figures(log) == {"time_ramp_us": 0.74147, "time_us": 1.5}
    assert plots.require(plots.printed_figures(log), ["time_us"], log) == [1.5]
    with pytest.raises(PlotError, match="prints no time_ic_us"):
        plots.require(plots.printed_figures(log), ["time_ic_us"], log)

    log.write_text("time_us = 0.7.4\n")
    with pytest.raises(PlotError, match="holds no number"):
        plots.printed_figures(log)
    with pytest.raises(PlotError, match="cannot read"):
        plots.printed_figures(tmp_path / "missing.log")


def test_real_vectors_share_one_scale(tmp_path):
    data = tmp_path / "wake.dat"
    data.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n 2e-9 1.75 2e-9 3.0\n")
    scale, vectors = plots.real_vectors(data, 2)
    assert scale.tolist() == [0, 1e-9, 2e-9]
    assert vectors[:, 1].tolist() == [2.0, 2.5, 3.0]

    data.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 2e-9 2.5\n")
    with pytest.raises(PlotError, match="different scales"):
        plots.real_vectors(data, 2)
    data.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9\n")
    with pytest.raises(PlotError, match="line 2 holds 3 numbers"):
        plots.real_vectors(data, 2)
    data.write_text(" 0 1.0 0 2.0\n 1e-9 nan? 1e-9 2.5\n")
    with pytest.raises(PlotError, match="line 2 is not a row"):
        plots.real_vectors(data, 2)
    data.write_text("")
    with pytest.raises(PlotError, match="too few"):
        plots.real_vectors(data, 2)


def test_complex_vector(tmp_path):
    data = tmp_path / "loop.dat"
    data.write_text(" 1e5 3.0 -4.0\n 1e6 0.0 2.0\n")
    frequency, loop = plots.complex_vector(data)
    assert frequency.tolist() == [1e5, 1e6]
    assert np.abs(loop).tolist() == [5.0, 2.0]
    assert math.degrees(np.angle(loop[1])) == pytest.approx(90)
    data.write_text(" 1e5 3.0 -4.0\n 1e6 0.0 2.0 0.0 0.0\n")
    with pytest.raises(PlotError):
        plots.complex_vector(data)


def test_spice_numbers():
    assert plots.spice_number("15u") == pytest.approx(15e-6)
    assert plots.spice_number("10n") == pytest.approx(10e-9)
    assert plots.spice_number("2Meg") == pytest.approx(2e6)
    assert plots.spice_number("10.742u") == pytest.approx(10.742e-6)
    with pytest.raises(PlotError):
        plots.spice_number("{t_ramp}")


#---- Wake ---------------------------------------------------------------------
def test_wake_timing_of_the_deck_and_a_changed_copy(tmp_path):
    releases, hold = plots.wake_timing()
    assert releases["ramp"] == pytest.approx(15e-6)
    assert releases["ic"] == pytest.approx(10e-9)
    assert hold == pytest.approx(10.742e-6)

    deck = tmp_path / "wake.sp"
    deck.write_text(plots.WAKE_DECK.read_text().replace(".param t_release", ".param t_free"))
    with pytest.raises(PlotError, match="t_release"):
        plots.wake_timing(deck)


def test_common_mode_error_is_signed_and_starts_at_the_release(tmp_path):
    time_points = np.array([0, 1e-6, 2e-6, 3e-6])
    vcm = np.full(4, 0.65)
    common = np.array([0.0, 0.5, 0.66, 0.64])
    difference = np.array([0.0, 0.1, -0.2, 0.3])
    rows = np.column_stack([time_points, common + difference / 2, time_points,
                            common - difference / 2, time_points, vcm])
    data = tmp_path / "wake_ramp.dat"
    data.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))

    elapsed, error = plots.common_mode_error(data, 1e-6)
    assert elapsed == pytest.approx([0, 1e-6, 2e-6])
    assert error == pytest.approx([-0.15, 0.01, -0.01])
    with pytest.raises(PlotError, match="ends before the release"):
        plots.common_mode_error(data, 5e-6)


#---- Model runs ---------------------------------------------------------------
def test_run_names():
    assert plots.run_name("typ") == ("typ", 0)
    assert plots.run_name("slow_hot_sample_7") == ("slow_hot", 7)
    assert plots.run_name("fast_cold_sample_10") == ("fast_cold", 10)
    with pytest.raises(PlotError):
        plots.run_name("Slow-Hot")


def test_worst_run_in_both_orders():
    low = plots.ModelRun(Path("a"), "slow_hot", 7, {}, sndr=74.2)
    high = plots.ModelRun(Path("b"), "typ", 2, {}, sndr=88.4)
    assert plots.worst([low, high]) is low
    assert plots.worst([high, low]) is low


def test_missing_or_partial_signoff_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="no sign-off folder"):
        plots.read_model_runs(tmp_path / "model")

    folder = tmp_path / "model"
    folder.mkdir()
    with pytest.raises(PlotError, match="no run folders"):
        plots.read_model_runs(folder)

    write_run(folder / "typ_sample_1", run_params(1))
    (folder / "typ_sample_2").mkdir()
    with pytest.raises(PlotError, match="typ_sample_2 has no params.json"):
        plots.read_model_runs(folder)

    (folder / "typ_sample_2" / "params.json").write_text("{\"vref\": 1.0,")
    with pytest.raises(PlotError, match="params.json"):
        plots.read_model_runs(folder)

    (folder / "typ_sample_2" / "params.json").write_text(json.dumps(run_params(2)))
    runs = plots.read_model_runs(folder)
    assert [(run.corner, run.sample, run.seed) for run in runs] == [("typ", 1, 1), ("typ", 2, 2)]


def test_model_sndr_must_agree_with_the_bench(tmp_path):
    params = run_params(5)
    loop = model.loop_from_parameters(params, params["temperature"])
    expected, _ = model.tone_sndr(loop, 5)

    good = write_run(tmp_path / "typ_sample_5", params, printed=expected)
    run, = plots.read_model_runs(tmp_path)
    assert plots.model_sndr(run) == pytest.approx(expected, abs=1e-9)
    assert len(run.codes) == model.RECORD

    (good / "command.log").write_text(f"sndr_db = {expected + 1:.3f}\n")
    with pytest.raises(PlotError, match="disagree"):
        plots.model_sndr(run)
    (good / "command.log").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.model_sndr(run)


def test_spectrum_reads_a_tone_in_dbfs():
    count = model.RECORD
    phase = 2 * np.pi * model.TONE_BIN * np.arange(count) / count
    for level in (-1.0, -7.0):
        codes = model.CODES / 2 + model.CODES / 2 * 10 ** (level / 20) * np.sin(phase)
        power = plots.spectrum_dbfs(codes)
        assert int(np.argmax(power)) == model.TONE_BIN
        assert power[model.TONE_BIN] == pytest.approx(level, abs=0.01)


#---- Loop gain ----------------------------------------------------------------
def test_loop_phase_at_the_crossover():
    frequency = np.logspace(5, 9, 401)
    pole = 50e6
    loop = 50e6 / (1j * frequency) / (1 + 1j * frequency / pole)
    crossover = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    phase = plots.loop_phase(frequency, loop, crossover)
    expected = -90 - np.degrees(np.arctan(frequency / pole))
    assert phase == pytest.approx(expected, abs=1e-6)

    # an inverted loop reads half a turn away, as the bench's margin does
    inverted = plots.loop_phase(frequency, -loop, crossover)
    assert inverted == pytest.approx(expected - 180, abs=1e-6)


#---- Limits, netlists and runs ------------------------------------------------
def test_limits_of_the_plotted_rows():
    table = plots.limits()
    assert plots.limit(table, "sndr") == 72
    assert plots.limit(table, "sndr_stretch") == 78
    assert plots.limit(table, "wakeup") == 10
    assert plots.limit(table, "wakeup_stretch") == 3
    with pytest.raises(PlotError, match="no row nokit"):
        plots.limit(table, "nokit")


def test_netlist_view(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench wake\n* opamp, extracted by Magic\n"
                                          ".subckt opamp inp inn\n* tgate\n")
    assert plots.netlist_view(tmp_path) == "transistors, op-amp extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench wake\n* opamp\n* tgate\n")
    assert plots.netlist_view(tmp_path) == "transistors, schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.netlist_view(tmp_path)


def test_a_failed_or_missing_run_stops(tmp_path, monkeypatch):
    with pytest.raises(PlotError, match="no run .* to reuse"):
        plots.bench_run("wake", "typ", tmp_path, reuse=True)

    def failed(command, **_):
        return subprocess.CompletedProcess(command, 1, "wake typ: ngspice error\n", "")

    monkeypatch.setattr(plots.subprocess, "run", failed)
    with pytest.raises(PlotError, match="failed with exit status 1"):
        plots.bench_run("wake", "typ", tmp_path, reuse=False)
    assert "ngspice error" in (tmp_path / "wake_typ.log").read_text()


def test_main_writes_nothing_without_a_signoff_folder(tmp_path):
    with pytest.raises(PlotError, match="no sign-off folder"):
        plots.main(["--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "png"),
                    "--only", "spectrum"])
    assert not (tmp_path / "png").exists()


def test_script_exits_with_a_message(tmp_path):
    result = subprocess.run(["python3", str(ROOT / "doc" / "plot_datasheet.py"), "--signoff",
                             str(tmp_path / "none"), "--out", str(tmp_path), "--only", "spectrum"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("plot_datasheet: no sign-off folder")
