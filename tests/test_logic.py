#-------------------------------------------------------------------------------
# test_logic.py            Sequencer bench runner and its log reader
#-------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CLEAN = "dc input 0.30: means 0.250 0.250\nsummary: checks 1200 failures 0 unknown_outputs 0 listed_misses 0\n"


#---- Whole bench ---------------------------------------------------------------
def test_bench_passes(tmp_path):
    counts, misses, log = bench.run(tmp_path)
    assert counts["failures"] == 0, log
    assert counts["unknown_outputs"] == 0, log
    assert counts["checks"] > 1000000, log
    assert (tmp_path / "logic.log").is_file()


#---- Log reader ----------------------------------------------------------------
def test_counts_read():
    counts, misses = bench.tally(CLEAN)
    assert counts == {"checks": 1200, "failures": 0, "unknown_outputs": 0, "listed_misses": 0}
    assert misses == []


def test_counts_kept_apart():
    log = ("FAIL at 10.0 ns: run half 3: track\n"
           "FAIL at 20.0 ns: run half 9: cmp_clk\n"
           "summary: checks 500 failures 7 unknown_outputs 12 listed_misses 0\n")
    counts, misses = bench.tally(log)
    assert (counts["checks"], counts["failures"], counts["unknown_outputs"]) == (500, 7, 12)


def test_listed_miss_not_counted():
    log = ("listed miss: k 0.85 offset -6 input 0.3 from wake: mean 0.000, ovr high\n"
           "listed miss: k 0.85 offset +6 input 1022.7 from wake: mean 1023.000, ovr high\n"
           "summary: checks 900 failures 0 unknown_outputs 0 listed_misses 2\n")
    counts, misses = bench.tally(log)
    assert counts["failures"] == 0
    assert counts["listed_misses"] == 2
    assert misses[1].startswith("listed miss: k 0.85 offset +6")


@pytest.mark.parametrize("log", [
    "",
    "FAIL at 12.0 ns: wake wait\n",
    "summary: checks 12 failures 0 unknown_outputs 0\n",
    "summary: checks 12 failures x unknown_outputs 0 listed_misses 0\n",
    CLEAN + CLEAN,
    "summary: checks 0 failures 0 unknown_outputs 0 listed_misses 0\n",
    "summary: checks 5 failures 6 unknown_outputs 0 listed_misses 0\n",
    "FAIL at 1.0 ns: a\nsummary: checks 5 failures 0 unknown_outputs 0 listed_misses 0\n",
    "summary: checks 5 failures 0 unknown_outputs 0 listed_misses 1\n",
    "listed miss: a\nsummary: checks 5 failures 0 unknown_outputs 0 listed_misses 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(bench.BenchError):
        bench.tally(log)


#---- Runner --------------------------------------------------------------------
def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None if name == "iverilog" else "/bin/true")
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.run(tmp_path)


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(;\nendmodule\n")
    monkeypatch.setattr(bench, "SOURCES", [broken])
    with pytest.raises(bench.BenchError, match="iverilog exited"):
        bench.run(tmp_path / "run")


@pytest.mark.parametrize("body", [
    'initial #5 $fatal(1, "watchdog at %0t ns", $time);',
    'initial begin #5 $display("watchdog at %0t ns", $time); $finish; end',
    'initial #5 $finish;',
])
def test_stopped_testbench_fails(monkeypatch, tmp_path, body):
    source = tmp_path / "stopped.sv"
    source.write_text(f"module stopped;\n    {body}\nendmodule\n")
    monkeypatch.setattr(bench, "SOURCES", [source])
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path / "run")


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() != 0
