#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# results.py: the datasheet's result tables from one CI run
# ----------------------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import thread_table  # noqa: E402

MAIN = "bbpll_cdc"                     # the converter's configuration
CS_TAGS = (("1.0 pF", "c1p00"), ("1.25 pF", "c1p25"), ("1.5 pF", "c1p50"))
BLOCKS = ("bias", "osc", "pd", "ls")   # cdc bench's power_BLOCK_uw_
PARAMS = (                             # model bench: figure, what
    ("model_t0_us", "T0, period at no load (us)"),
    ("model_k_us_per_pf", "K, period per load (us/pF)"),
    ("model_cb_pf", "CB, the DCO's base load (pF)"),
    ("model_cr_pf", "CR, the DCO's reference load (pF)"),
    ("model_fit_resid_ns", "fit residual, three SCO loads (ns)"),
    ("model_duty", "DUTY, the SCO's high share"),
    ("model_sig_w_ns", "SIG_W, stages' white jitter a period (ns)"),
    ("model_b_own", "B_OWN, stages' own flicker (S = B/f)"),
    ("model_a_com", "A_COM, legs' common white floor (1/Hz)"),
    ("model_b_com", "B_COM, legs' common flicker"),
    ("model_f_pole_khz", "F_POLE, legs' pole (kHz)"),
    ("stage_weight_sum", "summed stage weights"),
    ("span_fs", "span, 1.0 to 1.5 pF (FS)"),
    ("f_min_hz", "lowest flicker frequency of the record (Hz)"),
)
RECORDS = (                            # model bench: record, what, share printed
    ("all", "all terms (the enob row)", False),
    ("quantisation", "quantisation alone", True),
    ("own_white", "stages' white jitter alone", True),
    ("own_flicker", "stages' own flicker alone", True),
    ("common_white", "legs' common white floor alone", True),
    ("common_flicker", "legs' common flicker alone", True),
    ("no_common", "all but the legs' common term", False),
)
BUDGET_S = 2.5 * 3600                  # R2-7: summed thread time
CI_AIM_S = 30 * 60                     # specification: CI aims at 30 minutes
LOOP_RUN_S = 480                       # R2-4: one closed-loop run's thread time
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SCHEMATIC_NOTE = re.compile(r"^(.+): simulated from the SPICE netlist, with no layout extracted$")
CONFIGURED_NOTE = re.compile(r"^run with the configured netlist: (.+)$")


class ResultsError(Exception):
    """A run, file or figure that the tables need and can't have."""


# ---- the configuration (signoff/*.toml, as signoff merges it) ----

def read_toml(root, rel, seen=()):
    path = root / rel
    if not path.is_file():
        raise ResultsError(f"{path}: no such configuration file")
    if path.resolve() in seen:
        raise ResultsError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except ValueError as error:
        raise ResultsError(f"{path}: {error}") from None
    include = data.pop("include", [])
    merged = {"spec": [], "corner": [], "cell": [], "fault": []}
    for other in [include] if isinstance(include, str) else include:
        part = read_toml(root, other, (*seen, path.resolve()))
        for key in merged:
            merged[key] += part.get(key, [])
        for key, value in part.items():
            merged.setdefault(key, value)
    for key in ("spec", "corner", "cell", "fault"):
        merged[key] = merged[key] + data.pop(key, [])
    merged.update({key: value for key, value in data.items() if key not in merged})
    return merged


def configurations(root):
    names = sorted(p.stem for p in (root / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if MAIN not in names:
        raise ResultsError(f"{root}/signoff: no {MAIN}.toml")
    return {name: read_toml(root, f"signoff/{name}.toml") for name in names}


def limit_words(row):
    """signoff's words for a row's limits (its table.md)."""
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                     if row.get(key) is not None) or "no limit"


def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max"))
                if row.get(key) is not None], default=0.0)


# ---- the run's files ----

def need_file(path):
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    return path


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ResultsError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {word!r} is not a finite number")
    return value


