# ==============================================================================================
# test_runner.py: tests of the runner and the record loop
# ==============================================================================================
"""Tests of bench/runner.py and the record loop (bench/record.ctl) on small known circuits."""

import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import decks  # noqa: E402
import measure as m  # noqa: E402
import runner  # noqa: E402

# a 1 MHz square-ish wave from a sine: rising edges through vh at 0, 1, 2 ... us
SINE = """\
* record test
VDDA vdda 0 1.0
VS a 0 sin(0.5 0.5 1meg 0 0 -90)
RS a 0 1k
.control
save time v(vdda) v(a)
{record}rusage time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(a)
.endc
.end
"""


def record_run(tmp_path, guess, need=8):
    wall, thread = runner.run_ngspice(tmp_path, SINE.format(record=decks.record(["v(a)"], need, guess)))
    log = (tmp_path / "ngspice.log").read_text()
    w = m.read_wrdata(tmp_path / "wave.txt")
    rises = m.crossings(w["time"], w["v(a)"], 0.5, "rise", hyst=0.1)
    return rises, log.count("Initial Transient Solution"), w["time"][-1]


def test_a_good_guess_makes_one_transient(tmp_path):
    rises, runs, t_end = record_run(tmp_path, 1.0e-6)
    assert runs == 1
    assert len(rises) >= 8
    assert t_end == pytest.approx(1e-6 + 7.5e-6, rel=1e-6)


def test_a_short_guess_reruns_once_from_the_start_long_enough(tmp_path):
    rises, runs, t_end = record_run(tmp_path, 0.5e-6)
    assert runs == 2
    assert len(rises) >= 8
    # the first run (4.75 us) held rising edges at ~0.5 .. 4.5 us: 5 of them, so 4.75 us * 7.5 / 4
    assert t_end == pytest.approx(4.75e-6 * 7.5 / 4, rel=1e-6)
    np.testing.assert_allclose(np.diff(rises), 1e-6, rtol=1e-3)


def test_a_ring_that_never_rises_leaves_a_short_record(tmp_path):
    deck = SINE.replace("sin(0.5 0.5 1meg 0 0 -90)", "0.2").format(
        record=decks.record(["v(a)"], 8, 1e-6, limit=20e-6))
    runner.run_ngspice(tmp_path, deck)
    w = m.read_wrdata(tmp_path / "wave.txt")
    assert w["time"][-1] == pytest.approx(20e-6)           # four times, capped at the limit
    with pytest.raises(m.MeasureError):
        m.open_period(m.crossings(w["time"], w["v(a)"], 0.5, "rise"))


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(runner.RunError):
        runner.run_ngspice(tmp_path, "* bad\nR1 a 0 1k\n.control\ntran 1n 1u\nprint v(nosuch)\n.endc\n.end\n")


def test_next_guess_follows_the_runs_before(tmp_path):
    assert decks.next_guess({}, {}, "sco", 0) == decks.FIRST_GUESS
    assert decks.next_guess({1.0: 2.5e-6}, {}, "sco", 0) == pytest.approx(1.15 * 2.5e-6)
    t_sco = {1.0: 2.5e-6, 1.25: 2.7e-6}
    assert decks.next_guess(t_sco, {}, "sco", 0) == pytest.approx(2.7e-6 + 1.1 * 0.2e-6)
    t_sco[1.5] = 2.9e-6
    assert decks.next_guess(t_sco, {}, "dco", 0) == pytest.approx(2.5e-6)
    assert decks.next_guess(t_sco, {0: 2.3e-6}, "dco", 1) == pytest.approx(2.3e-6 + 2.5 * 0.4e-6)


def slow(x, delay):
    time.sleep(delay)
    return x


def boom():
    raise ValueError("boom")


def test_side_by_side_keeps_the_order_and_overlaps(monkeypatch):
    monkeypatch.setattr(runner, "cores_free", lambda: True)
    t0 = time.monotonic()
    got = runner.side_by_side([(slow, "a", 0.6), (slow, "b", 0.1), (slow, "c", 0.3)], poll=0.05)
    assert got == ["a", "b", "c"]
    assert time.monotonic() - t0 < 1.0                      # one after another would take 1.0 s


def test_side_by_side_runs_one_at_a_time_without_a_free_core(monkeypatch):
    monkeypatch.setattr(runner, "cores_free", lambda: False)
    t0 = time.monotonic()
    got = runner.side_by_side([(slow, 1, 0.2), (slow, 2, 0.2), (slow, 3, 0.2)], poll=0.05)
    assert got == [1, 2, 3]
    assert time.monotonic() - t0 >= 0.6


def test_side_by_side_raises_a_task_failure_after_all_ended(monkeypatch):
    monkeypatch.setattr(runner, "cores_free", lambda: True)
    t0 = time.monotonic()
    with pytest.raises(ValueError):
        runner.side_by_side([(slow, 1, 0.3), (boom,)], poll=0.05)
    assert time.monotonic() - t0 >= 0.3


def test_run_icarus_refuses_a_parameter_that_is_not_a_number(tmp_path):
    src = tmp_path / "t.sv"
    src.write_text("`timescale 1ns/1ps\nmodule t #(parameter real P = 1.0);\n"
                   "initial begin $display(\"p = %g\", P); $finish; end\nendmodule\n")
    assert "p = 2.5" in runner.run_icarus(tmp_path, "t", [src], {"P": 2.5})
    for bad in ("x", float("nan"), True):
        with pytest.raises(runner.RunError):
            runner.run_icarus(tmp_path, "t", [src], {"P": bad})
    with pytest.raises(runner.RunError):
        runner.run_icarus(tmp_path, "t", [tmp_path / "none.sv"])
