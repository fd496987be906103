# ==============================================================================================
# noise.py: the ring's per-stage noise figures from .noise
# ==============================================================================================
"""Per-stage noise figures of the matched ring for the loop model, from ngspice .noise: an
estimate at DC operating points, weighted by each stage's share of the period."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402
import decks  # noqa: E402
from runner import run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RING_SP = ROOT / "spice" / "ring.sp"
INV_SP = ROOT / "spice" / "starved_inv.sp"
SCO_SP = ROOT / "spice" / "sco.sp"
SENSOR_SP = ROOT / "bench" / "sensor.sp"

STAGES = (1, 2, 3, 4, 5)            # the period-setting stages (XB1, XB2 only square the output)
SIDES = ("N", "P")                  # N: falling output, NMOS starving; P: rising output, PMOS
FSTART, FSTOP, PER_DECADE = 0.1, 10e6, 10
FIT_OWN_FMAX = 100e3                # Hz: the own fits stay below the probes' inner-node poles
COM_FIT_SPAN = 4                    # the common fit's range: up to 4 x its pole
F_HF = 1e6                          # Hz: where the common spectrum is compared with its fit
SENSOR_PF = 1.25
GATE_TOL = 100e-6                   # V: probe gate against the ring's line (gm/I 10/V: 0.1 % of I)
SKIP = 2                            # N1 rising edges left out (bias lines settle, tau ~1.5 cycles)
NCYC = 3                            # whole cycles averaged for the weights
WEIGHT_SUM_TOL = 1e-9               # the delays chain from t0 to t1: only rounding is left
TRAN_LIMIT = 200e-6                 # s: a ring that has not made its edges by then has failed
WEIGHT_GUESS = 2.8e-6               # s: the weight run's period at tt (efficiency only)
TMAX = 20e-9                        # s: largest time step, as the cdc bench

# starved_inv's parameters (spice/starved_inv.sp): a stage line must give every size; the
# finger counts may be left at the subcircuit's default of 1
SIZE_KEYS = ("wps", "lps", "wpi", "lpi", "wni", "lni", "wns", "lns")
OPTIONAL_KEYS = ("ngps", "ngns")
_NUMBER = re.compile(r"^[+]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[fpnumkgt])?$", re.I)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12, "mil": 25.4e-6, "": 1.0}


class NoiseError(m.MeasureError):
    """An input or a result from which no noise figure can be taken."""


# ---------------------------------------------------------------------------------------------
# ring.sp: the stages' sizes

def spice_value(text):
    """A SPICE number with its scale suffix ('7.0u', '1.25meg', '10') as a float."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise NoiseError(f"not a SPICE number: {text!r}")
    return float(match[1] + (match[2] or "")) * _SCALE[(match[3] or "").lower()]