def read_report(folder):
    path = need_file(folder / "report.json")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise ResultsError(f"{path}: {error}") from None
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN"):
        failed = [name for name, check in report.get("checks", {}).items() if check.get("status") in ("fail", "error")]
        raise ResultsError(f"{path}: the run's verdict is SIGNOFF {verdict}" + (f" (failed: {', '.join(failed)})" if failed else ""))
    if report.get("not_run"):
        raise ResultsError(f"{path}: checks not run: {', '.join(report['not_run'])}")
    if "spec" not in report.get("checks", {}):
        raise ResultsError(f"{path}: no spec check")
    return report


def read_table_md(folder):
    """[(row words, limit words)] of signoff's spec/table.md."""
    path = need_file(folder / "spec" / "table.md")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |"):
        raise ResultsError(f"{path}: not signoff's table")
    out = []
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ResultsError(f"{path}: a line of {len(cells)} cells, 8 expected: {line!r}")
        out.append((cells[0], cells[1]))
    return out


def read_values(folder, corners):
    """{row: [(value, corner, condition, netlist)]} of signoff's spec/values.csv."""
    path = need_file(folder / "spec" / "values.csv")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path}: not signoff's values (header {lines[0] if lines else 'missing'})")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ResultsError(f"{path}:{n}: {len(line)} fields, 5 expected")
        name, where, word, unit, netlist = line
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in corners:
            raise ResultsError(f"{path}:{n}: {where!r} names no corner of the configuration")
        condition = where[len(corner):].lstrip(" ,")
        out.setdefault(name, []).append((number(word, f"{path}:{n}"), unit, corner, condition, netlist))
    return out


def read_figures(path):
    """{name: [words]} of the lines 'name = number' of a bench's log."""
    found = {}
    for line in need_file(path).read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


class Log:
    """One bench's log: each figure printed once, as a number."""

    def __init__(self, path):
        self.path = path
        self.figures = read_figures(path)

    def word(self, name):
        words = self.figures.get(name)
        if not words:
            raise ResultsError(f"{self.path}: no line '{name} = number'")
        if len(words) > 1:
            raise ResultsError(f"{self.path}: '{name}' printed {len(words)} times")
        number(words[0], f"{self.path}: {name}")
        return words[0]

    def value(self, name):
        return float(self.word(name))


# ---- 1. rows ----

def source_of(row):
    """What made the figure: the words before the row's first colon."""
    head = row.get("about", "").split(":")[0].strip()
    if head.startswith("model against transistors"):
        return "model and transistors"
    for word in ("model", "logic", "transistors", "extracted layout"):
        if head.startswith(word):
            return word
    raise ResultsError(f"row {row['name']}: its about does not say model, logic, transistors or extracted layout")


def netlist_words(kind, netlist, source, schematic, row):
    """A row's netlist, from signoff's values.csv and its report's notes."""
    if source == "logic":
        return "none (logic)"
    if netlist == "layout":
        return "extracted layout"
    if netlist == "schematic" and kind == "models":
        if not schematic:
            raise ResultsError(f"row {row}: netlist 'schematic', and the report names no cell simulated from its SPICE netlist")
        return f"configured, {schematic} schematic"
    if netlist == "configured" and kind == "models":
        return "configured"
    if netlist == "schematic":
        return "schematic"
    raise ResultsError(f"row {row}: netlist {netlist!r} is not signoff's")


def drawn_cells(config):
    """Cells that the configuration simulates from a layout or an extracted netlist."""
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout") or cell.get("extracted")]


