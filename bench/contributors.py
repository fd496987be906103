#!/usr/bin/env python3
# ==============================================================================================
# contributors.py: each device group's share of the ring-to-ring mismatch
# ==============================================================================================
"""DR-4, outside CI (`make contributors`): python3 bench/contributors.py [N], N samples a group."""

import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "contrib"

# group: {file under spice/: instance-name pattern}
GROUPS = {
    "leg_nmos_diode":  {"ring.sp": r"XND\d+"},
    "leg_mirror":      {"ring.sp": r"XNL\d+"},
    "leg_pmos_diode":  {"ring.sp": r"XPD\d+"},
    "leg_decoupling":  {"ring.sp": r"XC[NP]"},
    "stage1":          {"ring.sp": r"X1"},
    "finisher":        {"ring.sp": r"XF[NP]\d"},
    "stage2":          {"ring.sp": r"X2"},
    "stages3to5":      {"ring.sp": r"X[345]"},
    "ring_mim":        {"ring.sp": r"XC[345]"},
    "buffer":          {"ring.sp": r"XB\w*"},
    "dco_loads":       {"dco.sp": r"XC[BR]\d+", "sco.sp": r"XSWR"},
    "dco_switch":      {"dco.sp": r"XSW|XC[IS][PN]"},
    "bias":            {"bias.sp": r"X\w+"},
}
KIT = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rhigh)\b")


def switch_off(text, keep):
    """The file's text with mm_ok=0 on every kit device and starved_inv instance not matched by keep."""
    out = []
    for line in text.split("\n"):
        name = line.split()[0] if line.strip() else ""
        if name.upper().startswith("X") and (KIT.search(line) or re.search(r"\bstarved_inv\b", line)):
            mine = keep is not None and re.fullmatch(keep, name, re.I)
            if not mine:
                cut = min([k for k in (line.find("$"), line.find(";")) if k >= 0], default=len(line))
                word = "mm=0" if re.search(r"\bstarved_inv\b", line) else "mm_ok=0"
                line = f"{line[:cut].rstrip()} {word} {line[cut:]}".rstrip()
        out.append(line)
    return "\n".join(out)


def starved_switchable(text):
    """starved_inv with a parameter mm that its four devices pass on as mm_ok."""
    text = re.sub(r"(\.subckt starved_inv [^\n]*)", r"\1 mm=1", text, count=1)
    return re.sub(r"(?m)^(X(?:PS|PI|NI|NS) .*?sg13_lv_[np]mos [^\n$]*?)(\s*)(\$.*)?$",
                  lambda m: f"{m[1]} mm_ok={{mm}}" + (f" {m[3]}" if m[3] else ""), text)


def make_copy(group):
    # the project copied, every kit device outside the group at the kit's own switch mm_ok=0
    folder = OUT / group
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    spice = folder / "spice"
    (spice / "starved_inv.sp").write_text(starved_switchable((spice / "starved_inv.sp").read_text()))
    for path in spice.glob("*.sp"):
        if path.name == "starved_inv.sp":
            continue
        keep = GROUPS.get(group, {}).get(path.name) if group != "all" else r".*"
        path.write_text(switch_off(path.read_text(), keep if group != "none" else None))
    return folder


def run(group, samples):
    folder = make_copy(group)
    log = folder / "contrib.log"
    with open(log, "w") as f:
        # --schematic: the extracted netlists number their devices, and each device's mismatch is
        # its own, which the wiring does not change
        rc = subprocess.run(["signoff", "sim", "signoff/bbpll_cdc.toml", "match", "--corner", "tt", "--schematic",
                             "--samples", str(samples)], cwd=folder, stdout=f, stderr=subprocess.STDOUT).returncode
    values = folder / "build" / "signoff" / "bbpll_cdc.sim.match" / "spec" / "values.csv"
    if rc != 0 or not values.is_file():
        raise SystemExit(f"contributors: the match run of {group} failed; see {log}")
    rows = {row["row"]: float(row["value"]) for row in csv.DictReader(values.open())}
    return rows["mismatch"], rows.get("mismatch_mean", math.nan)


def main(argv):
    samples = int(argv[0]) if argv else 15
    results = {group: run(group, samples) for group in ["all", *GROUPS]}
    # the groups' variances add up to the whole only while they are independent and small
    total = sum(results[g][0] ** 2 for g in GROUPS)
    print(f"DR-4 contributors: sigma of (f_sco - f_dco)/f_dco, {samples} seeded samples a group, tt")
    print(f"{'group':16} {'sigma_pct':>10} {'share':>7} {'mean_pct':>9}")
    for group in ["all", *sorted(GROUPS, key=lambda g: -results[g][0])]:
        sigma, mean = results[group]
        share = "" if group == "all" else f"{100 * sigma ** 2 / total:6.1f}%"
        print(f"{group:16} {sigma:10.3f} {share:>7} {mean:9.3f}")
    print(f"root of the summed group variances: {math.sqrt(total):.3f} %")


if __name__ == "__main__":
    main(sys.argv[1:])