def _logical_lines(text):
    """The netlist's lines with '+' continuations joined and comments ('*' lines, '$ ...') gone."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NoiseError("a continuation line opens the netlist")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def stage_sizes(ring_sp=RING_SP):
    """{k: {param: value text}} of the instances X1..X5 in subcircuit `ring` of ring_sp.

    Each must be a starved_inv on the ring's gate lines (ports VDDA VSS VBP IREF IN OUT) and
    give every size of SIZE_KEYS; anything else (a missing stage, a garbled or unknown
    parameter, a stage on other gate lines) raises NoiseError.
    """
    path = Path(ring_sp)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = _logical_lines(path.read_text())
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ring":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            body.append(line)
    if not body:
        raise NoiseError(f"{path}: no subcircuit ring")
    sizes = {}
    for line in body:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        name = words[0].lower()
        if name not in {f"x{k}" for k in STAGES}:
            continue
        k = int(name[1:])
        if k in sizes:
            raise NoiseError(f"{path}: stage {words[0]} appears twice")
        positional, params = words[1:8], words[8:]
        if (len(positional) != 7 or any("=" in w for w in positional)
                or positional[6].lower() != "starved_inv" or any("=" not in w for w in params)):
            raise NoiseError(f"{path}: {words[0]} is not a starved_inv with six ports and sizes")
        if [p.lower() for p in positional[:4]] != ["vdda", "vss", "vbp", "iref"]:
            raise NoiseError(f"{path}: {words[0]} is not on the ring's supplies and gate lines")
        got = {}
        for p in params:
            key, _, value = p.partition("=")
            key = key.lower()
            if key not in SIZE_KEYS + OPTIONAL_KEYS:
                raise NoiseError(f"{path}: {words[0]}: unknown parameter {key!r}")
            if key in got:
                raise NoiseError(f"{path}: {words[0]}: {key} given twice")
            spice_value(value)          # raises on a garbled value
            got[key] = value
        missing = [key for key in SIZE_KEYS if key not in got]
        if missing:
            raise NoiseError(f"{path}: {words[0]} lacks {', '.join(missing)}")
        sizes[k] = got
    absent = [k for k in STAGES if k not in sizes]
    if absent:
        raise NoiseError(f"{path}: no stage line X{absent[0]} in subcircuit ring")
    return sizes


# ---------------------------------------------------------------------------------------------
# decks

def _params(sizes):
    return " ".join(f"{key}={value}" for key, value in sizes.items())


def noise_deck(header, netlist, vdd, sizes, ring_sp=RING_SP, inv_sp=INV_SP):
    """The .op/.ac/.noise deck: writes op.txt, ac.txt and noise_*.txt."""
    # ngspice has no periodic noise analysis: each probe holds a stage's starving path in the
    # state it has while it carries the period's charge, its output at VDDA/2 (N: input at VDDA,
    # the falling output's path; P: input at VSS, the rising one's).  Left out: the sampled noise
    # at each threshold crossing and the next stage's trip point.  The schematic ring stands in
    # for the drawn one (no inner names to probe): below the legs' pole the 1 pF and 2 pF
    # decoupling dominate its wiring (an argument; no run on the drawn pair was made).
    half = vdd / 2
    probes, runs = [], []
    for k in STAGES:
        p = _params(sizes[k])
        probes += [
            f"XPN{k} vdda 0 gpx gn vdda on{k} starved_inv {p}   $ stage {k}, falling output",
            f"VON{k} on{k} 0 {half:g}",
            f"HON{k} hon{k} 0 VON{k} 1                           $ v(hon{k}) = its current (V/A)",
            f"XPP{k} vdda 0 gp gnx 0 op{k} starved_inv {p}       $ stage {k}, rising output",
            f"VOP{k} op{k} 0 {half:g}",
            f"HOP{k} hop{k} 0 VOP{k} 1",
        ]
        runs += [(f"own_s{k}_n", f"v(hon{k})", "vgn"), (f"own_s{k}_p", f"v(hop{k})", "vgp")]
    # the gate lines: the bias core's noise reaches both rings alike and leaves their difference;
    # IREF's reaches VBP through the mirror leg, so the two lines correlate (gate_nmp)
    runs += [("gate_n", "v(iref_s,iref_d)", "vgn"), ("gate_p", "v(xrs.vbp,xrd.vbp)", "vgp"),
             ("gate_nmp", "v(gnmp)", "vgn")]
    sweep = f"dec {PER_DECADE} {FSTART:g} {FSTOP:g}"
    control = []
    for name, out, src in runs:
        control += [f"noise {out} {src} {sweep}", "setplot previous",
                    f"wrdata noise_{name}.txt onoise_spectrum"]
    cur = " ".join(f"i(von{k}) i(vop{k})" for k in STAGES)
    acv = " ".join(f"mag(i(von{k})) mag(i(vop{k}))" for k in STAGES)
    return f"""\