def judge_rows(name, config, folder, report):
    """[row result] of one configuration, each checked against signoff's own table and report."""
    rows, corners = config["spec"], [corner["name"] for corner in config["corner"]]
    typical = next((c["name"] for c in config["corner"] if c.get("process") == "tt"), None)
    table = read_table_md(folder)
    if len(table) != len(rows):
        raise ResultsError(f"{folder}/spec/table.md: {len(table)} rows, the configuration {len(rows)}")
    for row, (words, limits) in zip(rows, table):
        if words != (row.get("about") or row["name"]) or limits != limit_words(row):
            raise ResultsError(f"{folder}/spec/table.md: row {row['name']} reads {limits!r}, {words[:60]!r}: "
                               "the configuration read is not the run's")
    values = read_values(folder, corners)
    check = report["checks"]["spec"]
    items = {item["name"]: item for item in check.get("items", [])}
    notes = check.get("notes", [])
    schematic = next((m[1] for m in map(SCHEMATIC_NOTE.match, notes) if m), "")
    configured = next((m[1] for m in map(CONFIGURED_NOTE.match, notes) if m), "")
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        raise ResultsError(f"{folder}/spec/values.csv: rows {', '.join(sorted(unknown))} are not in the configuration")
    results = []
    for row in rows:
        rname, stretch = row["name"], bool(row.get("stretch"))
        found = values.get(rname, [])
        if stretch:
            said = [m for m in (re.match(rf"stretch row {re.escape(rname)}, (.+?): (.*)$", note) for note in notes) if m]
            if not said:
                raise ResultsError(f"{name}: the report has no note of the stretch row {rname}")
            status, text = said[0][1], said[0][2]
        else:
            item = items.get(rname)
            if item is None:
                raise ResultsError(f"{name}: the report's spec check has no item {rname}")
            status, text = item["status"], item["text"]
            if status == "error":
                raise ResultsError(f"{name}: row {rname} could not be judged: {text}")
        if not found:
            raise ResultsError(f"{name}: row {rname} has no value in the run ({text})")
        if {unit for _, unit, *_ in found} != {row.get("unit", "")}:
            raise ResultsError(f"{name}: row {rname} printed in {found[0][1]!r}, the configuration says {row.get('unit', '')!r}")
        nets = {net for *_, net in found}
        if len(nets) != 1:
            raise ResultsError(f"{name}: row {rname} ran on netlists {sorted(nets)}")
        worst = min(found, key=lambda one: margin(row, one[0]))
        figure = report.get("figures", {}).get(f"spec.{rname}", report.get("figures", {}).get(f"spec.{rname}.schematic"))
        if figure is None or float(figure) != worst[0]:
            raise ResultsError(f"{name}: row {rname}: the report's figure {figure} is not the worst of values.csv, {worst[0]}")
        # per corner: the worst of its conditions
        cells = {}
        for corner in corners:
            here = [one for one in found if one[2] == corner]
            if here:
                value, _, _, condition, _ = min(here, key=lambda one: margin(row, one[0]))
                cells[corner] = (value, condition, margin(row, value) >= 0)
        missing = [c for c in corners if c not in cells]
        allowed = row.get("corners") or ([typical] if row.get("samples") else corners)
        said_where = any(f" at {c}" in text for c in cells)
        reason = ""
        if missing:
            if any(c in allowed for c in missing) or not said_where:
                raise ResultsError(f"{name}: row {rname} has no value at {', '.join(missing)} in values.csv")
            if row.get("corners"):
                reason = next((note for note in notes if note.startswith(f"{rname}: ") or note.startswith(f"{rname} is measured only at")), "")
                if not reason:
                    raise ResultsError(f"{name}: row {rname} ran only at {', '.join(cells)}, and the report's notes don't say why")
            else:
                reason = text
        met = all(ok for _, _, ok in cells.values())
        if stretch:
            word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else None
            if word is None or (word == "met") != met:
                raise ResultsError(f"{name}: stretch row {rname}: the report says {status!r}, its values say {'met' if met else 'missed'}")
            verdict = f"stretch, {word}"
        else:
            if (status == "pass") != met:
                raise ResultsError(f"{name}: row {rname}: the report says {status}, its values say {'met' if met else 'missed'}")
            verdict = "met" if met else "pending" if "pending" in items[rname] else "missed"
        results.append(dict(config=name, row=row, cells=cells, verdict=verdict, reason=reason,
                            pending=items.get(rname, {}).get("pending", ""),
                            source=source_of(row),
                            netlist=netlist_words(config.get("kind"), nets.pop(), source_of(row), schematic, rname)))
    return results, schematic, configured


def show(value):
    return f"{value:.5g}"


def corner_cell(result, corner, long=True):
    if corner not in result["cells"]:
        return "not run"
    value, condition, ok = result["cells"][corner]
    text = show(value) + (f" ({condition})" if condition and long else "")
    return f"{text}, {'met' if ok else 'missed'}" if long else text


