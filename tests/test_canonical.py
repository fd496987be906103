# ==============================================================================================
# test_canonical.py: tests of the extracted netlist's canonical order
# ==============================================================================================
"""Tests of layout/canonical.py: one order for every order Magic writes (R3-1)."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "canonical"
sys.path.insert(0, str(ROOT / "layout"))

import canonical as cn  # noqa: E402


def elements(text):
    """The element lines without their names, as a sorted list."""
    return sorted(re.sub(r"^\S+ ", "", ln) for ln in text.splitlines() if ln[:1] in "XC")


def test_two_magic_orders_give_one_file():
    a = cn.canonical((CASES / "magic_a.spice").read_text())
    b = cn.canonical((CASES / "magic_b.spice").read_text())
    assert a == b


def test_the_canonical_file_holds_the_same_elements_sorted_and_renumbered():
    text = cn.canonical((CASES / "magic_a.spice").read_text())
    lines = text.splitlines()
    body = lines[lines.index(".subckt pair VDDA VSS A B") + 1:lines.index("* appended: the kit's cells")]
    # the 0 F coupling is left out, the smallest non-zero one kept
    assert body == ["X0 A B VSS VSS sg13_lv_nmos w=1u l=2u",
                    "X1 B A VDDA VDDA sg13_lv_pmos w=1u l=1u",
                    "C0 A B 0.00001f",
                    "C1 A B 0.5f",
                    "C2 A VSS 2.2f $ **FLOATING",
                    "C3 B VDDA 1.1f"]
    # the appended cell keeps its place, after the marker and before .ends
    assert lines[-2:] == ["XE VDDA A VSS diodevdd_2kv", ".ends pair"]


def test_a_shuffle_moves_only_the_capacitors():
    src = (CASES / "magic_a.spice").read_text()
    canon = cn.canonical(src)
    orders = {cn.canonical(src, shuffle=seed) for seed in range(8)}
    assert len(orders) > 1                                  # the seeds do reorder
    for text in orders:
        assert elements(text) == elements(canon)
        devices = [ln for ln in text.splitlines() if ln.startswith("X")]
        assert devices == [ln for ln in canon.splitlines() if ln.startswith("X")]
    assert cn.canonical(src, shuffle=3) == cn.canonical(src, shuffle=3)


def test_a_garbled_netlist_fails():
    with pytest.raises(cn.NetlistError):
        cn.canonical((CASES / "magic_garbled.spice").read_text())
    with pytest.raises(cn.NetlistError):
        cn.canonical(".subckt a x\nC0 x 0 1f\n")               # no .ends
    with pytest.raises(cn.NetlistError):
        cn.canonical(".subckt a x\nC0 x 0 1q\n.ends a\n")      # no such unit
    with pytest.raises(cn.NetlistError):
        cn.canonical(".subckt a x\nR0 x 0 1k\n.ends a\n")      # not an extracted element


def test_the_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "canonical.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()
