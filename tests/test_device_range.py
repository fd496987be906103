# ==============================================================================================
# test_device_range.py: every sg13_lv MOS under spice/ within the kit's range
# ==============================================================================================
"""Every sg13_lv MOS under spice/ is within the kit's range: L <= 10 um, W/ng <= 10 um (R2-1)."""

import ast
import operator
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the kit's models and generators: L up to 10 um, fingers up to 10 um wide; more is a stack
MAX_L = 10e-6
MAX_W_FINGER = 10e-6
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE number with its scale suffix (10u, 1.5meg, 2e-6); None if it is not one."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, env):
    """Value of a parameter: a number, or {expression} of numbers and names in env."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = spice_number(text)
    if plain is not None:
        return plain

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in env:
                raise KeyError(node.id)
            return evaluate(env[node.id.lower()], {})
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise ValueError(text)

    # SPICE numbers inside an expression (2*10u) become plain floats first
    py = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w(])",
                lambda m: repr(spice_number(m.group(0))), text.lower())
    return walk(ast.parse(py, mode="eval"))


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def split_params(tokens):
    """(positional tokens, {name: value}) of an instance or .subckt line."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos, params = [], {}
    for tok in re.findall(r"\S+=\{[^}]*\}|\S+", joined):
        if "=" in tok:
            k, v = tok.split("=", 1)
            params[k.lower()] = v
        elif tok.lower() != "params:":
            pos.append(tok)
    return pos, params


def read_netlist(text, source="netlist"):
    """{subckt: {'defaults', 'mos', 'calls'}}, with the top level under ''."""
    cells = {"": {"defaults": {}, "mos": [], "calls": [], "source": source}}
    current = ""
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            pos, params = split_params(tokens[1:])
            current = pos[0].lower()
            cells[current] = {"defaults": params, "mos": [], "calls": [], "source": source}
        elif head == ".ends":
            current = ""
        elif head == ".param":
            cells[""]["defaults"].update(split_params(tokens[1:])[1])
        elif head.startswith("x"):
            pos, params = split_params(tokens[1:])
            model = pos[-1].lower() if pos else ""
            if model in MODELS:
                cells[current]["mos"].append((tokens[0], params))
            elif model:
                cells[current]["calls"].append((model, params))
    return cells


def parameter_sets(cells):
    """{subckt: [env, ...]}: its defaults, and the parameters of each instance of it."""
    top = cells[""]["defaults"]
    envs = {name: [{**top, **c["defaults"]}] for name, c in cells.items()}
    for _ in range(len(cells)):                  # enough passes for any depth of nesting
        changed = False
        for caller, c in cells.items():
            for callee, params in c["calls"]:
                if callee not in cells:
                    continue
                for env in list(envs[caller]):
                    new = {**top, **cells[callee]["defaults"]}
                    for k, v in params.items():
                        try:
                            new[k] = repr(evaluate(v, env))
                        except (KeyError, ValueError, SyntaxError):
                            new[k] = v
                    if new not in envs[callee]:
                        envs[callee].append(new)
                        changed = True
        if not changed:
            break
    return envs


def findings(cells):
    """['subckt/instance: problem', ...] for every MOS out of range or of unknown size."""
    out = []
    envs = parameter_sets(cells)
    for name, c in cells.items():
        for inst, params in c["mos"]:
            where = f"{c['source']}: {name or 'top'}/{inst}"
            missing = [k for k in ("w", "l") if k not in params]
            if missing:
                out.append(f"{where}: no {' or '.join(missing)}")
                continue
            for env in envs[name]:
                try:
                    w, l = evaluate(params["w"], env), evaluate(params["l"], env)
                    ng = evaluate(params.get("ng", "1"), env)
                except (KeyError, ValueError, SyntaxError) as exc:
                    out.append(f"{where}: size not resolved ({exc})")
                    break
                if l > MAX_L * (1 + 1e-9):
                    out.append(f"{where}: l = {l * 1e6:g} um > 10 um")
                    break
                if ng < 1 or w / ng > MAX_W_FINGER * (1 + 1e-9):
                    out.append(f"{where}: w/ng = {w / max(ng, 1) * 1e6:g} um > 10 um")
                    break
    return out


def read_tree(folder):
    """All subcircuits of all .sp files under folder, as one netlist (cells call across files)."""
    cells = {"": {"defaults": {}, "mos": [], "calls": [], "source": "top"}}
    for path in sorted(Path(folder).rglob("*.sp")):
        part = read_netlist(path.read_text(), source=str(path.relative_to(ROOT)))
        top = part.pop("")
        cells[""]["defaults"].update(top["defaults"])
        cells[""]["mos"].extend(top["mos"])
        cells[""]["calls"].extend(top["calls"])
        cells.update(part)
    return cells


# ---- the parser on lines with known answers ----

def test_spice_numbers_and_expressions():
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("0.15U") == pytest.approx(0.15e-6)
    assert spice_number("2e-6") == pytest.approx(2e-6)
    assert spice_number("40um") == pytest.approx(40e-6)
    assert spice_number("w1") is None
    assert evaluate("{2*lps}", {"lps": "6u"}) == pytest.approx(12e-6)
    assert evaluate("{wps}", {"wps": "7.0u"}) == pytest.approx(7e-6)


CASES = """
.param lmax=10u
.subckt inv A Y VDD VSS wp=2u lp=10u
XOK   Y A VDD VDD sg13_lv_pmos w={wp} l={lp}             $ in range
XNG   Y A VSS VSS sg13_lv_nmos w=20u l=10u ng=2          $ 10 um a finger: in range
XLONG Y A VSS VSS sg13_lv_nmos w=1u
+ l=12u                                                  $ too long (continuation line)
XWIDE Y A VSS VSS sg13_lv_nmos w=25u l=1u ng=2           $ 12.5 um a finger: too wide
XBARE Y A VSS VSS sg13_lv_nmos w=1u                      $ no l
XTOP  Y A VSS VSS sg13_lv_nmos w=1u l={lmax}             $ in range, from .param
.ends inv
X1 a y vdd 0 inv wp=4u
X2 a y vdd 0 inv lp=11u
"""


def test_parser_finds_each_planted_fault_and_nothing_else():
    got = findings(read_netlist(CASES, source="cases"))
    assert any("XLONG" in f and "l = 12 um" in f for f in got)
    assert any("XWIDE" in f and "w/ng = 12.5 um" in f for f in got)
    assert any("XBARE" in f and "no l" in f for f in got)
    # wp=4u is fine, but the instance X2 gives XOK l=11u through its parameter lp
    assert any("XOK" in f and "l = 11 um" in f for f in got)
    assert not any("XNG" in f or "XTOP" in f for f in got)
    assert len(got) == 4


def test_parser_reads_the_instances_of_a_real_block():
    cells = read_tree(ROOT / "spice")
    assert "bias" in cells and len(cells["bias"]["mos"]) >= 14
    n_mos = sum(len(c["mos"]) for c in cells.values())
    assert n_mos >= 50


# ---- the project ----

def test_every_mos_under_spice_is_in_range():
    got = findings(read_tree(ROOT / "spice"))
    assert got == [], "\n".join(got)