def limit_text(row):
    words = limit_words(row).replace("at least", ">=").replace("at most", "<=").replace(", ", " and ")
    return f"{words} {row.get('unit', '')}".strip()


def fault_lines(configs, reports):
    """Each planted fault of each configuration, as signoff's faults check judged it."""
    lines = ["| configuration | fault | must fail | caught | signoff's words |", "|---|---|---|---|---|"]
    for name, config in configs.items():
        faults = config.get("fault", [])
        if not faults:
            continue
        check = reports[name]["checks"].get("faults")
        if check is None:
            raise ResultsError(f"{name}: the report has no faults check, and the configuration plants {len(faults)}")
        items = {item["name"]: item for item in check.get("items", [])}
        for fault in faults:
            item = items.get(fault["name"])
            if item is None:
                raise ResultsError(f"{name}: the report's faults check has no item {fault['name']}")
            if item["status"] != "pass":
                raise ResultsError(f"{name}: planted fault {fault['name']} was not caught: {item['text']}")
            lines.append(f"| {name} | {fault['name']} | {fault.get('fails', '')} | yes | {item['text']} |")
    if len(lines) == 2:
        raise ResultsError("no configuration plants a fault")
    return lines


# ---- 2. transfer, 3. parameters, 4. error split ----

def bench_logs(folder, bench, corners):
    logs = {}
    for corner in corners:
        logs[corner] = Log(folder / "spec" / bench / corner / "command.log")
    return logs


def transfer_tables(cdc, corners):
    first = ["| corner | sensor | ones of 128 | mean | model's ones | open-loop implied mean | agreement (% FS) |",
             "|---|---|---|---|---|---|---|"]
    second = ["| corner | sensor | SCO open-loop period (us) | DCO closed-loop period (us) | closed minus open DCO period (ns) "
              "| power (uW) | power_bias / _osc / _pd / _ls (uW) | code window (ns) | SCO edges a 512-cycle word |",
              "|---|---|---|---|---|---|---|---|---|"]
    periods = ["| corner | DCO at code 0 (us) | DCO at code 1 (us) |", "|---|---|---|"]
    for corner in corners:
        log = cdc[corner]
        periods.append(f"| {corner} | {log.word('t_dco0_open_us')} | {log.word('t_dco1_open_us')} |")
        for sensor, tag in CS_TAGS:
            first.append(f"| {corner} | {sensor} | {log.word(f'ones_{tag}')} | {log.word(f'mean_{tag}')} "
                         f"| {log.word(f'ones_model_{tag}')} | {log.word(f'mean_open_{tag}')} | {log.word(f'agree_pct_{tag}')} |")
            blocks = " / ".join(log.word(f"power_{b}_uw_{tag}") for b in BLOCKS)
            if f"code_window_ns_{tag}" in log.figures:
                window = log.word(f"code_window_ns_{tag}")
            elif any(f"# code_window_{tag}: the code did not move" in line
                     for line in log.path.read_text(errors="replace").splitlines()):
                window = "the code did not move"
            else:
                raise ResultsError(f"{log.path}: no line 'code_window_ns_{tag} = number'")
            second.append(f"| {corner} | {sensor} | {log.word(f't_sco_open_us_{tag}')} | {log.word(f't_dco_closed_us_{tag}')} "
                          f"| {log.word(f'dt_dco_closed_open_ns_{tag}')} | {log.word(f'power_uw_{tag}')} | {blocks} "
                          f"| {window} | {log.word(f'sco_edges_per_512_{tag}')} |")
    return first, periods, second


