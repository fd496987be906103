#!/usr/bin/env python3
# ==============================================================================================
# shuffle_check.py: pair_match on reordered copies of the extracted pair
# ==============================================================================================
"""R3-1, outside CI (make shuffle-check).

    python3 bench/shuffle_check.py SEED [SEED ...]     pair_match at tt on each shuffled copy
    python3 bench/shuffle_check.py --report COMMIT OUT SEED ...   the table of the runs made
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CANONICAL = ROOT / "build" / "layout" / "osc_pair_extracted.spice"
OUT = ROOT / "build" / "shuffle"
SAMPLES = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)
VOIDED = re.compile(r"(?im)timestep too small|too many iterations|simulation\(s\) aborted")


class CheckError(Exception):
    """A run whose records can't be read."""


def sample_figures(folder):
    """{sample number: ({figure: printed text} or None if voided)} of one pair_match run."""
    runs = sorted((folder / "spec" / "pair_match").glob("tt_sample_*"))
    if len(runs) != SAMPLES:
        raise CheckError(f"{folder}: {len(runs)} sample folders, {SAMPLES} expected")
    out = {}
    for run in runs:
        n = int(run.name.rsplit("_", 1)[1])
        log = run / "run.log"
        post = run / "post.log"
        if not log.is_file():
            raise CheckError(f"{run}: no run.log")
        if VOIDED.search(log.read_text(errors="replace")) or not post.is_file():
            out[n] = None
            continue
        figures = dict(FIGURE.findall(post.read_text()))
        if "mismatch_pct" not in figures:
            out[n] = None
            continue
        out[n] = figures
    return out


def row_figures(folder):
    """(sigma, mean) of the run's pair_mismatch rows, or None where the run left none."""
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        return None
    rows = dict(re.findall(r"^(pair_mismatch\w*),\"[^\"]*\",(\S+?),", values.read_text(), re.M))
    return rows.get("pair_mismatch"), rows.get("pair_mismatch_mean")


def run(tag, netlist):
    folder = OUT / tag
    cmd = ["signoff", "sim", "signoff/osc_pair.toml", "pair_match", "--corner", "tt",
           "-D", f"extracted={netlist}", "--out", str(folder.relative_to(ROOT))]
    with open(OUT / f"{tag}.log", "w") as log:
        subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return sample_figures(folder)


def shuffled(seed):
    # the extracted pair's capacitors in a seeded order (layout/canonical.py --shuffle), the order
    # that Magic varies from run to run
    path = OUT / f"osc_pair_shuffle{seed}.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "canonical.py"), str(CANONICAL),
                           str(path), "--shuffle", str(seed)])
    if done.returncode != 0:
        raise CheckError(f"canonical.py --shuffle {seed} failed")
    return path.relative_to(ROOT)


def unit(text):
    """One unit of the last printed digit of a figure as printed ("2.16021" -> 1e-5)."""
    mantissa = text.lower().split("e")[0]
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    exponent = int(text.lower().split("e")[1]) if "e" in text.lower() else 0
    return 10.0 ** (exponent - decimals)


def compare(ref, got):
    """(voided samples, {figure: largest difference from ref's, in units of its last printed
    digit}, samples whose printed figures differ at all)."""
    voided = sorted(n for n, f in got.items() if f is None)
    worst, differ = {}, []
    for n, figs in got.items():
        if figs is None or ref.get(n) is None:
            continue
        if figs != ref[n]:
            differ.append(n)
        for name, text in figs.items():
            if name not in ref[n]:
                raise CheckError(f"sample {n}: {name} is not in the canonical run")
            d = abs(float(text) - float(ref[n][name])) / unit(ref[n][name])
            worst[name] = max(worst.get(name, 0.0), round(d, 6))
    return voided, worst, sorted(differ)


def table(seeds, commit):
    """The generated report of the runs in build/shuffle (no run made): markdown text."""
    ref = sample_figures(OUT / "canonical")
    rows = []
    for tag in ["canonical"] + [f"s{seed}" for seed in seeds]:
        got = sample_figures(OUT / tag)
        voided, worst, differ = compare(ref, got)
        figs = row_figures(OUT / tag)
        if figs is None or None in figs:
            sigma = mean = "none (a sample voided)"
        else:
            sigma, mean = (f"{float(x):.4f}" for x in figs)
        name = "canonical" if tag == "canonical" else f"shuffle {tag[1:]}"
        units = ", ".join(f"{k} {v:g}" for k, v in sorted(worst.items())) if tag != "canonical" else "-"
        rows.append(f"| {name} | {len(voided)} | {len(differ) if tag != 'canonical' else '-'} | "
                    f"{units} | {sigma} | {mean} |")
    return "\n".join([
        "# pair_match on reordered copies of the extracted pair (generated)",
        "",
        f"Generated by bench/shuffle_check.py from the runs in build/shuffle of `make shuffle-check` on",
        f"the sources of commit {commit}: the osc_pair configuration's pair_match bench at tt, 30",
        "seeded samples, extracted layout; do not edit by hand.  Each order's samples are compared with",
        "the canonical order's as the post script prints them (periods to 1 ns, mismatch to 0.01 %).",
        "",
        "| order | samples voided | samples printed otherwise | largest difference (last-digit units) | "
        "row sigma (%) | row mean (%) |",
        "|---|---|---|---|---|---|",
    ] + rows) + "\n"


def main(argv):
    if argv[:1] == ["--report"]:
        # --report COMMIT OUT SEED ...: the table of the runs already in build/shuffle
        try:
            Path(argv[2]).write_text(table([int(x) for x in argv[3:]], argv[1]))
        except (CheckError, ValueError, IndexError, OSError) as problem:
            print(f"shuffle_check: {problem}", file=sys.stderr)
            return 1
        return 0
    if not CANONICAL.is_file():
        print(f"shuffle_check: no {CANONICAL} (make layout)", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        seeds = [int(s) for s in argv]
        if not seeds:
            raise CheckError("give the shuffle seeds")
        ref = run("canonical", CANONICAL.relative_to(ROOT))
        v_ref, _, _ = compare(ref, ref)
        print(f"canonical: voided {v_ref or '-'}; sigma, mean = {row_figures(OUT / 'canonical')}")
        voided_all, beyond = list(v_ref), 0
        for seed in seeds:
            got = run(f"s{seed}", shuffled(seed))
            voided, worst, differ = compare(ref, got)
            voided_all += voided
            # one unit is allowed: a value near a rounding boundary prints one unit apart on noise
            beyond += sum(1 for d in worst.values() if d > 1)
            print(f"shuffle {seed}: voided {voided or '-'}; samples printed otherwise {differ or '-'}; "
                  f"largest difference in last-digit units "
                  f"{', '.join(f'{k} {v:g}' for k, v in sorted(worst.items()))}; "
                  f"sigma, mean = {row_figures(OUT / f's{seed}')}", flush=True)
    except (CheckError, ValueError, IndexError) as problem:
        print(f"shuffle_check: {problem}", file=sys.stderr)
        return 1
    if voided_all or beyond:
        print(f"shuffle_check: {len(voided_all)} samples voided, {beyond} figures more than one "
              f"last-digit unit from the canonical order's")
        return 1
    print("shuffle_check: no sample voided; every figure within one unit of its last printed digit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
