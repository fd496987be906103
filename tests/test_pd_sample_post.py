# ==============================================================================================
# test_pd_sample_post.py: tests of the pd_sample post script
# ==============================================================================================
"""Tests of the pd_sample post script on made-up pin waveforms with a known sampling pattern."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure as m  # noqa: E402
import pd_sample_post as ps  # noqa: E402

VDD = 0.9
NS = 1e-9
RAMP = 1.5 * NS                     # pin edges, 0-100 %
TCQ = 3 * NS                        # clock edge to Q's midpoint
T_END = 2470 * NS
CK0 = 11.5 * NS                     # first rising clock edge (its 50 % crossing), as the deck's
NAMES = ("time", "v(ck)", "v(d)", "v(q)", "v(vpd)")   # the deck's wrdata line, the scale first
# D's move at each of the 25 rising edges, in ns from it, as the deck's (edge 0: none; each
# offset twice, D rising at the first and falling at the second; 21-24 around the falling edge)
DECK = [None] + [o for o in (-20, -2, -1.25, -1.1, -1.05, 1.05, 1.1, 1.25, 2, 20) for _ in (0, 1)] \
    + [39, 39, 41, 41]


def pwl(edges, start):
    """Breakpoints (t, v) of a logic wave from its level `start` and its edges [(t_mid, level)]."""
    pts, lvl = [(0.0, start * VDD)], start
    for tm, new in edges:
        pts += [(tm - RAMP / 2, lvl * VDD), (tm + RAMP / 2, new * VDD)]
        lvl = new
    return pts


def waves(offsets=DECK, sample_on="rise"):
    """t, ck, d, q, vpd: a clock of 100 ns (high 40 ns), D moving at the offsets, and Q taking
    D's level at each rising edge (or, sample_on='fall', at each falling edge) TCQ later."""
    ck_edges, d_edges, q_edges = [], [], []
    d_lvl = q_lvl = 0
    for k, off in enumerate(offsets):
        tk = CK0 + k * 100 * NS
        ck_edges += [(tk, 1), (tk + 40 * NS, 0)]
        if off is not None:
            d_lvl = 1 - d_lvl
            d_edges.append((tk + off * NS, d_lvl))
    d_t = lambda x: sum(1 for tm, _ in d_edges if tm <= x) % 2   # noqa: E731  D's level at x
    for tk_mid, lvl in ck_edges:
        if (lvl == 1) == (sample_on == "rise"):
            new = d_t(tk_mid)
            if new != q_lvl:
                q_edges.append((tk_mid + TCQ, new))
                q_lvl = new
    pts = {"ck": pwl(ck_edges, 0), "d": pwl(d_edges, 0), "q": pwl(q_edges, 0)}
    t = np.unique(np.concatenate([[0.0, T_END]] + [[p[0] for p in v] for v in pts.values()]))
    out = {name: np.interp(t, [p[0] for p in v] + [T_END], [p[1] for p in v] + [v[-1][1]])
           for name, v in pts.items()}
    return t, out["ck"], out["d"], out["q"], np.full_like(t, VDD)