def param_table(model, corners):
    lines = ["| parameter | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for figure, what in PARAMS:
        lines.append(f"| {what} | {figure} | " + " | ".join(model[c].word(figure) for c in corners) + " |")
    return lines


def split_table(model, corners):
    lines = ["| record | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for record, what, shared in RECORDS:
        cells = []
        for c in corners:
            cell = f"{model[c].word(f'rms_error_ppm_{record}')} ppm, {model[c].word(f'enob_bits_{record}')} bits"
            if shared:
                cell += f", {model[c].word(f'share_pct_{record}')} %"
            cells.append(cell)
        lines.append(f"| {what} | " + " | ".join(cells) + " |")
    return lines


# ---- 5. thread time ----

def thread_tables(build, cdc, corners, wall):
    try:
        rows = thread_table.table(build)
    except thread_table.TableError as error:
        raise ResultsError(f"thread table: {error}") from None
    lines = ["| configuration | part | bench | runs | thread s | wall s (summed) |", "|---|---|---|---|---|---|"]
    for (config, part, bench), (runs, thread, walls) in sorted(rows.items()):
        if not math.isfinite(walls):
            raise ResultsError(f"thread table: {config} {part} {bench}: a run log without wall_s")
        lines.append(f"| {config} | {part} | {bench} | {runs} | {thread:,.0f} | {walls:,.0f} |")
    total = sum(row[1] for row in rows.values())
    over = "over" if total > BUDGET_S else "within"
    summary = [f"Summed thread time: {total:,.0f} s ({total / 3600:.2f} h), {over} R2-7's 2.5 h ({BUDGET_S:,.0f} s)."]
    if wall is not None:
        summary.append(f"CI wall time (as `.ci/run` printed it): {wall:,.0f} s ({wall / 60:.1f} min), "
                       f"{'over' if wall > CI_AIM_S else 'within'} the specification's aim of 30 min.")
    loops = ["| corner | " + " | ".join(s for s, _ in CS_TAGS) + " |", "|---|" + "---|" * len(CS_TAGS)]
    for corner in corners:
        loops.append(f"| {corner} | " + " | ".join(f"{cdc[corner].word(f'thread_s_closed_{t}')}" for _, t in CS_TAGS) + " |")
    worst = max(cdc[c].value(f"thread_s_closed_{t}") for c in corners for _, t in CS_TAGS)
    return lines, summary, loops, worst


# ---- the documents ----

def build_tables(args):
    build = Path(args.build)
    if not build.is_dir():
        raise ResultsError(f"{build}: no such folder")
    root = Path(args.root) if args.root else Path(args.clone) if args.clone else ROOT
    commit = args.commit
    if args.clone:
        done = subprocess.run(["git", "-C", str(args.clone), "rev-parse", "HEAD"], capture_output=True, text=True)
        if done.returncode:
            raise ResultsError(f"git rev-parse in {args.clone}: {done.stderr.strip()}")
        if commit and not done.stdout.strip().startswith(commit):
            raise ResultsError(f"--commit {commit} is not the clone's HEAD {done.stdout.strip()}")
        commit = done.stdout.strip()
    if not commit:
        raise ResultsError("the run's commit is needed: --commit HASH or --clone DIR")
    configs = configurations(root)
    corners = [c["name"] for c in configs[MAIN]["corner"]]
    reports, results, netlists = {}, [], {}
    for name, config in configs.items():
        reports[name] = read_report(build / name)
        found, schematic, configured = judge_rows(name, config, build / name, reports[name])
        results += found
        netlists[name] = (config.get("kind"), schematic, configured, drawn_cells(config))
    for name, config in configs.items():
        if [c["name"] for c in config["corner"]] != corners:
            raise ResultsError(f"{name}: corners {[c['name'] for c in config['corner']]}, {MAIN} has {corners}")
    cdc = bench_logs(build / MAIN, "cdc", corners)
    model = bench_logs(build / MAIN, "model", corners)
    transfer, periods, closed = transfer_tables(cdc, corners)
    params = param_table(model, corners)
    split = split_table(model, corners)
    threads, summary, loops, worst_loop = thread_tables(build, cdc, corners, args.wall)
    faults = fault_lines(configs, reports)
    return dict(commit=commit, command=args.command, corners=corners, reports=reports, results=results,
                netlists=netlists, transfer=transfer, periods=periods, closed=closed, params=params,
                split=split, faults=faults, threads=threads, summary=summary, loops=loops, worst_loop=worst_loop, wall=args.wall)


def bench_netlist(t, bench):
    """The netlist that signoff's values give for a bench's rows in the converter's configuration."""
    found = {r["netlist"] for r in t["results"] if r["config"] == MAIN and r["row"].get("figure", "").startswith(f"{bench}.")}
    if len(found) != 1:
        raise ResultsError(f"{MAIN}: the rows of bench {bench} ran on {len(found)} netlists: {sorted(found)}")
    return found.pop()


def rows_table(t, long=True):
    corners = t["corners"]
    if long:
        head = ["| configuration | row | made by | netlist | limit | " + " | ".join(corners) + " | verdict |",
                "|---|---|---|---|---|" + "---|" * len(corners) + "---|"]
    else:
        head = ["| row | made by | limit | " + " | ".join(corners) + " | verdict |",
                "|---|---|---|" + "---|" * len(corners) + "---|"]
    for r in t["results"]:
        cells = " | ".join(corner_cell(r, c, long) for c in corners)
        name = r["row"]["name"]
        if long:
            head.append(f"| {r['config']} | {name} | {r['source']} | {r['netlist']} | {limit_text(r['row'])} | {cells} | {r['verdict']} |")
        else:
            head.append(f"| {name} | {short_source(r)} | {limit_text(r['row'])} | {cells} | {r['verdict']} |")
    return head


def para(text, indent=""):
    """Prose wrapped at 100 columns."""
    return textwrap.fill(text, 100, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def short_source(r):
    """What made a row's figure, in a few words."""
    net = r["netlist"]
    if r["source"] in ("transistors", "model and transistors") and net.startswith("configured, "):
        return f"{r['source']}; {net[len('configured, '):]}"
    return r["source"]


def run_words(t):
    verdicts = ", ".join(f"{name} SIGNOFF {report['verdict']}" for name, report in t["reports"].items())
    return f"commit {t['commit']}, command `{t['command']}` ({verdicts})"


def results_md(t):
    out = [
        "# bbpll-cdc results of one CI run (generated)",
        "",
        "Generated by doc/results.py from the signoff reports and logs of one CI run; do not edit by hand",
        "(run the script again on a run's build/signoff folder).  The run:",
        "",
        f"- commit: {t['commit']}",
        f"- command: `{t['command']}`",
        "- verdicts: " + ", ".join(f"{name} SIGNOFF {report['verdict']}" for name, report in t["reports"].items()),
        "",
    ]
    kinds = []
    for name, (kind, schematic, configured, drawn) in t["netlists"].items():
        if kind == "models":
            words = [f"{name} (netlist 'configured'): the cells as its configuration gives them"]
            if drawn:
                words.append(f"extracted from their layout: {', '.join(drawn)}")
            if configured:
                words.append(f"from the configured netlist file (the report's note): {configured}")
            if schematic:
                words.append(f"simulated from the SPICE netlist, no layout extracted (the report's note; "
                             f"a row's netlist 'configured, {schematic} schematic'): {schematic}")
            kinds.append("- " + "; ".join(words) + ".")
        else:
            kinds.append(f"- {name} (kind {kind}, netlist 'extracted layout'): the drawn cell, extracted.")
    out += [
        "What made each figure: *model* (the loop model in Icarus, its parameters from the model "
        "bench's block simulations at that corner), *transistors* (ngspice), *logic* (Icarus or the "
        "stock flow), *extracted layout* (ngspice, the drawn block alone); and the netlists that "
        "signoff's values and report give for the run's rows:",
        "",
        *kinds,
        "",
        "## 1. Rows",
        "",
        "Each row of the specification's limits and the project's own rows at each corner, from signoff's "
        "values (spec/values.csv), checked against its table and report: the worst value of the corner "
        "(and the condition that gave it), met or missed at that corner, and the row's verdict "
        "(pending: on the pending list; stretch: printed, gates nothing).",
        "",
        *rows_table(t),
        "",
    ]
    notrun = [r for r in t["results"] if r["reason"]]
    if notrun:
        out += ["Rows not run at a corner, with the report's words:", ""]
        out += [f"- {r['row']['name']} (run at {', '.join(r['cells'])} only): the report says “{r['reason']}”"
                for r in notrun]
        out.append("")
    pending = [r for r in t["results"] if r["pending"]]
    if pending:
        out += ["Rows on the pending list:", ""] + [f"- {r['row']['name']}: {r['pending']}" for r in pending] + [""]
    out += [
        "## 2. Transfer",
        "",
        f"The cdc bench (transistors; netlist of its rows: {bench_netlist(t, 'cdc')}), its closed loop over "
        "the 128-cycle window at each sensor value: the ones count and mean, the noiseless model's ones "
        "over the same window from the same start, the mean implied by the open-loop periods (one ring "
        "running at a time), and the model's difference (agree_pct_):",
        "",
        *t["transfer"],
        "",
        "The DCO's open-loop periods at its two codes (the DCO alone):",
        "",
        *t["periods"],
        "",
        "The closed-loop runs' periods, power (mean over the window) and the code's window, the time the "
        "DCO's loaded node still rests at VSS after a code edge, least over the window:",
        "",
        *t["closed"],
        "",
        "## 3. The loop model's parameters",
        "",
        f"The model bench's parameters at each corner (its block simulations on netlist "
        f"{bench_netlist(t, 'model')}): the periods from open-loop runs one ring at a time, "
        "the noise terms an estimate from .noise of the ring's starving devices and legs (ngspice has "
        "no periodic noise analysis):",
        "",
        *t["params"],
        "",
        "## 4. Error split",
        "",
        "The model bench's 64 words (the model with section 3's parameters) against the noiseless "
        "transfer: rms error (rms_error_ppm_), ENOB (enob_bits_) and each term's share of the summed "
        "variance (share_pct_), with all terms on, each term alone and all but the legs' common term:",
        "",
        *t["split"],
        "",
        "## 5. Thread time",
        "",
        "Thread time of each bench (bench/thread_table.py: ngspice's analysis time for a deck, the CPU "
        "time of every tool a command bench ran), summed per configuration, part (main run or planted "
        "fault) and bench:",
        "",
        *t["threads"],
        "",
        *[f"- {line}" for line in t["summary"]],
        "",
        f"Thread time of each closed-loop run of the cdc bench (s), against R2-4's {LOOP_RUN_S} s "
        f"(largest {t['worst_loop']:g} s, {'over' if t['worst_loop'] > LOOP_RUN_S else 'within'}):",
        "",
        *t["loops"],
        "",
        "## 6. Planted faults",
        "",
        "Each [[fault]] entry of the configurations, the row or check it must fail, and signoff's faults "
        "check's words on the run of the patched copy:",
        "",
        *t["faults"],
        "",
    ]
    return "\n".join(line if line.startswith(("|", "#")) else para(line, "  " * line.startswith("- "))
                     for line in out)


def readme_block(t):
    return "\n".join([
        BEGIN,
        para(f"Results of the CI run at {run_words(t)}, written by doc/results.py (do not edit this block "
             "by hand); the generated results (doc/results.md) hold every table and say what made each "
             "figure.  Each row at each corner, the worst of its conditions:"),
        "",
        *rows_table(t, long=False),
        "",
        para(legend(t)),
        END,
    ])


def legend(t):
    """The README's words for a transistor row's netlist."""
    kind, schematic, configured, drawn = t["netlists"][MAIN]
    words = f"Transistors: ngspice on {MAIN}'s cells as configured"
    if drawn:
        words += f", the drawn {' and '.join(drawn)} extracted"
    if configured:
        words += f", {configured} from its netlist file"
    if schematic:
        words += f"; '{schematic} schematic': {schematic} simulated from its SPICE netlist with no layout extracted"
    return words + " (signoff's report of the run)."


def rewrite_readme(path, block):
    text = need_file(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError(f"{path}: needs one line {BEGIN} and, after it, one line {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block + tail


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/results.py")
    parser.add_argument("build", help="the run's build/signoff folder")
    parser.add_argument("--commit", help="the run's commit")
    parser.add_argument("--clone", help="the run's clone: its HEAD and configuration")
    parser.add_argument("--root", help="the project whose signoff/*.toml the run used (default: the clone, else this one)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--wall", type=float, help="CI wall time, s")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    try:
        tables = build_tables(args)
        readme = rewrite_readme(Path(args.readme), readme_block(tables))
        text = results_md(tables)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    Path(args.readme).write_text(readme)
    print(f"results: wrote {args.out} and the results block of {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
