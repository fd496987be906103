# ==============================================================================================
# test_contributors.py: tests of the DR-4 contributor runs' netlist edits
# ==============================================================================================
"""Tests of the DR-4 contributor runs' netlist edits: only the chosen group keeps its mismatch."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import contributors as c  # noqa: E402

RING = """XND1  IREF IREF ND1  VSS  sg13_lv_nmos w=1.25u l=10u   $ NMOS diode
XNL1  VBP  IREF NL1  VSS  sg13_lv_nmos w=1.25u l=10u   $ mirror leg
X1 VDDA VSS VBP IREF N5 N1 starved_inv wps=7.0u lps=10u  $ stage 1
XC3   N3   VSS  cap_cmim w=5u l=5u
XQN   Q   QSB  VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u   ; a semicolon comment"""


def test_the_group_keeps_its_mismatch_and_the_rest_loses_it():
    out = c.switch_off(RING, r"XND\d+").split("\n")
    assert "mm_ok=0" not in out[0]
    assert "mm_ok=0 $ mirror leg" in out[1]
    assert "starved_inv wps=7.0u lps=10u mm=0 $ stage 1" in out[2]
    assert out[3].endswith("cap_cmim w=5u l=5u mm_ok=0")
    assert out[4].endswith("l=0.13u mm_ok=0 ; a semicolon comment")


def test_no_group_switches_every_device_off_and_all_keeps_every_one():
    off = c.switch_off(RING, None)
    assert off.count("mm_ok=0") == 4 and off.count(" mm=0") == 1
    assert c.switch_off(RING, r".*") == RING


def test_starved_inv_passes_its_switch_to_its_four_devices():
    text = (ROOT / "spice" / "starved_inv.sp").read_text()
    out = c.starved_switchable(text)
    assert out.count("mm_ok={mm}") == 4
    # the switch stands apart from the device's comment, which stays a comment
    assert "ng={ngps} mm_ok={mm} $ PMOS starving device" in out
    assert ".subckt starved_inv VDDA VSS VBP VBN IN OUT mm=1" in out
