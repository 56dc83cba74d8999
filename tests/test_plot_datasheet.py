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
from PIL import Image

from ns_sar import model

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)
PlotError = plots.PlotError


# Rounded from a typ sample run of the model bench
def run_params(seed=3):
    return {"vref": 1.0, "vdd": 1.2, "temperature": 27.0, "noise_seed": seed,
            "weights_p": [float(1 << bit) for bit in range(10)],
            "weights_n": [float(1 << bit) for bit in range(10)],
            "ctot_p": 14.3e-12, "ctot_n": 14.3e-12, "alpha": 0.95, "gain_g": 4.0,
            "opamp_gain": 1e4, "opamp_offset": -0.9e-3, "comparator_offset": 0.4e-3,
            "keep_above": True, "k": 0.9, "opamp_noise": 67e-6, "opamp_flicker": 9.6e-11,
            "comparator_noise": 500e-6, "g_a": 0.9997, "g_b": 0.9994, "c_a": 1.0008,
            "c_b": 1.0011, "opamp_swing": 1.19, "pair2_levels": [-0.6, 0.0, 0.6],
            "pair2_transfer": [-0.12825, 0.0, 0.12825]}


def model_log(first, second=None):
    text = f"k = 0.9\nsndr_db = {first:.3f}\n"
    return text if second is None else text + f"sndr2_db = {second:.3f}\n"


def write_run(folder, params, printed=None):
    folder.mkdir(parents=True)
    (folder / "params.json").write_text(json.dumps(params))
    if printed is not None:
        (folder / "command.log").write_text(model_log(*printed))
    return folder


def fake_run(name, corner, sample, first, second):
    return plots.ModelRun(Path(name), corner, sample, {}, sndr={1: first, 2: second})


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
    cycles = hold * 2.048e6
    assert cycles >= 1 and cycles == pytest.approx(round(cycles), abs=0.01)

    text = plots.WAKE_DECK.read_text()
    deck = tmp_path / "wake.sp"
    deck.write_text(plots.HOLD.sub(".param t_wake=2.441u", text))
    assert plots.wake_timing(deck)[1] == pytest.approx(2.441e-6)
    deck.write_text(text.replace(".param t_release", ".param t_free"))
    with pytest.raises(PlotError, match="t_release"):
        plots.wake_timing(deck)
    deck.write_text(plots.HOLD.sub(".param t_wake={5/2.048meg}", text))
    with pytest.raises(PlotError, match="not a SPICE number"):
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


def test_worst_run_of_each_mode_in_both_orders():
    first_low = fake_run("a", "slow_hot", 7, 74.2, 90.1)
    second_low = fake_run("b", "fast_hot", 3, 88.4, 73.0)
    middle = fake_run("c", "typ", 2, 80.0, 80.0)
    for runs in ([first_low, middle, second_low], [second_low, middle, first_low]):
        assert plots.worst(runs, 1) is first_low
        assert plots.worst(runs, 2) is second_low
        assert plots.worst_runs(runs) == {1: first_low, 2: second_low}


def test_worst_run_without_a_second_order_figure_fails():
    runs = [fake_run("a", "typ", 1, 80.0, 81.0), plots.ModelRun(Path("b"), "typ", 2, {},
                                                                 sndr={1: 82.0})]
    assert plots.worst(runs, 1) is runs[0]
    with pytest.raises(PlotError, match="b has no sndr2_db"):
        plots.worst(runs, 2)
    with pytest.raises(PlotError, match="no model runs"):
        plots.worst([], 1)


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
    first, _ = model.tone_sndr(loop, 5)
    second, _ = model.tone_sndr(loop, 5, order=2)
    assert abs(first - second) > 0.01

    good = write_run(tmp_path / "typ_sample_5", params, printed=(first, second))
    run, = plots.read_model_runs(tmp_path)
    assert plots.model_sndr(run) == pytest.approx({1: first, 2: second}, abs=1e-9)
    assert [len(run.codes[order]) for order in (1, 2)] == [model.RECORD, model.RECORD]

    # the two figures swapped, each one off, or the second missing
    for printed, figure in (((second, first), "sndr_db"), ((first + 1, second), "sndr_db"),
                            ((first, second - 1), "sndr2_db")):
        (good / "command.log").write_text(model_log(*printed))
        with pytest.raises(PlotError, match=f"{figure} .* disagree"):
            plots.model_sndr(run)
    (good / "command.log").write_text(model_log(first))
    with pytest.raises(PlotError, match="prints no sndr2_db"):
        plots.model_sndr(run)
    (good / "command.log").write_text(model_log(first) + "sndr2_db = nan\n")
    with pytest.raises(PlotError, match="sndr2_db is nan"):
        plots.model_sndr(run)
    (good / "command.log").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.model_sndr(run)


