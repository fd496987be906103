# ==============================================================================================
# test_measure.py: tests of the benches' measurement code
# ==============================================================================================
"""Tests of the benches' measurement code (bench/measure.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure as m  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square(period, duty, t_end, rise_at=0.25e-6, vdd=0.9, step=1e-9, edge=20e-9):
    """A trapezoid clock: first rising edge centred at rise_at, given duty, 20 ns edges."""
    t = np.arange(0.0, t_end, step)
    ph = ((t - rise_at + edge / 2) % period) / period
    hi = duty
    e = edge / period
    v = np.where(ph < e, ph / e, np.where(ph < hi, 1.0, np.where(ph < hi + e, 1 - (ph - hi) / e, 0.0)))
    return t, vdd * v


# ---- edges and periods ----

def test_rise_and_fall_edges_of_a_known_clock():
    t, v = square(2.5e-6, 0.25, 20e-6)
    r = m.crossings(t, v, 0.45, "rise")
    f = m.crossings(t, v, 0.45, "fall")
    assert r[0] == pytest.approx(0.25e-6, abs=1e-9)
    # the falling edge lies a quarter period after the rising one: a swapped edge moves it
    assert f[0] - r[0] == pytest.approx(0.625e-6, abs=2e-9)
    assert m.mean_period(r) == pytest.approx(2.5e-6, rel=1e-6)
    assert len(r) == 8


def test_hysteresis_gives_one_edge_on_a_noisy_ramp():
    t = np.linspace(0, 1e-6, 2001)
    v = 0.9 * t / 1e-6 + 0.02 * np.sin(2 * np.pi * t / 5e-9)   # ripple of 20 mV on a slow ramp
    assert len(m.crossings(t, v, 0.45, "rise")) > 1
    assert len(m.crossings(t, v, 0.45, "rise", hyst=0.05)) == 1


def test_full_swing_needs_both_rails():
    t = np.linspace(0, 10e-6, 10001)
    small = 0.45 + 0.3 * np.sin(2 * np.pi * t / 1e-6)   # 0.15 .. 0.75 V: never full swing
    full = 0.45 + 0.45 * np.sin(2 * np.pi * t / 1e-6)
    assert len(m.full_swing_rises(t, small, 0.09, 0.81)) == 0
    assert len(m.full_swing_rises(t, full, 0.09, 0.81)) == 9


def test_cycles_done_time_is_the_fourth_rise_for_three_cycles():
    rises = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert m.cycles_done_time(rises, 3) == 4.0
    assert m.cycles_done_time(rises[:3], 3) is None


def test_window_counts_whole_cycles():
    e = np.arange(200) * 2.0
    w = m.window(e, 20, 128)
    assert len(w) == 129 and w[0] == 40.0 and w[-1] == 296.0
    with pytest.raises(m.MeasureError):
        m.window(e, 100, 128)


def test_mean_period_rejects_too_few_or_unordered_edges():
    with pytest.raises(m.MeasureError):
        m.mean_period([1.0])
    with pytest.raises(m.MeasureError):
        m.mean_period([1.0, 3.0, 2.0])


# ---- phase and slips ----

def test_no_slip_when_locked_with_dither():
    ref = np.arange(150) * 2.5
    other = ref + 1.25 + 0.3 * np.sin(np.arange(150))   # antiphase, dither of 0.12 cycle
    assert m.phase_slips(ref[1:-1], other) == 0


def test_slips_count_whole_cycles_lost():
    ref = np.arange(129) * 2.5
    other = np.arange(140) * 2.5 * (1 - 1 / 50.0) - 0.5   # gains one cycle in 50
    # over the 126 cycles of the window it gains 126 * (2.5 / 2.45 - 1) = 2.57 cycles
    assert m.phase_slips(ref[1:-1], other) == 3


def test_slips_do_not_depend_on_which_train_is_faster():
    ref = np.arange(129) * 2.5
    fast = np.arange(140) * 2.5 / 1.02 - 0.5          # gains 126 * 0.02 = 2.52 cycles
    slow = np.arange(140) * 2.5 / 0.98 - 0.5          # loses as many
    assert m.phase_slips(ref[1:-1], fast) == m.phase_slips(ref[1:-1], slow) == 3


def test_phase_of_needs_a_spanning_train():
    with pytest.raises(m.MeasureError):
        m.phase_of([1.0, 2.0, 3.0], [0.5])


# ---- counts, bit errors, rise ----

def test_ones_count_and_a_factor_of_two():
    vals = np.array([0.9, 0.0, 0.9, 0.9, 0.0, 0.0, 0.0, 0.0])
    assert m.ones_count(vals, 0.45) == 3
    with pytest.raises(m.MeasureError):
        m.ones_count([], 0.45)


def test_bit_errors_each_way():
    code = np.array([0.0, 0.9, 0.9, 0.0, 0.9])
    bs = np.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert m.bit_errors(bs, code, 0.6, 0.45) == 0
    bs_a = bs.copy(); bs_a[0] = 1.2          # a 1 where the code is 0
    bs_b = bs.copy(); bs_b[1] = 0.0          # a 0 where the code is 1
    assert m.bit_errors(bs_a, code, 0.6, 0.45) == 1
    assert m.bit_errors(bs_b, code, 0.6, 0.45) == 1
    with pytest.raises(m.MeasureError):
        m.bit_errors(bs[:3], code, 0.6, 0.45)


def test_rise_min_picks_the_smaller_step_in_both_orders():
    assert m.rise_min([30, 60, 62]) == 2
    assert m.rise_min([30, 32, 62]) == 2
    assert m.rise_min([60, 50, 70]) == -10       # a fall is a negative rise
    with pytest.raises(m.MeasureError):
        m.rise_min([5])


# ---- power, transfer, supply shift, settling ----

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 10e-6, 1001)
    i = 1e-6 + 1e-6 * (np.arange(1001) % 2)   # alternating 1 and 2 uA: mean 1.5 uA
    p = m.mean_power(t, np.full_like(t, 0.9), i, 0.0, 10e-6)
    assert p == pytest.approx(0.9 * 1.5e-6, rel=2e-3)
    # a window on a ramp of current: mean of the window only
    i2 = t / 10e-6 * 2e-6
    assert m.mean_power(t, np.ones_like(t), i2, 5e-6, 10e-6) == pytest.approx(1.5e-6, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, np.ones_like(t), i2, 5e-6, 11e-6)


def test_implied_mean_sign_and_scale():
    assert m.implied_mean(2.5, 2.2, 2.8) == pytest.approx(0.5)
    assert m.implied_mean(2.35, 2.2, 2.8) == pytest.approx(0.25)
    with pytest.raises(m.MeasureError):
        m.implied_mean(2.5, 2.8, 2.2)           # code 1 must be the slower


def test_supply_shift_picks_the_largest_in_both_orders():
    assert m.supply_shift_pct([0.2, 0.4, 0.6], [0.21, 0.43, 0.6]) == pytest.approx(3.0)
    assert m.supply_shift_pct([0.2, 0.4, 0.6], [0.23, 0.41, 0.6]) == pytest.approx(3.0)
    assert m.supply_shift_pct([0.23, 0.4], [0.2, 0.4]) == pytest.approx(3.0)   # a fall counts too
    with pytest.raises(m.MeasureError):
        m.supply_shift_pct([0.1], [0.1, 0.2])


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-6, 100001)
    x = 60e-9 * (1 - np.exp(-t / 10e-6))
    # within 10% after t = tau * ln(10) = 23.03 us
    assert m.settle_time(t, x, 60e-9, 0.10) == pytest.approx(23.03e-6, abs=0.05e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, x, 0.0, 0.1)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, x, 120e-9, 0.1)        # ends outside the band


# ---- files ----

def test_read_wrdata_reads_a_written_case():
    d = m.read_wrdata(CASES / "wrdata_clock.txt")
    assert set(d) == {"time", "v(clk)", "i(vdd)"}
    r = m.crossings(d["time"], d["v(clk)"], 0.45, "rise")
    assert m.mean_period(r) == pytest.approx(2.0e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_text.txt", "wrdata_backwards.txt",
                                  "wrdata_noheader.txt", "wrdata_empty.txt", "no_such_file.txt"])
def test_read_wrdata_refuses_garbled_files(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / name)


def test_rest_margins_sign_and_size():
    # a node that rests low from 0 to 1 us, is high from 1.1 to 2 us, low again from 2.1 us
    t = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1, 4.0]) * 1e-6
    v = np.array([0.0, 0.0, 0.9, 0.9, 0.0, 0.0, 0.9, 0.9])
    got = m.rest_margins(np.array([0.7e-6, 1.5e-6, 2.2e-6]), t, v, 0.09)
    # rises through 0.09 V at 1.01 us and 3.01 us
    assert got[0] == pytest.approx(0.31e-6, abs=1e-12)      # 310 ns still low
    assert got[1] == pytest.approx(-0.49e-6, abs=1e-12)     # already high for 490 ns
    assert got[2] == pytest.approx(0.81e-6, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.rest_margins(np.array([]), t, v, 0.09)


def test_frequency_mismatch_sign():
    # the SCO 1% faster: its period is 1/1.01 of the DCO's
    assert m.frequency_mismatch_pct(2.5e-6 / 1.01, 2.5e-6) == pytest.approx(1.0, rel=1e-9)
    assert m.frequency_mismatch_pct(2.5e-6 * 1.01, 2.5e-6) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(m.MeasureError):
        m.frequency_mismatch_pct(0.0, 2.5e-6)


def test_handoff_errors_checks_the_whole_register_window():
    # the code is 1 from 0 to 10 us; the handed-over data follows it 0.5 us late
    t = np.linspace(0, 20e-6, 20001)
    code = np.where(t < 10e-6, 0.9, 0.0)
    late = np.where(t < 10.5e-6, 1.2, 0.0)
    edges = np.array([5e-6, 10.2e-6, 15e-6])
    # at 10.2 us the code is already 0 but the data still 1: one error
    assert m.handoff_errors(t, late, code, edges, 1e-9, 1e-9, 0.6, 0.45) == 1
    # data that moves 0.3 ns after an edge breaks a 1 ns hold, not the sample at the edge
    tt = np.array([0.0, 9.0e-6, 10.0e-6, 10.0e-6 + 1e-13, 10.0e-6 + 0.3e-9, 10.0e-6 + 0.3e-9 + 1e-13,
                   20e-6])
    code2 = np.array([0.0, 0.0, 0.0, 0.9, 0.9, 0.9, 0.9])      # rises at 10 us
    data2 = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2])      # follows 0.3 ns later
    e2 = np.array([10e-6 - 0.5e-9])                            # an edge before both move
    assert m.handoff_errors(tt, data2, code2, e2, 1e-9, 0.0, 0.6, 0.45) == 0
    assert m.handoff_errors(tt, data2, code2, e2, 1e-9, 1e-9, 0.6, 0.45) == 1
    with pytest.raises(m.MeasureError):
        m.handoff_errors(t, late, code, np.array([]), 1e-9, 1e-9, 0.6, 0.45)


def test_read_wrdata_one_row_only_when_asked(tmp_path):
    # a table of operating-point scalars has one row: read it when asked, refuse it as a waveform
    path = tmp_path / "op.txt"
    path.write_text(" vgn_op vgp_op\n 3.1e-01 6.2e-01\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path)
    row = m.read_wrdata(path, least_rows=1)
    assert row["vgn_op"][0] == pytest.approx(0.31) and row["vgp_op"][0] == pytest.approx(0.62)
