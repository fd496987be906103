# ==============================================================================================
# test_ring_noise.py: tests of the ring's noise figures and their bench
# ==============================================================================================
"""Tests of bench/noise.py and the ring_noise bench: the stage-size reader, the fits, the gate-line conversions, the
stage weights' edge pairing, and its refusals of missing or garbled inputs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import measure as m  # noqa: E402
import noise as rn  # noqa: E402

GRID = 10 ** np.linspace(-1, 7, 81)      # the bench's grid: 0.1 Hz to 10 MHz, 10 a decade


# ---- stage sizes from ring.sp -----------------------------------------------------------------

def test_spice_values():
    assert rn.spice_value("7.0u") == pytest.approx(7e-6)
    assert rn.spice_value("1.25MEG") == pytest.approx(1.25e6)
    assert rn.spice_value("10") == 10.0
    with pytest.raises(rn.NoiseError):
        rn.spice_value("1.x5u")


def test_the_ring_stages_are_read_from_ring_sp():
    sizes = rn.stage_sizes()
    assert sorted(sizes) == [1, 2, 3, 4, 5]
    assert sizes[1]["wns"] == "1.875u" and sizes[1]["lns"] == "10u" and sizes[1]["wps"] == "7.0u"
    assert sizes[2]["lni"] == "6u" and sizes[2]["wns"] == "1.125u"
    assert sizes[3]["wns"] == "0.42u" and sizes[5]["lni"] == "2u"
    for k in sizes:
        assert set(rn.SIZE_KEYS) <= set(sizes[k])


def test_the_planted_stage1_length_is_read(tmp_path):
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    patch = CASES / "ring_noise_stage1_lns.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    sizes = rn.stage_sizes(tmp_path / "spice" / "ring.sp")
    assert sizes[1]["lns"] == "1u"
    assert sizes[2]["lns"] == "10u"                   # the other stages unchanged
    assert rn.stage_sizes()[1]["lns"] == "10u"        # and the project's file untouched


def _ring_copy(tmp_path, old, new):
    text = (ROOT / "spice" / "ring.sp").read_text()
    assert old in text
    path = tmp_path / "ring.sp"
    path.write_text(text.replace(old, new, 1))
    return path


def test_continuation_lines_and_spaced_equals_are_read(tmp_path):
    path = _ring_copy(tmp_path, "wns=1.875u lns=10u", "wns = 1.875u\n+ lns=3u")
    assert rn.stage_sizes(path)[1]["lns"] == "3u"


@pytest.mark.parametrize("old,new", [
    ("X3 VDDA VSS VBP IREF N2 N3", "XQ3 VDDA VSS VBP IREF N2 N3"),            # stage 3 missing
    ("wns=1.875u lns=10u", "wns=1.8x75u lns=10u"),                              # garbled value
    ("wns=1.875u lns=10u", "wns=1.875u"),                                       # a size missing
    ("wns=1.875u lns=10u", "wns=1.875u lns=10u wxx=1u"),                        # unknown key
    ("X1 VDDA VSS VBP IREF N5 N1", "X1 VDDA VSS VBP VBN N5 N1"),                # other gate line
    ("N5 N1 starved_inv", "N5 N1 inv"),                                          # another cell
    ("wns=1.875u lns=10u", "wns=1.875u lns=10u lns=1u"),                        # given twice
])
def test_a_garbled_stage_line_fails(tmp_path, old, new):
    with pytest.raises(rn.NoiseError):
        rn.stage_sizes(_ring_copy(tmp_path, old, new))


def test_a_missing_ring_file_fails(tmp_path):
    with pytest.raises(rn.NoiseError):
        rn.stage_sizes(tmp_path / "nothing.sp")


# ---- fits ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("a,b", [(2e-13, 3e-9), (3e-9 / 1e3, 2e-13 * 1e3)])
def test_fit_own_finds_white_and_flicker(a, b):
    # two spectra with the corner at 15 kHz and at 0.07 Hz: each value comes back within 1 %
    fa, fb, resid = rn.fit_own(GRID, a + b / GRID)
    assert fa == pytest.approx(a, rel=0.01) and fb == pytest.approx(b, rel=0.01)
    assert resid < 1e-6


def test_fit_own_leaves_out_what_lies_above_its_range():
    s = (1e-13 + 1e-9 / GRID) * (1 + (GRID / 3e6) ** 2)     # an inner pole's rise at 3 MHz
    fa, fb, _ = rn.fit_own(GRID, s)
    assert fa == pytest.approx(1e-13, rel=0.01) and fb == pytest.approx(1e-9, rel=0.01)


def test_fit_common_finds_its_pole():
    a, b, fp = 6e-12, 5e-10, 2.9e4
    fa, fb, ffp, resid, fmax = rn.fit_common(GRID, rn.common_model(GRID, a, b, fp))
    assert fa == pytest.approx(a, rel=0.02) and fb == pytest.approx(b, rel=0.02)
    assert ffp == pytest.approx(fp, rel=0.02)
    assert fmax <= 4 * ffp * 1.01 and resid < 1e-3


def test_fit_common_keeps_to_the_pole_when_the_tail_is_slower():
    # a second, slower roll-off far above the pole (the legs' many devices) must not move it
    a, b, fp = 1e-11, 2e-9, 1.6e4
    s = rn.common_model(GRID, a, b, fp) + a * 1e-3 / (1 + GRID / 1e7)
    fa, fb, ffp, _, _ = rn.fit_common(GRID, s)
    assert ffp == pytest.approx(fp, rel=0.05)
    assert fa == pytest.approx(a, rel=0.05) and fb == pytest.approx(b, rel=0.05)


@pytest.mark.parametrize("bad", [
    lambda s: s[:3],                                  # too short (and unequal lengths)
    lambda s: np.where(np.arange(len(s)) == 5, np.nan, s),
    lambda s: -s,
])
def test_the_fits_refuse_garbled_spectra(bad):
    s = rn.common_model(GRID, 1e-12, 1e-9, 1e4)
    with pytest.raises(rn.NoiseError):
        rn.fit_own(GRID, bad(s))
    with pytest.raises(rn.NoiseError):
        rn.fit_common(GRID, bad(s))


# ---- gate line to relative current and frequency -------------------------------------------------

def test_weighted_gm_over_i():
    # the heavier stage pulls G to itself: weights 3:1 on 10/V and 6/V give 9/V, not 8/V
    assert rn.weighted_gm_over_i([0.3, 0.1], [10.0, 6.0]) == pytest.approx(9.0)
    assert rn.weighted_gm_over_i([0.1, 0.3], [10.0, 6.0]) == pytest.approx(7.0)
    with pytest.raises(rn.NoiseError):
        rn.weighted_gm_over_i([0.1, 0.3], [10.0, -6.0])


def test_common_side_takes_half_the_difference():
    # difference PSD 2e-13 V^2/Hz, G = 10/V: one ring 1e-13 * 100 = 1e-11 /Hz
    got = rn.common_side(np.array([2e-13]), [0.5, 0.5], [10.0, 10.0])
    assert got[0] == pytest.approx(1e-11)


def test_ring_common_with_opposite_lines_adds_up():
    # dn = x, dp = -x (IREF up pulls VBP down): y = cn x + cp x, S_y = (cn + cp)^2 S_x, half a ring
    sx = np.array([1.0, 4.0])
    cross, ring = rn.ring_common(sx, sx, 4 * sx, 3.0, 2.0)
    assert cross == pytest.approx(-sx / 2)
    assert ring == pytest.approx(25 * sx / 2)
    # dn, dp independent: no cross term, the parts add in power
    cross, ring = rn.ring_common(sx, 2 * sx, 3 * sx, 3.0, 2.0)
    assert cross == pytest.approx(0 * sx)
    assert ring == pytest.approx((9 + 4 * 2) * sx / 2)


# ---- stage weights ------------------------------------------------------------------------------

VDD = 0.9
# stage delays (s) in ring order, all unequal; stage 2 falling slightly negative, as in the ring
DELAY = {(1, "P"): 700e-9, (2, "N"): -2e-9, (3, "P"): 150e-9, (4, "N"): 120e-9, (5, "P"): 230e-9,
         (1, "N"): 650e-9, (2, "P"): 280e-9, (3, "N"): 135e-9, (4, "P"): 170e-9, (5, "N"): 140e-9}
ORDER = [(1, "P"), (2, "N"), (3, "P"), (4, "N"), (5, "P"),
         (1, "N"), (2, "P"), (3, "N"), (4, "P"), (5, "N")]


def _ring_waves(cycles=7, ramp=4e-9, drop=None, delay=DELAY):
    """Five nodes of a ring whose stage edges follow `delay`; crossings of VDD/2 at the event
    times, linear ramps of `ramp`.  drop = (k, n): node k misses its n-th edge."""
    period = sum(delay.values())
    events = {k: [] for k in rn.STAGES}
    t = 1e-6
    for _ in range(cycles):
        for k, side in ORDER:
            t += delay[(k, side)]
            events[k].append((t, 0.0 if side == "N" else VDD))
    # stage 1 rests high before the first event (its first is a rise: start it low)
    tt = np.arange(0, t + 2e-6, 0.5e-9)
    waves = []
    for k in rn.STAGES:
        ev = events[k]
        if drop and drop[0] == k:
            ev = ev[:drop[1]] + ev[drop[1] + 1:]
        level = VDD - ev[0][1]
        pts_t, pts_v = [0.0], [level]
        for te, lv in ev:
            pts_t += [te - ramp / 2, te + ramp / 2]
            pts_v += [level, lv]
            level = lv
        pts_t.append(tt[-1])
        pts_v.append(level)
        waves.append(np.interp(tt, pts_t, pts_v))
    return tt, waves, period


@pytest.mark.parametrize("d2n", [-2e-9, -0.3e-9, 0.3e-9, 2e-9])
def test_stage_weights_are_each_delay_over_the_period(d2n):
    # stage 2's falling delay about zero, either sign: its edge lies on either side of the
    # window's ends, and must be counted once a cycle all the same
    delay = dict(DELAY)
    delay[(2, "N")] = d2n
    t, waves, period = _ring_waves(delay=delay)
    w, per, total = rn.stage_weights(t, waves, VDD, skip=2, ncyc=3)
    assert per == pytest.approx(period, rel=1e-6)
    for (k, side), d in delay.items():
        assert w[k][side] == pytest.approx(d / period, abs=1e-4), (k, side)
    assert total == pytest.approx(1.0, abs=1e-6)
    # rising and falling kept apart (a swap would give stage 1 0.70/3.58, not 0.65/3.58)
    assert w[1]["N"] < w[1]["P"] and w[4]["N"] < w[4]["P"]


def test_stage_weights_fail_on_a_lost_edge():
    t, waves, _ = _ring_waves(drop=(3, 6))
    with pytest.raises(m.MeasureError):
        rn.stage_weights(t, waves, VDD, skip=2, ncyc=3)


def test_stage_weights_fail_on_a_short_record():
    t, waves, _ = _ring_waves(cycles=4)
    with pytest.raises(m.MeasureError):
        rn.stage_weights(t, waves, VDD, skip=2, ncyc=3)


def test_stage_weights_need_five_nodes():
    t, waves, _ = _ring_waves()
    with pytest.raises(rn.NoiseError):
        rn.stage_weights(t, waves[:4], VDD)


# ---- reading ngspice's files ------------------------------------------------------------------

def test_a_spectrum_is_read_and_squared():
    f, psd = rn.read_spectrum(CASES / "ring_noise_spectrum.txt")
    assert f == pytest.approx([0.1, 1, 10, 100])
    assert psd == pytest.approx([1e-12, 25e-14, 9e-14, 4e-14])


@pytest.mark.parametrize("name", ["ring_noise_spectrum_nan.txt", "ring_noise_spectrum_zero.txt",
                                  "ring_noise_spectrum_wrongname.txt",
                                  "ring_noise_spectrum_ragged.txt", "no_such_file.txt"])
def test_a_garbled_spectrum_fails(name):
    with pytest.raises(m.MeasureError):          # measure.read_wrdata's, or the spectrum's own
        rn.read_spectrum(CASES / name)


def test_characterise_refuses_missing_inputs(tmp_path):
    header = tmp_path / "nokit.spice"
    header.write_text("* nokit\n")
    with pytest.raises(rn.NoiseError):
        rn.characterise(tmp_path / "run", tmp_path / "missing.spice", header, 0.9)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(rn.NoiseError, match="no subcircuit bias"):
        rn.characterise(tmp_path / "run", header, netlist, 0.9)
    netlist.write_text(".subckt bias A B C D\n.ends bias\n.subckt ring A B C D E\n.ends ring\n")
    with pytest.raises(rn.NoiseError, match="its own ring"):
        rn.characterise(tmp_path / "run", header, netlist, 0.9)
    assert not (tmp_path / "run").exists()            # nothing was run


def test_the_command_fails_without_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring_noise.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