* ring_noise: .noise of the ring's starving paths and gate lines (schematic ring, DC estimate)
.include {header}
.include {netlist}
.include {inv_sp}
.include {ring_sp}
.option sparse                       $ KLU breaks .noise (kit note): Sparse 1.3
VDDA vdda 0 {vdd:g}
XBIAS vdda 0 iref_s iref_d bias
XRS vdda 0 iref_s ns1 os ring        $ the SCO's ring, static
XRD vdda 0 iref_d nd1 od ring        $ the DCO's ring, static: its legs and MPD stack
VNS1 ns1 0 0                         $ N1 held at VSS: the stages behind sit at the rails
VND1 nd1 0 0
* the difference of the two lines' differences (noiseless): their cross-spectrum
BNMP gnmp 0 V = v(iref_s) - v(iref_d) - v(xrs.vbp) + v(xrd.vbp)
* ideal gate lines of the probes (set by alter to the SCO ring's IREF and VBP): no noise
VGN gn 0 0 ac 1
VGP gp 0 {vdd:g} ac 1
VGNX gnx 0 0
VGPX gpx 0 {vdd:g}
{chr(10).join(probes)}
.control
set wr_singlescale
set wr_vecnames
op
let vgn0 = v(iref_s)
let vgp0 = v(xrs.vbp)
alter @vgn[dc] = vgn0
alter @vgnx[dc] = vgn0
alter @vgp[dc] = vgp0
alter @vgpx[dc] = vgp0
op
let vgn_op = v(gn)
let vgp_op = v(gp)
let vref_s = v(iref_s)
let vbp_s = v(xrs.vbp)
wrdata op.txt vgn_op vgp_op vref_s vbp_s {cur}
ac lin 1 1 1
wrdata ac.txt {acv}
{chr(10).join(control)}
rusage time
.endc
.end
"""


def tran_deck(header, netlist, vdd, ring_sp=RING_SP, inv_sp=INV_SP, sco_sp=SCO_SP):
    """The weight deck, one transient of the schematic SCO: writes tran.txt."""
    # schematic ring: no wire estimates, nor the drawn pair's extracted capacitance
    need = SKIP + NCYC + 1
    nodes = "v(sens) v(xs.xr.n2) v(xs.xr.n3) v(xs.xr.n4) v(xs.xr.n5)"
    return f"""\
* ring_noise: stage weights from a transient of the schematic SCO at {SENSOR_PF} pF
.include {header}
.include {netlist}
.include {inv_sp}
.include {ring_sp}
.include {sco_sp}
.include {SENSOR_SP}
VDDA vdda 0 {vdd:g}
XBIAS vdda 0 iref_s iref_d bias
XS vdda 0 iref_s sens out sco
XSEN sens vdda 0 sensor cs={SENSOR_PF:g}p
XRD vdda 0 iref_d nd1 od ring        $ IREF_D's load: a static ring's legs
VND1 nd1 0 0
CLO out 0 15f                        $ the phase detector and shifter on OUT
.ic v(sens)={vdd:g}
.control
set wr_singlescale
set wr_vecnames
save time v(vdda) {nodes}
{decks.record(['v(sens)'], need, WEIGHT_GUESS, TRAN_LIMIT)}rusage time
wrdata tran.txt {nodes}
.endc
.end
"""


# ---------------------------------------------------------------------------------------------
# reading

def read_row(path, names):
    """One row of values written by wrdata of scalars (op.txt, ac.txt): {name: value}."""
    data = m.read_wrdata(path, least_rows=1)
    out = {}
    for name in names:
        if name not in data:
            raise NoiseError(f"{path}: no column {name}")
        out[name] = float(data[name][0])
    return out


def read_spectrum(path):
    """(f in Hz, PSD) from a wrdata file of onoise_spectrum (a density in V/sqrt(Hz)): squared."""
    data = m.read_wrdata(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise NoiseError(f"{path}: not a noise spectrum (columns {sorted(data)})")
    f, v = data["frequency"], data["onoise_spectrum"]
    if len(f) < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{path}: the frequency column is not a rising positive grid")
    if np.any(v <= 0):
        raise NoiseError(f"{path}: a noise density is zero or negative")
    return f, v ** 2


# ---------------------------------------------------------------------------------------------
# fits

def _check_spectrum(f, s, least=4):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < least:
        raise NoiseError(f"a spectrum needs {least} or more points on a matching grid")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("a spectrum's frequencies must be positive and rising")
    if np.any(s <= 0):
        raise NoiseError("a spectrum must be positive")
    return f, s


def _white_flicker(f, s, g):
    """Least squares of s ~ (A + B/f) g in relative error: (A, B, largest relative residual)."""
    basis = np.column_stack([g, g / f]) / s[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    model = (a + b / f) * g
    return a, b, float(np.max(np.abs(model / s - 1)))


def fit_own(f, s, fmax=FIT_OWN_FMAX):
    """S(f) ~ A + B/f over f <= fmax: (A in 1/Hz, B in 1/Hz * Hz, largest relative residual).

    Relative-error least squares, so the white floor and the flicker decades weigh alike.
    """
    f, s = _check_spectrum(f, s)
    keep = f <= fmax
    if keep.sum() < 4:
        raise NoiseError(f"fit_own: {keep.sum()} points at or below {fmax:g} Hz, 4 needed")
    a, b, resid = _white_flicker(f[keep], s[keep], np.ones(keep.sum()))
    if not (a > 0 and b > 0):
        raise NoiseError(f"fit_own: no positive white floor and flicker (A {a:.3g}, B {b:.3g})")
    return a, b, resid


def _fit_pole(f, s):
    """(A, B, fp, largest relative residual) of (A + B/f)/(1 + (f/fp)^2) over all of f, s."""

    def cost(log_fp):
        g = 1 / (1 + (f / 10 ** log_fp) ** 2)
        a, b, _ = _white_flicker(f, s, g)
        model = (a + b / f) * g
        return float(np.sum((model / s - 1) ** 2))

    lo, hi = math.log10(f[0]) - 1, math.log10(f[-1]) + 1
    grid = np.linspace(lo, hi, 121)
    costs = [cost(x) for x in grid]
    i = int(np.argmin(costs))
    if i in (0, len(grid) - 1):
        raise NoiseError("fit_common: no pole within a decade of the spectrum's span")
    a_, b_ = grid[i - 1], grid[i + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b_ - ratio * (b_ - a_), a_ + ratio * (b_ - a_)
        if cost(c) < cost(d):
            b_ = d
        else:
            a_ = c
    fp = 10 ** ((a_ + b_) / 2)
    a, b, resid = _white_flicker(f, s, 1 / (1 + (f / fp) ** 2))
    return a, b, fp, resid


def fit_common(f, s, span=COM_FIT_SPAN):
    """S(f) ~ (A + B/f) / (1 + (f/fp)^2): (A 1/Hz, B, fp Hz, largest relative residual, fmax Hz).

    For each trial pole, A and B follow by linear least squares in relative error; the pole is
    searched on a log grid, then refined by golden section.  The legs' roll-off is a single pole
    only near it (12 series devices and the output stack give more, higher up), so the fit is
    repeated over f <= span * fp until fp settles (or, where the range flips between two grid
    points, over the wider of them); fmax is that range's top.
    """
    f, s = _check_spectrum(f, s, least=6)
    top, seen = len(f), []
    for _ in range(8):
        if top < 6:
            raise NoiseError(f"fit_common: {top} points in the fit's range, 6 needed")
        a, b, fp, resid = _fit_pole(f[:top], s[:top])
        new = int(np.sum(f <= span * fp))
        if new == top:
            break
        if new in seen:
            # the range flips between two grid points around span * fp: take the wider
            top = max(top, new)
            a, b, fp, resid = _fit_pole(f[:top], s[:top])
            break
        seen.append(top)
        top = new
    else:
        raise NoiseError("fit_common: the pole does not settle")
    if not (a > 0 and b > 0):
        raise NoiseError(f"fit_common: no positive white floor and flicker (A {a:.3g}, B {b:.3g})")
    return a, b, fp, resid, float(f[top - 1])


def common_model(f, a, b, fp):
    """(A + B/f) / (1 + (f/fp)^2)."""
    f = np.asarray(f, dtype=float)
    return (a + b / f) / (1 + (f / fp) ** 2)


# ---------------------------------------------------------------------------------------------
# from gate-line noise to relative current and frequency noise

def weighted_gm_over_i(w, g):
    """G = sum_k w_k g_k / sum_k w_k: one side's gm/I, weighted by its stages' weights (1/V).

    A gate-line step dV moves stage k's current by g_k dV / I_k, and the ring's relative
    frequency by sum_k w_k g_k dV (each stage's share of the period shrinks as its current
    grows), so for the side's summed weight W = sum_k w_k the line acts through W G.
    """
    w, g = np.asarray(w, dtype=float), np.asarray(g, dtype=float)
    if w.shape != g.shape or not len(w) or not np.sum(w) > 0 or np.any(g <= 0):
        raise NoiseError("weighted gm/I: weights with a positive sum and positive gm/I are needed")
    return float(np.sum(w * g) / np.sum(w))


def common_side(diff_psd, w, g):
    """One side's common relative current noise (1/Hz) from the PSD of the two rings' line
    difference (V^2/Hz): the rings' own parts are independent and alike, so one ring holds
    half of it, and G^2 turns volts into relative current: G^2 * diff_psd / 2."""
    return weighted_gm_over_i(w, g) ** 2 * np.asarray(diff_psd, dtype=float) / 2


def ring_common(n_psd, p_psd, nmp_psd, cn, cp):
    """(Re cross-spectrum of one ring's two lines, the ring's common S_y) from the PSDs of the
    line differences dn = v(iref_s) - v(iref_d), dp = v(vbp_s) - v(vbp_d) and of dn - dp.

    y = cn dn - cp dp (cn = W_N G_N, cp = W_P G_P; the P side's current grows as VBP falls).
    S(dn - dp) = S_n + S_p - 2 Re C, so Re C = (S_n + S_p - S(dn - dp)) / 2, and
    S_y = cn^2 S_n + cp^2 S_p - 2 cn cp Re C; one ring: half of each.
    """
    n, p, nmp = (np.asarray(x, dtype=float) for x in (n_psd, p_psd, nmp_psd))
    if not (n.shape == p.shape == nmp.shape):
        raise NoiseError("ring_common: the three spectra differ in length")
    cross = (n + p - nmp) / 2
    ring = cn ** 2 * n + cp ** 2 * p - 2 * cn * cp * cross
    if np.any(ring <= 0):
        raise NoiseError("ring_common: a negative noise density (spectra not of one circuit)")
    return cross / 2, ring / 2


# ---------------------------------------------------------------------------------------------
# stage weights

def stage_weights(t, nodes, vdd, skip=SKIP, ncyc=NCYC):
    """Stage weights from a ring's five stage nodes [N1..N5] (stage k: input N(k-1), N0 = N5).

    The window: ncyc whole cycles of N1 after `skip` rising edges, t0 to t1.  From N1's rising
    edge at t0 the walk goes round the ring edge by edge (N2 falls, N3 rises, ... N5 falls, N1
    rises: ten stage edges a cycle), each step to the next stage's output edge of the other
    direction nearest the edge that made it.  Each step's time (the stage delay, VDDA/2 to
    VDDA/2) is summed per stage and direction and divided by t1 - t0.  A delay may be about
    zero, of either sign: stage 2's weak inputs trip about when stage 1's slow ramp reaches
    VDDA/2, so a window cut by time would count its edge, or the next stage's, once too few.
    Returns ({k: {'N': w, 'P': w}}, period, sum of the ten); N is the output falling (NMOS
    starving device), P rising.  The walk must end on N1's rising edge at t1, so the ten add
    up to 1; a walk that ends elsewhere (a missing or extra edge) or a step of half a period
    or more raises NoiseError.
    """
    if len(nodes) != 5:
        raise NoiseError("stage_weights: five stage nodes are needed")
    level, hyst = vdd / 2, vdd / 10
    rise = [m.crossings(t, v, level, "rise", hyst) for v in nodes]
    fall = [m.crossings(t, v, level, "fall", hyst) for v in nodes]
    edges = m.window(rise[0], skip, ncyc)          # raises on too few edges
    t0, t1 = edges[0], edges[-1]
    period = (t1 - t0) / ncyc
    total = {k: {"N": 0.0, "P": 0.0} for k in STAGES}
    now, node, rising = t0, 0, True                # N1's rising edge at t0
    for _ in range(10 * ncyc):
        node, rising = (node + 1) % 5, not rising  # the next stage's output, the other way
        out = rise[node] if rising else fall[node]
        if not len(out):
            raise NoiseError(f"stage {node + 1}: no {'rising' if rising else 'falling'} edge")
        edge = out[int(np.argmin(np.abs(out - now)))]
        if abs(edge - now) >= period / 2:
            raise NoiseError(f"stage {node + 1}: no output edge within half a period of "
                             f"its input edge at {now:.6g} s")
        total[node + 1]["P" if rising else "N"] += edge - now
        now = edge
    if node != 0 or not rising or now != t1:
        raise NoiseError(f"the walk round the ring ended at {now:.6g} s, not on N1's rising "
                         f"edge at {t1:.6g} s: an edge is missing or extra")
    weights = {k: {s: float(total[k][s] / (t1 - t0)) for s in SIDES} for k in STAGES}
    wsum = sum(w for k in STAGES for w in weights[k].values())
    if abs(wsum - 1) > WEIGHT_SUM_TOL:
        raise NoiseError(f"stage weights add up to {wsum:.6g}, not 1")
    return weights, period, wsum


# ---------------------------------------------------------------------------------------------
# the whole characterisation

def characterise(folder, header, netlist, vdd, ring_sp=RING_SP):
    """Write and run the two decks in `folder` (noise/, tran/) and return the figures.

    Keys (k = 1..5, s = 'N' or 'P'):
      freq        grid (Hz), 0.1 Hz .. 10 MHz, 10 a decade
      sizes       {k: {param: text}} read from ring_sp
      i           {k: {s: A}} the probe's DC starving current
      gm_over_i   {k: {s: 1/V}}
      own         {k: {s: array 1/Hz}} S_I/I^2 of the starving path's own noise
      own_fit     {k: {s: (A 1/Hz, B, largest relative residual)}}
      gate        {s: array V^2/Hz} one ring's independent gate-line voltage noise
      gm_over_i_w {s: 1/V} weighted gm/I G[s]
      common      {s: array 1/Hz} G[s]^2 * gate[s]
      common_fit  {s: (A 1/Hz, B, fp Hz, largest relative residual, fit range top Hz)}
      gate_cross  array V^2/Hz, Re of the cross-spectrum of the two lines (one ring)
      gate_corr   array, its correlation coefficient
      common_ring array 1/Hz, S_y of the ring's relative frequency from both lines together:
                  y = W_N G_N dVn - W_P G_P dVp, W_s the side's summed weights
      common_ring_fit (A, B, fp, residual, fit range top) as common_fit
      weights     {k: {s: share of the period}}, weight_sum, period (s)
      thread_s    {'noise': s, 'tran': s} ngspice thread (user + system) time
    """
    folder = Path(folder).resolve()
    header, netlist, ring_sp = (Path(p).resolve() for p in (header, netlist, ring_sp))
    sizes = stage_sizes(ring_sp)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NoiseError(f"{path}: no such file")
    if not re.search(r"(?im)^\s*\.subckt\s+bias\b", Path(netlist).read_text()):
        raise NoiseError(f"{netlist}: no subcircuit bias")
    if re.search(r"(?im)^\s*\.subckt\s+(ring|starved_inv)\b", Path(netlist).read_text()):
        raise NoiseError(f"{netlist}: holds its own ring or starved_inv; give the bias alone")

    nfold, tfold = folder / "noise", folder / "tran"
    _, thread_noise = run_ngspice(nfold, noise_deck(header, netlist, vdd, sizes, ring_sp))
    if re.search(r"(?i)using klu", (nfold / "ngspice.log").read_text(errors="replace")):
        raise NoiseError(f"{nfold}: the noise run used KLU, which breaks .noise")
    _, thread_tran = run_ngspice(tfold, tran_deck(header, netlist, vdd, ring_sp))

    op = read_row(nfold / "op.txt", ["vgn_op", "vref_s", "vgp_op", "vbp_s"]
                  + [f"i(vo{c}{k})" for k in STAGES for c in "np"])
    # the second operating point moves the ring's lines by its tolerance only (2.6 uV seen)
    if abs(op["vgn_op"] - op["vref_s"]) > GATE_TOL or abs(op["vgp_op"] - op["vbp_s"]) > GATE_TOL:
        raise NoiseError("the probes' gate sources did not take the ring's gate-line voltages")
    ac = read_row(nfold / "ac.txt", [f"mag(i(vo{c}{k}))" for k in STAGES for c in "np"])

    res = {"sizes": sizes, "i": {}, "gm_over_i": {}, "own": {}, "own_fit": {}}
    freq = None
    for k in STAGES:
        for key in ("i", "gm_over_i", "own", "own_fit"):
            res[key][k] = {}
        for s in SIDES:
            c = s.lower()
            cur = abs(op[f"i(vo{c}{k})"])
            if not cur > 0:
                raise NoiseError(f"stage {k} ({s}): no starving current")
            f, psd = read_spectrum(nfold / f"noise_own_s{k}_{c}.txt")
            if freq is None:
                freq = f
            elif len(f) != len(freq) or np.any(f != freq):
                raise NoiseError("the noise runs' grids differ")
            res["i"][k][s] = cur
            # the .ac point: 1 V on the probe's gate source at 1 Hz (inverter degeneration included)
            res["gm_over_i"][k][s] = ac[f"mag(i(vo{c}{k}))"] / cur
            res["own"][k][s] = psd / cur ** 2
            res["own_fit"][k][s] = fit_own(f, psd / cur ** 2)

    weights, period, wsum = stage_weights(*_tran_nodes(tfold / "tran.txt"), vdd)
    res.update(freq=freq, weights=weights, weight_sum=wsum, period=period,
               gate={}, gm_over_i_w={}, common={}, common_fit={},
               thread_s={"noise": thread_noise, "tran": thread_tran})
    diffs = {}
    for s in SIDES:
        f, diffs[s] = read_spectrum(nfold / f"noise_gate_{s.lower()}.txt")
        if len(f) != len(freq) or np.any(f != freq):
            raise NoiseError("the noise runs' grids differ")
        w = [weights[k][s] for k in STAGES]
        g = [res["gm_over_i"][k][s] for k in STAGES]
        res["gate"][s] = diffs[s] / 2            # one ring's independent part
        res["gm_over_i_w"][s] = weighted_gm_over_i(w, g)
        res["common"][s] = common_side(diffs[s], w, g)
        res["common_fit"][s] = fit_common(f, res["common"][s])
    _, nmp = read_spectrum(nfold / "noise_gate_nmp.txt")
    cn = sum(weights[k]["N"] for k in STAGES) * res["gm_over_i_w"]["N"]
    cp = sum(weights[k]["P"] for k in STAGES) * res["gm_over_i_w"]["P"]
    res["gate_cross"], res["common_ring"] = ring_common(diffs["N"], diffs["P"], nmp, cn, cp)
    res["gate_corr"] = res["gate_cross"] / np.sqrt(res["gate"]["N"] * res["gate"]["P"])
    res["common_ring_fit"] = fit_common(freq, res["common_ring"])
    return res


def _tran_nodes(path):
    data = m.read_wrdata(path)
    names = ["v(sens)", "v(xs.xr.n2)", "v(xs.xr.n3)", "v(xs.xr.n4)", "v(xs.xr.n5)"]
    missing = [n for n in names if n not in data]
    if missing:
        raise NoiseError(f"{path}: no column {missing[0]}")
    return data["time"], [data[n] for n in names]


def _at(f, v, f0):
    return float(v[int(np.argmin(np.abs(np.log(f / f0))))])


def figures(res):
    """The printed figures {name: number}, in the units of characterise's keys (currents in nA)."""
    out = {}
    for k in STAGES:
        for s in SIDES:
            c = s.lower()
            a, b, _ = res["own_fit"][k][s]
            out[f"i_na_s{k}_{c}"] = res["i"][k][s] * 1e9
            out[f"gmi_s{k}_{c}"] = res["gm_over_i"][k][s]
            out[f"own_white_s{k}_{c}"] = a
            out[f"own_flicker_s{k}_{c}"] = b
            out[f"own_fit_resid_s{k}_{c}"] = res["own_fit"][k][s][2]
    for s in SIDES:
        c = s.lower()
        a, b, fp, resid, fmax = res["common_fit"][s]
        band = (res["freq"] > 1e3) & (res["freq"] < 1e4)      # above the flicker corner
        out[f"gate_white_{c}"] = float(np.median(res["gate"][s][band]))
        out[f"gmi_w_{c}"] = res["gm_over_i_w"][s]
        out[f"com_white_{c}"] = a
        out[f"com_flicker_{c}"] = b
        out[f"com_pole_hz_{c}"] = fp
        out[f"com_fit_resid_{c}"] = resid
        out[f"com_fit_fmax_hz_{c}"] = fmax
        hf = int(np.argmin(np.abs(res["freq"] - F_HF)))
        out[f"com_hf_ratio_{c}"] = res["common"][s][hf] / common_model(res["freq"][hf], a, b, fp)
    a, b, fp, resid, fmax = res["common_ring_fit"]
    out.update(com_ring_white=a, com_ring_flicker=b, com_ring_pole_hz=fp, com_ring_fit_resid=resid,
               com_corr_1hz=_at(res["freq"], res["gate_corr"], 1.0),
               com_corr_1khz=_at(res["freq"], res["gate_corr"], 1e3))
    for k in STAGES:
        for s in SIDES:
            out[f"weight_s{k}_{s.lower()}"] = res["weights"][k][s]
    out["weight_sum"] = res["weight_sum"]
    out["period_us"] = res["period"] * 1e6
    out["thread_s_noise"] = res["thread_s"]["noise"]
    out["thread_s_tran"] = res["thread_s"]["tran"]
    out["thread_s"] = res["thread_s"]["noise"] + res["thread_s"]["tran"]   # bench/thread_table.py
    return out
