# ==============================================================================================
# test_thread_table.py: tests of the thread-seconds table
# ==============================================================================================
"""Tests of the thread-seconds table (bench/thread_table.py) on run folders with known times."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import thread_table as tt  # noqa: E402

DECK_LOG = """Circuit: * run at tt
Total analysis time (seconds) = 12.5
Total analysis time (seconds) = 7.5
wall_s = 25
"""
COMMAND_LOG = """wall_s_open_c1p00 = 30.0
thread_s_open_c1p00 = 29.0
thread_s = 400.5
wall_s = 210
"""


def tree(tmp_path, files):
    for rel, text in files.items():
        path = tmp_path / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_sums_each_bench_and_part(tmp_path):
    top = tree(tmp_path, {
        "bbpll_cdc/spec/periods/tt_temp_0/run.log": DECK_LOG,
        "bbpll_cdc/spec/periods/tt_temp_27/run.log": DECK_LOG.replace("12.5", "2.5"),
        "bbpll_cdc/spec/cdc/tt/command.log": COMMAND_LOG,
        "bbpll_cdc/faults/startup_open/spec/startup/tt/run.log": DECK_LOG,
    })
    rows = tt.table(top)
    assert rows[("bbpll_cdc", "main", "periods")] == [2, 20.0 + 10.0, 50.0]
    assert rows[("bbpll_cdc", "main", "cdc")] == [1, 400.5, 210.0]
    assert rows[("bbpll_cdc", "startup_open", "startup")] == [1, 20.0, 25.0]


def test_command_takes_the_total_not_a_run_line(tmp_path):
    top = tree(tmp_path, {"x/spec/cdc/tt/command.log": COMMAND_LOG})
    assert tt.table(top)[("x", "main", "cdc")][1] == 400.5      # not 29.0, not their sum


@pytest.mark.parametrize("name, text", [
    ("run.log", "wall_s = 3\n"),                                            # no analysis time
    ("run.log", "Total analysis time (seconds) = fast\n"),                  # garbled number
    ("command.log", "wall_s = 3\n"),                                        # no thread_s
    ("command.log", "thread_s = 1\nthread_s = 2\n"),                        # two totals
])
def test_a_log_without_a_clear_thread_time_fails(tmp_path, name, text):
    top = tree(tmp_path, {f"x/spec/b/tt/{name}": text})
    with pytest.raises(tt.TableError):
        tt.table(top)


def test_no_logs_fails(tmp_path):
    with pytest.raises(tt.TableError):
        tt.table(tmp_path)
    assert tt.main([str(tmp_path)]) == 1
