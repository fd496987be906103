"""Tests of the DR-4 contributor runs' netlist edits: only the chosen group keeps its mismatch."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import contributors as c  # noqa: E402

RING = """XND1  IREF IREF ND1  VSS  sg13_lv_nmos w=1.25u l=10u   $ NMOS diode
XNL1  VBP  IREF NL1  VSS  sg13_lv_nmos w=1.25u l=10u   $ mirror leg
X1 VDDA VSS VBP IREF N5 N1 starved_inv wps=7.0u lps=10u  $ stage 1
XC3   N3   VSS  cap_cmim w=5u l=5u"""


def test_the_group_keeps_its_mismatch_and_the_rest_loses_it():
    out = c.switch_off(RING, r"XND\d+").split("\n")
    assert "mm_ok=0" not in out[0]
    assert "mm_ok=0 $ mirror leg" in out[1]
    assert "starved_inv wps=7.0u lps=10u mm=0 $ stage 1" in out[2]
    assert out[3].endswith("cap_cmim w=5u l=5u mm_ok=0")


def test_no_group_switches_every_device_off_and_all_keeps_every_one():
    assert c.switch_off(RING, None).count("=0") == 4
    assert c.switch_off(RING, r".*") == RING


def test_starved_inv_passes_its_switch_to_its_four_devices():
    text = (ROOT / "spice" / "starved_inv.sp").read_text()
    out = c.starved_switchable(text)
    assert out.count("mm_ok={mm}") == 4
    assert ".subckt starved_inv VDDA VSS VBP VBN IN OUT mm=1" in out
