#-------------------------------------------------------------------------------
# test_sequencer.py        Sequencer testbench under Icarus
#-------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "rtl" / "run_sequencer_tb.py"

spec = importlib.util.spec_from_file_location("run_sequencer_tb", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


#---- Testbench -----------------------------------------------------------------
def test_testbench_passes(tmp_path):
    passed, failed, log = runner.run(tmp_path)
    assert failed == 0, log
    assert passed > 10000, log


#---- Summary parser ------------------------------------------------------------
def test_summary_read():
    assert runner.tally("dc input 0.3\n1200 passed, 3 failed\n") == (1200, 3)
    assert runner.tally("7 passed, 0 failed") == (7, 0)


@pytest.mark.parametrize("log", [
    "",
    "FAIL at 12.0 ns: wake wait\n",
    "12 passed 0 failed\n",
    "12 passed, x failed\n",
    "12 passed, 0 failed\n12 passed, 0 failed\n",
    "0 passed, 0 failed\n",
])
def test_summary_rejects_garbled_log(log):
    with pytest.raises(runner.BenchError):
        runner.tally(log)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(runner.shutil, "which", lambda name: None)
    with pytest.raises(runner.BenchError):
        runner.run(Path("/nonexistent"))
