"""Tests of the decim bench (tb/run_decim.py and its two Icarus benches): the real sources pass,
the planted comb fault and a reset-breaking patch are caught, and output that can't be read fails.
Each test runs Icarus on a copy of rtl/, model/ and tb/ in its own temporary folder (about 2 s)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_decim as rd  # noqa: E402

FIGURES = ("failures", "unknown_outputs")


def copy_project(tmp_path, patch=None):
    """rtl/, model/ and tb/ copied to tmp_path/proj, with a patch applied (patch -p1)."""
    proj = tmp_path / "proj"
    for part in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / part, proj / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--forward", "-i", str(ROOT / patch)], cwd=proj,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return proj


def run(tmp_path, proj=ROOT):
    """The runner of proj in its own run folder: (exit code, {figure: int}, stdout)."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(proj / "tb" / "run_decim.py")], env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
    return done.returncode, figures, done.stdout


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def test_real_sources_pass(tmp_path):
    code, figures, out = run(tmp_path)
    assert code == 0, out
    assert figures == {"failures": 0, "unknown_outputs": 0}
    lines = [line for line in out.splitlines() if not line.startswith("#")]
    assert lines[:2] == ["failures = 0", "unknown_outputs = 0"]
    assert [line.split(" = ")[0] for line in lines[2:]] == ["thread_s", "wall_s"]   # thread table
    assert 0 < float(lines[2].split(" = ")[1]) < 60
    assert out.count("# case ") == 6                       # every case reached its last word
    assert (tmp_path / "run" / "tb_decim.log").is_file()   # works in SIGNOFF_DIR


def test_comb_short_fault_fails_the_words(tmp_path):
    code, figures, out = run(tmp_path, copy_project(tmp_path, "tests/faults/comb_short.patch"))
    assert code == 0, out
    assert figures["failures"] >= 6                        # at least one word in each case
    assert figures["unknown_outputs"] == 0


def test_reset_dropped_gives_unknown_outputs(tmp_path):
    code, figures, out = run(tmp_path, copy_project(tmp_path, "tests/cases/decim_locked_no_reset.patch"))
    assert code == 0, out
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0                         # locked unknown before word 1 there too


def test_reference_one_edge_late_fails(tmp_path):
    proj = copy_project(tmp_path)
    # the bench's triangle one clk edge older than the word's: the real RTL must then fail
    edit(proj / "tb" / "tb_decim.sv", "ref_w = tri_ref(k * R,", "ref_w = tri_ref(k * R - 1,")
    code, figures, out = run(tmp_path, proj)
    assert code == 0, out
    assert figures["failures"] > 0


def test_words_not_reached_are_failures(tmp_path):
    proj = copy_project(tmp_path)
    # the late case's clock starts after the bench's 20 ms limit: its 6 words never come
    edit(proj / "tb" / "tb_decim.sv", ".T_RUN(3.0e6)", ".T_RUN(30.0e6)")
    code, figures, out = run(tmp_path, proj)
    assert code == 0, out
    assert figures["failures"] == 6
    assert "words not reached within 20.0 ms: 6" in out


def test_parse_known_answer():
    text = "word c1 3 5 ref 5 ok\nfailures = 7\n$finish called\nsamples = 12\n"
    assert rd.parse(text, ["failures", "samples"]) == {"failures": 7, "samples": 12}


@pytest.mark.parametrize("text", [
    "",                                        # nothing printed
    "samples = 3\n",                           # the line missing
    "failures = abc\n",                        # garbled
    "failures = \n",
    "failures = -1\n",                         # a count below zero
    "failures = 1.5\n",
    "failures = 2 words\n",
    "failures = 0\nfailures = 0\n",            # printed twice
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(rd.BenchError):
        rd.parse(text, ["failures"])


def test_runner_fails_on_a_missing_line(tmp_path):
    proj = copy_project(tmp_path)
    edit(proj / "tb" / "tb_sinc2_reset.sv", '"unknown_outputs = %0d"', '"unknown outputs: %0d"')
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)                 # no figure printed at all


def test_runner_fails_on_a_known_start(tmp_path):
    proj = copy_project(tmp_path)
    edit(proj / "tb" / "tb_sinc2_reset.sv", "unknown(word_e, valid_e, locked_e));\n    #4", "0);\n    #4")
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_runner_fails_without_the_rtl(tmp_path):
    proj = copy_project(tmp_path)
    (proj / "rtl" / "sinc2.sv").unlink()
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_runner_fails_on_a_compile_error(tmp_path):
    proj = copy_project(tmp_path)
    edit(proj / "rtl" / "sinc2.sv", "wire dump = ", "wire dump == ")
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)
