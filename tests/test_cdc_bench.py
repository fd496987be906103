# ==============================================================================================
# test_cdc_bench.py: tests of the run checks, open-loop window, detuned values
# ==============================================================================================
"""Tests of the benches' run checks (log faults, R2-6), the open-loop window and the detuned values."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import cdc_bench  # noqa: E402
import decks  # noqa: E402
import measure as m  # noqa: E402
import runner  # noqa: E402


def test_a_start_state_on_a_missing_node_voids_the_run():
    # the line ngspice 45 prints for an .ic on a node the (extracted) netlist lacks
    log = "Circuit: x\nWarning : IC on non-existent node - xdut.xosc.xd.load, ignored\nNo. of Data Rows : 9\n"
    assert runner.log_faults(log) == ["Warning : IC on non-existent node - xdut.xosc.xd.load, ignored"]


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 2.5e-20: trouble with node \"x\"",
    "Error: no such vector v(xdut.sco_a)",
    "Warning from checkvalid: w = 20u is greater than wmax",
])
def test_other_faults_void_the_run(line):
    assert runner.log_faults(f"a\n{line}\nb\n") == [line.strip()]


def test_a_clean_log_has_no_faults():
    log = "Circuit: x\nUsing SPARSE 1.3\nTotal analysis time (seconds) = 4.2\nNo. of Data Rows : 9\n"
    assert runner.log_faults(log) == []


@pytest.mark.parametrize("line", ["doAnalyses: Too many iterations without convergence",
                                  "tran simulation interrupted"])
def test_an_interrupted_transient_voids_the_run(line):
    # no deck stops a transient (bench/record.ctl): an interruption is a failure
    assert runner.log_faults(f"a\n{line}\nb\n") == [line]


def test_open_period_takes_the_cycles_after_the_settling_edges():
    # the first OPEN_SKIP periods are longer (settling), the next OPEN_NCYC 2.5 us, the rest 2 us:
    # one edge too few or too many left out, or one cycle too many, would take a 3 or 2 us in
    skip, ncyc = m.OPEN_SKIP, m.OPEN_NCYC
    rises = np.cumsum([1e-6] + [3.0e-6] * skip + [2.5e-6] * ncyc + [2.0e-6] * 3)
    assert m.open_period(rises) == pytest.approx(2.5e-6, rel=1e-9)


def test_open_period_refuses_a_short_record():
    with pytest.raises(m.MeasureError):
        m.open_period(np.arange(m.OPEN_EDGES - 1) * 1e-6)


def test_a_faster_sco_acts_as_a_smaller_sensor():
    # T = 2.5 us, K = 0.5 us/pF: 1 % faster SCO = 0.05 pF less sensor; 1 % slower = 0.05 pF more
    got = cdc_bench.detuned_values(1.0, [1.0, -1.0], 2.5e-6, 0.5e-6)
    assert got == pytest.approx([0.95, 1.05], abs=1e-12)


def test_detuned_values_refuse_a_flat_or_falling_slope():
    with pytest.raises(m.MeasureError):
        cdc_bench.detuned_values(1.0, [1.0], 2.5e-6, 0.0)


def test_parse_detune_gives_mean_plus_and_minus_three_sigma():
    assert cdc_bench.parse_detune(["--detune", "0.2,0.9"]) == pytest.approx([2.9, -2.5])
    assert cdc_bench.parse_detune([]) is None
    for bad in (["--detune"], ["--detune", "0.2"], ["--detune", "a,b"], ["--detune", "0.2,0"]):
        with pytest.raises(SystemExit):
            cdc_bench.parse_detune(bad)
