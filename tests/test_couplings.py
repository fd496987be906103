# ==============================================================================================
# test_couplings.py: tests of the extracted pair's coupling report
# ==============================================================================================
"""Tests of layout/couplings.py on a small hand-written extracted pair with known sums."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import couplings as cp  # noqa: E402

CASES = ROOT / "tests" / "cases"
PAIR = CASES / "couplings_pair.spice"


def run(netlist, *args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "couplings.py"), str(netlist), *args],
                          capture_output=True, text=True)


def sections(text):
    """{heading: [lines]} of the report, a heading being each line that does not start with '  '."""
    out, head = {}, None
    for line in text.splitlines():
        if line.startswith("  "):
            out[head].append(line.strip())
        else:
            head = line.split(" (")[0].split(" in ")[0]
            out[head] = []
    return out


def test_capacitors_are_read_with_their_units():
    caps = {(a, b): v for a, b, v in cp.capacitors(PAIR)}
    assert len(caps) == 17                                  # C0-C17 without C16's repeat pair
    assert caps["xs_xr_n3", "clk"] == pytest.approx(0.2e-15)          # 200a, the later one
    assert caps["sco_out", "vss"] == pytest.approx(0.6e-15)           # continued line
    assert caps["load", "vss"] == pytest.approx(3.0e-15)              # $ comment stripped
    assert caps["iref_s", "vss"] == pytest.approx(1.2e-15)            # plain farads
    assert sum(v for _, _, v in cp.capacitors(PAIR)) == pytest.approx(19.85e-15)


def test_wiring_of_each_node_is_the_known_sum():
    done = run(PAIR)
    assert done.returncode == 0, done.stderr
    rows = {}
    for line in sections(done.stdout)["wiring of each ring node"][1:]:
        *name, sco, dco, diff = line.split()
        rows[" ".join(name)] = (float(sco), float(dco), float(diff))
    want = {"N1 (SENS/LOAD)": (4.25, 4.75), "N2": (2.90, 2.40), "N3": (2.45, 1.00),
            "N4": (0.00, 0.80), "OUT": (0.60, 0.70), "IREF": (1.25, 0.05)}
    assert list(rows) == list(want)                         # the stages' order, N4 kept
    for name, (sco, dco) in want.items():
        assert rows[name] == pytest.approx((sco, dco, dco - sco), abs=0.006), name
    dco_only = sections(done.stdout)["dco-only nodes"]
    assert dco_only[0].split() == ["code", "0.10"]
    assert dco_only[1].startswith("xd_crb") and "2.10" in dco_only[1]
    assert "to LOAD 1.50" in dco_only[1] and "the rest 0.60" in dco_only[1]


@pytest.mark.parametrize("top", [10, 2])
def test_couplings_largest_first_and_their_sum(top):
    done = run(PAIR, "--top", str(top))
    assert done.returncode == 0, done.stderr
    lines = sections(done.stdout)["ring-to-ring coupling"]
    pairs = [(ln.split()[0], ln.split()[1], float(ln.split()[2])) for ln in lines[:-1]]
    want = [("xs_xr_n3", "clk", 0.700), ("sens", "load", 0.250), ("xs_xr_n2", "xd_xr_n2", 0.150),
            ("iref_s", "iref_d", 0.050)]
    assert pairs == want[:top]
    assert lines[-1] == "sum over 4 pairs: 1.150 fF"        # every pair, shown or not


def test_a_garbled_value_fails():
    done = run(CASES / "couplings_garbled.spice")
    assert done.returncode != 0
    assert "2.2.5" in done.stderr
    assert "ring-to-ring" not in done.stdout                # no partial report
    with pytest.raises(ValueError):
        cp.capacitors(CASES / "couplings_garbled.spice")


@pytest.mark.parametrize("word", ["abc", "1,5f", "f1", "", "1.2.3"])
def test_farads_refuses_a_word_that_is_not_a_value(word):
    with pytest.raises(ValueError):
        cp.farads(word)


@pytest.mark.parametrize("word, value", [("0.17494f", 0.17494e-15), ("200a", 200e-18),
                                         ("1.2e-15", 1.2e-15), ("2.5fF", 2.5e-15),
                                         ("1meg", 1e6), ("3p", 3e-12), ("0", 0.0)])
def test_farads_known_values(word, value):
    assert cp.farads(word) == pytest.approx(value, rel=1e-12)


def test_a_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "none.spice")
    assert done.returncode != 0
    assert "missing" in done.stderr