def test_model_source_names_the_run_of_each_mode(tmp_path):
    heading = "* The cells of bench model\n* opamp, extracted by Magic\n"
    first = write_run(tmp_path / "slow_hot_sample_7", run_params(7))
    second = write_run(tmp_path / "fast_hot_sample_3", run_params(3))
    for folder in (first, second):
        (folder / "cells.spice").write_text(heading)
    runs = {run.sample: run for run in plots.read_model_runs(tmp_path)}

    text = plots.model_source({1: runs[7], 2: runs[3]})
    assert text.splitlines() == [
        f"Model in first order, parameters from the block runs in {first}, noise seed 7 "
        f"(transistors, op-amp extracted)",
        f"Model in second order, parameters from the block runs in {second}, noise seed 3 "
        f"(transistors, op-amp extracted)"]
    assert plots.model_source({1: runs[3], 2: runs[3]}) == (
        f"Model in both modes, parameters from the block runs in {second}, noise seed 3 "
        f"(transistors, op-amp extracted)")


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


def test_loop_figures_of_every_plotted_network(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"{network}_pm_deg = {60 + index}\n{network}_ugf_mhz = {10 + index}\n"
             for index, network in enumerate(("integration", "hold", "copy", "transfer"))]
    log.write_text("".join(lines) + "reset_gain_margin_db = 6.2\ndc_gain_db = 81.1\n")
    figures = plots.loop_figures(log)
    assert figures["copy_pm_deg"] == 62 and figures["copy_ugf_mhz"] == 12
    assert figures["transfer_pm_deg"] == 63 and figures["transfer_ugf_mhz"] == 13
    assert len(figures) == 8

    log.write_text("".join(lines[:3]))
    with pytest.raises(PlotError, match="prints no transfer_pm_deg, transfer_ugf_mhz"):
        plots.loop_figures(log)


#---- Limits, netlists and runs ------------------------------------------------
def test_limits_of_the_plotted_rows():
    table = plots.limits()
    assert plots.limit(table, "sndr") == 72
    assert plots.limit(table, "sndr_stretch") == 78
    assert plots.limit(table, "wakeup") == 10
    assert plots.limit(table, "wakeup_stretch") == 3
    assert plots.limit(table, "sndr2") == 72
    with pytest.raises(PlotError, match="no row nokit"):
        plots.limit(table, "nokit")


def test_sndr_limits_share_a_line_only_when_equal():
    table = {"sndr": 72, "sndr2": 72, "sndr_stretch": 78}
    assert plots.limit_lines(table) == {72.0: ["first order", "second order"],
                                        78.0: ["first-order stretch"]}
    table["sndr2"] = 75
    assert plots.limit_lines(table) == {72.0: ["first order"], 75.0: ["second order"],
                                        78.0: ["first-order stretch"]}
    del table["sndr2"]
    with pytest.raises(PlotError, match="no row sndr2"):
        plots.limit_lines(table)


def test_netlist_view(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench wake\n* opamp, extracted by Magic\n"
                                          ".subckt opamp inp inn\n* tgate\n")
    assert plots.netlist_view(tmp_path) == "transistors, op-amp extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench wake\n* opamp\n* tgate\n")
    assert plots.netlist_view(tmp_path) == "transistors, schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.netlist_view(tmp_path)


def test_saved_png_names_its_script_and_source(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    fig, (axis,) = plots.figure(pyplot, (2, 1.5))
    axis.plot([0, 1], [1, 0])
    path = plots.save(fig, tmp_path, "line.png", "Model in both modes, typ_sample_4")
    pyplot.close(fig)
    with Image.open(path) as image:
        assert image.text["Comment"] == "Generated by doc/plot_datasheet.py"
        assert image.text["Source"] == "Model in both modes, typ_sample_4"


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
