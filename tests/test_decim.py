# ==============================================================================================
# test_decim.py: tests of the decim bench and its Icarus benches
# ==============================================================================================
"""Tests of the decim bench (tb/run_decim.py and its two Icarus benches), each on a copy of rtl/,
model/, tb/ and bench/ in its own temporary folder (about 2 s)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_decim as rd  # noqa: E402

FIGURES = ("failures", "unknown_outputs", "valid_missing")


def copy_project(tmp_path, patch=None):
    """rtl/, model/, tb/ and bench/ copied to tmp_path/proj, with a patch applied (patch -p1)."""
    proj = tmp_path / "proj"
    for part in ("rtl", "model", "tb", "bench"):
        shutil.copytree(ROOT / part, proj / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--forward", "-i", str(ROOT / patch)], cwd=proj,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return proj


def run(tmp_path, proj=ROOT):
    """The runner of proj in its own run folder: (exit code, {figure: int}, stdout and stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(proj / "tb" / "run_decim.py")], env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
    return done.returncode, figures, done.stdout + done.stderr


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def test_real_sources_pass(tmp_path):
    code, figures, out = run(tmp_path)
    assert code == 0, out
    assert figures == {"failures": 0, "unknown_outputs": 0, "valid_missing": 0}
    lines = [line for line in out.splitlines() if not line.startswith("#")]
    assert lines[:3] == ["failures = 0", "unknown_outputs = 0", "valid_missing = 0"]
    assert [line.split(" = ")[0] for line in lines[3:]] == ["thread_s", "wall_s"]   # thread table
    assert 0 < float(lines[3].split(" = ")[1]) < 60
    assert out.count("# case ") == 7                       # every case reached its last word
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


def test_phase_counter_without_reset_fails_the_reset_test(tmp_path):
    # every output stays known (0), so only valid's rise after each release can catch it
    proj = copy_project(tmp_path, "tests/cases/decim_phase_no_reset.patch")
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)                 # no figure printed at all
    assert "valid not high at word 3 after 4 of 4 releases" in out
    log = (tmp_path / "run" / "tb_sinc2_reset.log").read_text()
    assert "unknown_outputs = 0" in log                    # what the test alone missed
    assert "valid_missing = 4" in log


def test_reset_log_judges_valid_at_word_3_of_each_release(tmp_path):
    code, _, out = run(tmp_path)
    assert code == 0, out
    log = (tmp_path / "run" / "tb_sinc2_reset.log").read_text()
    for n in (1, 2):
        assert f"valid at word 3 after release {n}: u_edge 1 u_level 1 (clk edge 1538: ok)" in log
    assert "releases = 4" in log and "valid_missing = 0" in log


def test_runner_fails_when_a_release_is_not_judged(tmp_path):
    proj = copy_project(tmp_path)
    edit(proj / "tb" / "tb_sinc2_reset.sv", "    #((WORDS * R + 4) * TCLK);\n    judge_valid();\n",
         "    #((WORDS * R + 4) * TCLK);\n")
    code, figures, out = run(tmp_path, proj)
    assert code != 0
    assert not set(FIGURES) & set(figures)
    assert "2 releases judged, 4 expected" in out


def test_valid_one_word_late_is_missing(tmp_path):
    # valid with word 4 instead of word 3: high only after the reset test's sample at word 3
    code, figures, out = run(tmp_path, copy_project(tmp_path, "tests/cases/decim_valid_word4.patch"))
    assert code != 0
    assert "valid not high at word 3 after 4 of 4 releases" in out


def test_full_scale_case_reaches_the_top_bits(tmp_path):
    code, _, out = run(tmp_path)
    assert code == 0, out
    log = (tmp_path / "run" / "tb_decim.log").read_text()
    for k in (3, 4, 5, 6):                                 # R^2 = 2^18: the word's top bit
        assert f"word ones {k} 262144 ref 262144 valid 1 locked 1 " in log
    line = next(ln for ln in log.splitlines() if ln.startswith("case ones "))
    top = int(line.split("int2[18] set at ")[1].split()[0])
    assert 0 < top < 3074 and line.endswith("failures 0")


def test_integrator_narrowed_by_a_bit_fails_the_full_scale_case(tmp_path):
    # the second integrator wraps at 2^18: its top bit never set, full-scale words wrong
    code, figures, out = run(tmp_path, copy_project(tmp_path, "tests/cases/decim_int2_short.patch"))
    assert code == 0, out
    assert figures["failures"] > 0
    log = (tmp_path / "run" / "tb_decim.log").read_text()
    line = next(ln for ln in log.splitlines() if ln.startswith("case ones "))
    assert "int2[18] set at 0 of " in line and not line.endswith("failures 0")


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
