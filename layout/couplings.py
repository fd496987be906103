#!/usr/bin/env python3
# ==============================================================================================
# couplings.py: wiring of the extracted ring pair, ring to ring
# ==============================================================================================
"""Wiring of every ring node of the extracted osc_pair, both rings side by side, and the
ring-to-ring couplings."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

# inner nets by the flattened schematic's names (xs_xr_n3 the sco's N3, xd_xr_n3 the dco's)
SCO = {"sens", "iref_s", "sco_out"}
DCO = {"load", "iref_d", "clk", "code"}
TWIN = {"sens": "load", "iref_s": "iref_d", "sco_out": "clk"}  # sco port -> dco port
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NAMES = {"sens": "N1 (SENS/LOAD)", "iref_s": "IREF", "sco_out": "OUT"}


def farads(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a value: {word}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def ring(net):
    net = net.lower()
    if net in SCO or net.startswith("xs_"):
        return "sco"
    if net in DCO or net.startswith("xd_"):
        return "dco"
    return None


def capacitors(path):
    """(node, node, farads) for each capacitor of the netlist; continuation lines joined."""
    lines, found = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "Cc" and "=" not in words[3]:
            found.append((words[1].lower(), words[2].lower(), farads(words[3])))
    return found


def order(name):
    """sort key: the stages' nodes first, then the stage-internal, finisher and leg nodes"""
    key = re.sub(r"^xs_xr_|^xs_", "", name)
    groups = ["sens", "n", "b", "sco_out", "x", "f", "iref_s", "vbp", "nd", "nl", "pd"]
    for k, g in enumerate(groups):
        if key.startswith(g) and not (g == "n" and key[:2] in ("nd", "nl")):
            return (k, len(key), key)
    return (len(groups), len(key), key)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    # signoff extract's build/extracted/osc_pair.spice has the same names
    parser.add_argument("netlist", nargs="?", default="build/layout/osc_pair_extracted.spice")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args()
    if not Path(args.netlist).exists():
        sys.exit(f"{args.netlist} is missing: run `make layout`")
    pairs, total = Counter(), Counter()
    between = defaultdict(Counter)
    for a, b, value in capacitors(args.netlist):
        sides = {ring(a): a, ring(b): b}
        if "sco" in sides and "dco" in sides:
            pairs[sides["sco"], sides["dco"]] += value
        for one, other in ((a, b), (b, a)):
            total[one] += value
            between[one][other] += value
    fF = 1e15
    print(f"wiring of each ring node in {args.netlist} (fF, all capacitors on the node):")
    print(f"  {'node':<22} {'sco':>8} {'dco':>8} {'dco-sco':>8}")
    # rows from either ring: a dco ring node whose sco twin has no capacitor still gets its row
    back = {d: s for s, d in TWIN.items()}
    sco_nodes = sorted({n for n in total if ring(n) == "sco"}
                       | {back.get(n, n.replace("xd_", "xs_", 1)) for n in total
                          if n in back or n.startswith("xd_xr_")}, key=order)
    for s in sco_nodes:
        d = TWIN.get(s, s.replace("xs_", "xd_", 1))
        name = NAMES.get(s, re.sub(r"^xs_xr_|^xs_", "", s).upper())
        print(f"  {name:<22} {total[s] * fF:8.2f} {total[d] * fF:8.2f} {(total[d] - total[s]) * fF:8.2f}")
    print("dco-only nodes (fF):")
    for n in sorted(n for n in total if ring(n) == "dco" and not n.startswith("xd_xr_") and n not in TWIN.values()):
        extra = ""
        if n == "xd_crb":
            extra = f"   (of which to LOAD {between[n]['load'] * fF:.2f}, parallel to Cr; the rest {(total[n] - between[n]['load']) * fF:.2f})"
        print(f"  {n:<22} {total[n] * fF:8.2f}{extra}")
    print(f"ring-to-ring coupling (sco net, dco net, fF), largest first:")
    for (s, d), value in pairs.most_common(args.top):
        print(f"  {s:<22} {d:<22} {value * fF:8.3f}")
    print(f"  sum over {len(pairs)} pairs: {sum(pairs.values()) * fF:.3f} fF")


if __name__ == "__main__":
    main()