def write(path, cols, names=NAMES):
    """A wrdata file (wr_singlescale, wr_vecnames) of the given columns under the given names."""
    lines = ["".join(f" {n:<14}" for n in names)]
    lines += ["".join(f" {x: .7e}" for x in row) for row in zip(*cols)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_names_are_the_decks():
    deck = (ROOT / "bench" / "pd_sample.sp").read_text().lower()
    line = next(ln for ln in deck.splitlines() if ln.startswith("wrdata pd_sample.txt "))
    assert tuple(line.split()[2:]) == NAMES[1:]
    assert ps.PINS == NAMES


def test_right_pattern_has_no_error_and_the_known_counts(tmp_path):
    res = ps.sample_figures(*ps.read_pins(write(tmp_path / "pd_sample.txt", waves())))
    assert res["errors"] == 0
    assert res["samples"] == 25 and res["skipped"] == 0
    assert res["min_offset_ns"] == pytest.approx(1.05, abs=1e-6)
    assert res["fault"] is None
    assert sum("ERROR" in line for line in res["lines"]) == 0 and len(res["lines"]) == 25


def test_columns_are_read_by_name_not_place(tmp_path):
    t, ck, d, q, vpd = waves()
    names = ("time", "v(vpd)", "v(q)", "v(ck)", "v(d)")
    res = ps.sample_figures(*ps.read_pins(write(tmp_path / "p.txt", (t, vpd, q, ck, d), names)))
    assert (res["errors"], res["samples"], res["fault"]) == (0, 25, None)


def test_a_flip_flop_sampling_on_the_falling_edge_gives_errors():
    # D's level at the falling edge differs from the rising edge's at the ten moves after the
    # rising edge (1.05 .. 20 ns) and at the two 1 ns before the falling edge: 12 errors
    res = ps.sample_figures(*waves(sample_on="fall"))
    assert res["errors"] == 12
    assert res["samples"] == 25


def test_a_clock_read_on_its_falling_edge_fails():
    t, ck, d, q, vpd = waves()
    res = ps.sample_figures(t, VDD - ck, d, q, vpd)         # rising edges of CKB: CK's falls
    assert res["fault"] is not None                         # no data edge near those edges
    assert res["errors"] > 0


def test_d_and_q_swapped_fail(tmp_path):
    t, ck, d, q, vpd = waves()
    res = ps.sample_figures(*ps.read_pins(write(tmp_path / "p.txt", (t, ck, q, d, vpd))))
    assert res["fault"] is not None                         # Q moves only TCQ after each edge
    assert res["errors"] > 0


def test_a_data_edge_closer_than_1_ns_is_left_out():
    offsets = list(DECK)
    offsets[9] = -0.5                                       # the first -1.05 one, D rising
    res = ps.sample_figures(*waves(offsets))
    assert (res["errors"], res["samples"], res["skipped"]) == (0, 24, 1)
    assert res["fault"] is None                             # its fall at edge 10 is still there
    assert any(line.startswith("# left out: clock edge at 911.500 ns, data edge -0.500 ns")
               for line in res["lines"])


def test_a_stimulus_with_no_near_edge_after_the_clock_fails():
    offsets = [2 if o in (1.05, 1.1, 1.25) else o for o in DECK]
    res = ps.sample_figures(*waves(offsets))
    assert res["errors"] == 0
    assert res["fault"] is not None and "rise after, fall after" in res["fault"]


def test_a_run_with_a_clock_edge_too_few_fails():
    t, *cols = waves()
    t_end = CK0 + 24 * 100 * NS + ps.WINDOW - 5 * NS        # the 25th edge has no Q reading
    tc = np.append(t[t < t_end], t_end)
    res = ps.sample_figures(tc, *(np.interp(tc, t, v) for v in cols))
    assert res["samples"] + res["skipped"] == 24
    assert res["fault"] is not None and res["fault"].startswith("24 of 25")


def test_a_missing_column_raises(tmp_path):
    t, ck, d, q, vpd = waves()
    path = write(tmp_path / "p.txt", (t, ck, d, vpd), ("time", "v(ck)", "v(d)", "v(vpd)"))
    with pytest.raises(m.MeasureError, match=r"v\(q\)"):
        ps.read_pins(path)


def test_a_garbled_column_raises(tmp_path):
    path = write(tmp_path / "p.txt", waves())
    lines = path.read_text().splitlines()
    cells = lines[40].split()
    cells[3] = "0.45V?"                                     # v(q) garbled in one row
    lines[40] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        ps.read_pins(path)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(m.MeasureError):
        ps.read_pins(tmp_path / "pd_sample.txt")


def test_a_dead_supply_column_raises():
    t, ck, d, q, vpd = waves()
    with pytest.raises(m.MeasureError):
        ps.sample_figures(t, ck, d, q, vpd * 0)
