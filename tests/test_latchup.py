# ==============================================================================================
# test_latchup.py: tests of the farthest-N+-from-a-tie figure
# ==============================================================================================
"""Tests of layout/latchup.py on small layouts drawn here with known distances."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import latchup  # noqa: E402


def draw(path, shapes, name="top"):
    """A GDS of one cell: shapes = [(layer, datatype, x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for number, datatype, *box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x1, x2, y1=0.0, y2=10.0):
    """A substrate tie: Activ under pSD."""
    return [(1, 0, x1, y1, x2, y2), (14, 0, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def nfet(x1, x2, y1=0.0, y2=10.0):
    return [(1, 0, x1, y1, x2, y2)]


def test_known_distance(tmp_path):
    # tie edge at 0.36, N+ Activ from 5 to 15: its far edge is 14.64 um away
    um, (x, y) = latchup.farthest(draw(tmp_path / "a.gds", tie(0, 0.36) + nfet(5, 15)), "top")
    assert um == pytest.approx(14.64, abs=0.006)
    assert x == pytest.approx(15, abs=0.01) and 0 <= y <= 10


def test_each_part_counts(tmp_path):
    # one long shape from 5 to 25: the deck's whole-shape test passes it, its far part is 24.64 away
    gds = draw(tmp_path / "b.gds", tie(0, 0.36) + nfet(5, 25))
    assert latchup.farthest(gds, "top")[0] == pytest.approx(24.64, abs=0.006)
    assert latchup.main(["latchup.py", gds, "top"]) == 1


def test_worst_in_both_orders(tmp_path):
    near, far = nfet(2, 4), nfet(8, 10, 20, 30)
    # far's corner (10, 30) lies (9.64, 20) from the tie's corner: 22.2 um, and (9.64 + 20) / sqrt 2
    # = 20.96 um in octagons (a square growth would give 20.0)
    a = latchup.farthest(draw(tmp_path / "c.gds", tie(0, 0.36) + near + far), "top")
    b = latchup.farthest(draw(tmp_path / "d.gds", tie(0, 0.36) + far + near), "top")
    assert a == b
    assert a[0] == pytest.approx(20.96, abs=0.01) and a[1][1] > 25


def test_nearest_tie_counts(tmp_path):
    # a second tie at 20: the farthest point is midway between the ties, 9.82 um from each
    one = latchup.farthest(draw(tmp_path / "e.gds", tie(0, 0.36) + nfet(5, 15)), "top")[0]
    two = latchup.farthest(draw(tmp_path / "f.gds", tie(0, 0.36) + nfet(5, 15) + tie(20, 20.36)), "top")
    assert one == pytest.approx(14.64, abs=0.006)
    assert two[0] == pytest.approx(9.82, abs=0.006) and two[1][0] == pytest.approx(10.18, abs=0.01)


def test_wells(tmp_path):
    # N+ in NWell is a well tie, not an NMOS; P+ in NWell is no substrate tie
    shapes = tie(0, 0.36) + nfet(5, 6) + nfet(40, 41) + [(31, 0, 38, -1, 50, 11)] + tie(45, 45.36)
    assert latchup.farthest(draw(tmp_path / "g.gds", shapes), "top")[0] == pytest.approx(5.64, abs=0.006)


def test_within_limit_passes(tmp_path):
    assert latchup.main(["latchup.py", draw(tmp_path / "h.gds", tie(0, 0.36) + nfet(5, 15)), "top"]) == 0


@pytest.mark.parametrize("shapes,cell", [(nfet(5, 15), "top"), (tie(0, 0.36), "top"), (tie(0, 0.36) + nfet(5, 15), "other")])
def test_unmeasurable_fails(tmp_path, shapes, cell):
    # no tie, no N+ Activ, or no such cell: no figure, and a failure
    gds = draw(tmp_path / "i.gds", shapes)
    with pytest.raises(ValueError):
        latchup.farthest(gds, cell)
    assert latchup.main(["latchup.py", gds, cell]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    for path in (tmp_path / "missing.gds", garbled):
        run = subprocess.run([sys.executable, str(ROOT / "layout" / "latchup.py"), str(path), "top"],
                             capture_output=True, text=True)
        assert run.returncode == 1 and "latchup:" in run.stderr
