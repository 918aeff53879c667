"""model: the behavioural frequency model (model/lugsail_ring.va), fitted at
the corner from block simulations, checked against the transistors, and then
swept where transistors are too slow for CI.

At the corner's process (the corner's files, the extracted core):
1. vtoi DC sweeps (tailbias feeding vtoi's IOFS, EN high, VCTRL 0 to VDD in
   10 mV steps) at -40, 27 and 85 C and 1.62, 1.80 and 1.98 V: the diode's
   current I_v and VP. The diode law (Vsg from I_v and T) is fitted on the
   pairs, then vtoi's V-to-I law (I_v from VCTRL, T and VDD) on Vsg.
2. Transients of the whole IP (benches/vco.py's fixture): the band trim at
   27 C and 1.8 V by the product rule (tools/trim.py; its probes at 0.4 and
   1.2 V are fit points too); codes 0 and 7 at VCTRL 0.6 and 1.0 V at 27 C
   and at 1.0 V at -40 and 85 C (1.8 V); the trimmed band at 0.4 and 1.2 V
   at -40 and 85 C with 1.62 and 1.98 V (the grid's corners); and the
   trimmed band at 0.6 and 1.0 V at the corner's own supply and
   temperature. Each gives the ring's frequency and the mean Vsg of its
   loads (VDD - VP); the load, node and supply terms are fitted on them (f
   against Vsg, code, T and VDD).
3. One transient at the check point: VCTRL 0.8 V, the trimmed code, the
   corner's supply and temperature; it is not a fit point.
The fitted parameters go on the .model line of the compiled Verilog-A
(build/model/lugsail_ring.osdi, loaded by signoff's [spice] osdi), which a
batch ngspice run evaluates at the fit points, at the check point and over
the grid. The fit's own Python copy of the equations must agree with the
compiled model at the fit points within 1e-5, or the bench fails.

Prints (figures):
- error_pct: |f_model - f_transistors| / f_transistors at the check point (%);
- f_model_mhz, f_tran_mhz: the two frequencies there; fit_max_pct: the
  largest fit residual;
- over the grid, with the band held at the 27 C, 1.8 V trim (the product
  rule), every temperature of -40..85 C (25 C steps and 27 C) and every
  supply of 1.62..1.98 V (0.09 V steps):
  grid_f_lo_mhz, the highest f at 0.4 V; grid_f_hi_mhz, the lowest f at
  1.2 V (the tuning row over the whole grid);
  kvco_max_over_mean, kvco_min_over_mean: the largest and smallest local
  Kvco (df/dVCTRL, 10 mV steps) over 0.45..1.15 V against that curve's mean
  slope over the same span, the worst over the grid; kvco_ratio: the
  largest max / min; kvco_mean_mhz_v: the mean slope at the corner's supply
  and temperature;
Files, in $SIGNOFF_DIR (doc/plots.py reads them for the datasheet): the
whole grid (every code, VCTRL 0 to VDD) in model_grid.csv, the transistor
points and the model there in model_points.csv, the block simulations'
data in model_vtoi.csv and model_tran.csv, the parameters in
model_params.txt.
Exits non-zero when a simulation or a fit fails.
"""
import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import least_squares

import vco
from vco import M
from tools import trim as T

# k and q as OpenVAF's `P_K and `P_Q give them to the compiled model (CODATA
# 2018), so that the fit's equations and the model agree to 1e-5 (the printed digits)
K_B = 1.380649e-23
Q_E = 1.602176634e-19
T27 = 300.15
TC1, TC2 = 0.514e-3, 1.22e-6          # res_high_po body terms (kit), as in the model

TSTOP_NS = 16.0          # the trim's probes, as in benches/vco.py's trim
FIT_STOP_NS = 20.0       # the fit and check points: code 7 at ss runs under
SETTLE_NS = 8.0          # 1.25 GHz, and 8 ns after settling held only 9 periods
VDD_NOM = 1.8
CHECK_V = 0.8
DC_TEMPS = (-40.0, 27.0, 85.0)
DC_VDDS = (1.62, 1.80, 1.98)
GRID_TEMPS = (-40.0, -15.0, 10.0, 27.0, 35.0, 60.0, 85.0)
GRID_VDDS = (1.62, 1.71, 1.80, 1.89, 1.98)
KV_LO, KV_HI = 0.45, 1.15
MODEL_OSDI = os.path.join(vco.ROOT, "build", "model", "lugsail_ring.osdi")

# parameter names, in the order of the .model line
VTOI_DIODE = ("v_tp0", "k_tp", "n_p", "i_sp0", "m_sp", "r_th")
VTOI_VI = ("i_fc0", "tc_fc", "v_f0", "k_f", "n_f", "g_s0", "tc_s", "v_n0", "k_n",
           "v_sm", "i_cl0", "tc_cl", "lam")
CORE = ("beta_l0", "m_l", "v_dl", "k_dl", "k_dlt", "a_l", "r_p0", "c0", "cu", "k_v", "k_vt")
P_CL = 4.0                              # the clamp's sharpness, held
# vtoi's laws are fitted where the diode carries more than I_MIN, about 1 %
# of its top current (VCTRL above about 0.3 V): below it the loads are off
# and the ring runs on its poly alone, whatever Vsg is
I_MIN = 1e-6


class FitError(RuntimeError):
    """A fit that did not converge or fits badly."""


# --- the model's equations, as in model/lugsail_ring.va ---------------------

def phit(t):
    return K_B * t / Q_E


def softplus(u):
    return np.where(u > 30, u, np.log1p(np.exp(np.minimum(u, 30))))


def diode_vsg(p, i_v, t):
    """Vsg of the diode at VP from I_v (EKV law, inverted)."""
    dt = t - T27
    v_tp = p["v_tp0"] - p["k_tp"] * dt
    i_sp = p["i_sp0"] * (t / T27) ** (-p["m_sp"])
    x = np.sqrt(i_v / i_sp + 1e-12)
    lg = np.where(x > 20, x, np.log(np.expm1(np.minimum(x, 20))))
    return v_tp + 2 * p["n_p"] * phit(t) * lg + p["r_th"] * i_v


def vtoi_iv(p, vc, vdd, t):
    """I_v from VCTRL, VDD and T: the floor plus the clamped degenerated branch."""
    dt = t - T27
    i_fc = p["i_fc0"] * (1 + p["tc_fc"] * dt)
    s = np.exp(np.minimum((vc - (p["v_f0"] - p["k_f"] * dt)) / (p["n_f"] * phit(t)), 80))
    i_f = i_fc * s / (1 + s)
    i_l = p["g_s0"] * (1 + p["tc_s"] * dt) * p["v_sm"] * softplus(
        (vc - (p["v_n0"] - p["k_n"] * dt)) / p["v_sm"])
    i_cl = p["i_cl0"] * (1 + p["tc_cl"] * dt)
    i_lc = i_l / (1 + (i_l / i_cl) ** P_CL) ** (1 / P_CL)
    return (i_f + i_lc) * (1 + p["lam"] * (vdd - VDD_NOM))


def core_f_ghz(p, vsg, code, vdd, t):
    """The ring's frequency (GHz) from the loads' Vsg, the code, VDD and T."""
    dt = t - T27
    v_tp = p["v_tp0"] - p["k_tp"] * dt
    v_dl = p["v_dl"] + (p["k_dl"] + p["k_dlt"] * dt) * (vdd - VDD_NOM)
    u = (vsg - v_tp - v_dl) / (2 * p["n_p"] * phit(t))
    v_ov = 2 * p["n_p"] * phit(t) * softplus(u)
    g_tri = p["beta_l0"] * (t / T27) ** (-p["m_l"]) * v_ov ** p["a_l"]
    d30 = t - 303.15
    r_p = p["r_p0"] * (1 + TC1 * d30 + TC2 * d30 * d30)
    c = p["c0"] + code * p["cu"]
    k_v = p["k_v"] + p["k_vt"] * dt
    return (1 / r_p + g_tri) / (2 * 3 * math.log(2) * c) * (1 + k_v * (vdd - VDD_NOM)) * 1e-9


def model_f_ghz(p, vc, code, vdd, t):
    return core_f_ghz(p, diode_vsg(p, vtoi_iv(p, vc, vdd, t), t), code, vdd, t)


# --- block simulations --------------------------------------------------------

def vp_diode(netlist):
    """The name of vtoi's diode at VP (drain and gate VP, source VDD) and its
    model, read from the netlist the bench is given."""
    text = open(netlist).read().lower()
    m = re.search(r"^\.subckt\s+vtoi\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise FitError(f"no vtoi subcircuit in {netlist}")
    for line in m.group(2).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0].startswith("x") and f[1] == "vp" and f[2] == "vp" \
                and f[3] == "vdd" and "pfet" in f[5]:
            return f[0], f[5]
    raise FitError("no diode at VP (drain and gate VP, source VDD) in vtoi")


VTOI_DECK = """* lugsail-ring model bench: vtoi DC sweeps (written by benches/model.py)
.include {header}
.include {netlist}
vdd vdd 0 dc {vdd0}
ven en 0 dc {vdd0}
iref 0 iref dc 20u
rref iref 0 1meg
vcs vctrl 0 dc 0.4
xtb vdd 0 en iref nb nc iofs tailbias
xv vdd 0 en vctrl iofs vp vtoi
* one delay cell's tail on NB and NC (drain at 1.0 V), as in benches/vtoi_sweep.sp
vtl dt 0 dc 1.0
xlb m nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=128.03 ps=137.31
xlc dt nc m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.80 pd=38.32 ps=47.90
.end
"""


def vtoi_sweeps(ng, sdir, header, netlist, log):
    """{(temp, vdd): (vctrl, i_v, vsg)} from DC sweeps of vtoi."""
    name, model = vp_diode(netlist)
    probe = f"@m.xv.{name}.m{model}[id]"
    deck = os.path.join(sdir, "model_vtoi.sp")
    with open(deck, "w") as f:
        f.write(VTOI_DECK.format(header=header, netlist=netlist, vdd0=VDD_NOM))
    ng.source(deck)
    out = {}
    for temp in DC_TEMPS:
        for vdd in DC_VDDS:
            ng.cmd(f"alter vdd dc={vdd}")
            ng.cmd(f"alter ven dc={vdd}")
            ng.cmd(f"option temp={temp}")
            ng.cmd(f"save v(vctrl) v(vp) {probe}")
            ng.cmd(f"dc vcs 0 {vdd} 0.01")
            vc = ng.vec("v(vctrl)")
            i_v = np.abs(ng.vec(probe))
            vsg = vdd - ng.vec("v(vp)")
            out[(temp, vdd)] = (vc, i_v, vsg)
            k = np.argmin(np.abs(vc - 1.2))
            log(f"# vtoi {temp:g} C, {vdd:.2f} V: I_v {1e6 * i_v[np.argmin(np.abs(vc - 0.4))]:.2f} / "
                f"{1e6 * i_v[k]:.2f} uA, Vsg {vsg[k]:.4f} V at 0.4 / 1.2 V")
    return out


# --- fits -----------------------------------------------------------------------

def fit(names, x0, lo, hi, resid, what, tries=()):
    """least_squares over named parameters, each scaled by the size of its
    first starting value (the parameters span 1e-14 F to 1e3 ohm, and a
    finite-difference step must suit each); the best of x0 and the extra
    starting points. Returns ({name: value}, residual vector)."""
    lo, hi = np.array(lo, float), np.array(hi, float)
    scale = np.maximum(np.abs(np.array(x0, float)), 1e-3 * (hi - lo))
    best = None
    for start in (x0, *tries):
        start = np.clip(np.array(start, float), lo + 1e-6 * (hi - lo), hi - 1e-6 * (hi - lo))
        r = least_squares(lambda y: resid(dict(zip(names, y * scale))), start / scale,
                          bounds=(lo / scale, hi / scale), max_nfev=4000, method="trf")
        if best is None or r.cost < best.cost:
            best = r
    if not np.all(np.isfinite(best.fun)):
        raise FitError(f"{what}: the fit left non-finite residuals")
    return dict(zip(names, best.x * scale)), best.fun


def fit_vtoi(sweeps):
    vcs, ivs, vsgs, ts, vdds = [], [], [], [], []
    for (temp, vdd), (vc, i_v, vsg) in sweeps.items():
        keep = vc >= 0.2
        vcs.append(vc[keep]), ivs.append(i_v[keep]), vsgs.append(vsg[keep])
        ts.append(np.full(keep.sum(), temp + 273.15)), vdds.append(np.full(keep.sum(), vdd))
    vc, i_v, vsg, t, vdd = map(np.concatenate, (vcs, ivs, vsgs, ts, vdds))
    # the diode law, on the pairs (I_v, Vsg) where the diode conducts
    on = i_v > I_MIN
    p_d, r_d = fit(VTOI_DIODE, [0.6, 1.0e-3, 1.3, 2e-6, 1.5, 500.0],
                   [0.2, -3e-3, 1.0, 1e-9, -3.0, 0.0], [1.2, 4e-3, 2.5, 1e-3, 4.0, 2e4],
                   lambda p: diode_vsg(p, i_v[on], t[on]) - vsg[on], "diode law",
                   tries=([0.5, 1.5e-3, 1.5, 10e-6, 1.0, 2000.0],))
    # the V-to-I law, judged on Vsg (what the loads see)
    nom = (vdd == VDD_NOM) & (t == T27)
    i_top = float(np.max(i_v[nom]))
    slope = float(np.max(np.gradient(i_v[nom], vc[nom])))
    fixed = dict(p_d)

    def resid(p):
        return diode_vsg(fixed, vtoi_iv(p, vc[on], vdd[on], t[on]), t[on]) - vsg[on]

    x0 = [0.3 * i_top, 1e-3, 0.45, 1.5e-3, 1.4, slope, -0.5e-3, 0.5, 1.0e-3, 0.05,
          0.7 * i_top, 1e-3, 0.0]
    lo = [1e-8, -6e-3, 0.0, -5e-3, 1.0, 1e-7, -6e-3, 0.0, -5e-3, 0.005, 1e-7, -6e-3, -1.0]
    hi = [1e-3, 6e-3, 1.2, 6e-3, 3.0, 1e-2, 6e-3, 1.5, 6e-3, 0.3, 1e-3, 6e-3, 1.0]
    tries = ([0.1 * i_top, 5e-3, 0.35, 1.5e-3, 1.4, 0.7 * slope, 0, 0.6, 1.0e-3, 0.03,
              0.9 * i_top, 0, 0.0],
             [0.5 * i_top, 2e-3, 0.5, 1.0e-3, 1.6, 1.5 * slope, 0, 0.45, 1.5e-3, 0.1,
              0.5 * i_top, 2e-3, 0.0])
    p_v, r_v = fit(VTOI_VI, x0, lo, hi, resid, "V-to-I law", tries=tries)
    return p_d, p_v, float(np.max(np.abs(r_d))), float(np.max(np.abs(r_v)))


def fit_core(points, p_d):
    vsg = np.array([q["vsg"] for q in points])
    code = np.array([q["code"] for q in points], float)
    vdd = np.array([q["vdd"] for q in points])
    t = np.array([q["temp"] + 273.15 for q in points])
    f = np.array([q["f_mhz"] for q in points]) * 1e-3
    fixed = dict(p_d)

    def resid(p):
        return core_f_ghz({**fixed, **p}, vsg, code, vdd, t) / f - 1

    #      beta_l0 m_l  v_dl k_dl k_dlt  a_l  r_p0    c0      cu     k_v  k_vt
    x0 = [3e-3, 1.5, 0.1, 0.0, 0.0, 1.0, 1500.0, 60e-15, 5e-15, 0.0, 0.0]
    lo = [1e-5, -2.0, -0.3, -1.0, -0.02, 1.0, 200.0, 5e-15, 0.0, -1.0, -0.02]
    hi = [1e-1, 6.0, 1.0, 1.0, 0.02, 3.0, 2e4, 500e-15, 100e-15, 1.0, 0.02]
    tries = ([1e-3, 1.0, 0.0, 0.1, 0.0, 1.5, 3000.0, 30e-15, 3e-15, 0.0, 0.0],
             [1e-2, 2.0, 0.2, -0.1, 0.0, 2.0, 800.0, 100e-15, 10e-15, 0.05, 0.0])
    p_c, r_c = fit(CORE, x0, lo, hi, resid, "core law", tries=tries)
    return p_c, r_c


# --- the compiled model, in a batch ngspice run --------------------------------

def model_card(p):
    vals = " ".join(f"{k}={p[k]:.10g}" for k in VTOI_DIODE + VTOI_VI + CORE)
    return f".model lr lugsail_ring {vals} p_cl={P_CL:g}"


def run_model(sdir, p, points, log):
    """Evaluate the compiled model: at each (vctrl, code, vdd, temp) of
    points, then the grid. Returns (values at points (GHz), grid rows)."""
    lines = ["* lugsail-ring model bench: the compiled model (written by benches/model.py)",
             "vc vc 0 0.8", "vk k 0 0", "vs s 0 1.8", "n1 vc k s fo lr", model_card(p),
             ".control", "set num_threads=1", "set numdgt=12"]
    for i, (vc, code, vdd, temp) in enumerate(points):
        lines += [f"alter vc dc={vc}", f"alter vk dc={code}", f"alter vs dc={vdd}",
                  f"option temp={temp}", "op", "print v(fo)"]
    grid = []
    for temp in GRID_TEMPS:
        for vdd in GRID_VDDS:
            lines += [f"alter vs dc={vdd}", f"option temp={temp}",
                      f"dc vc 0 {vdd:.2f} 0.01 vk 0 7 1",
                      f"wrdata {os.path.join(sdir, 'model_grid_raw')}_{len(grid)}.txt v(fo)"]
            grid.append((temp, vdd))
    lines += [".endc", ".end", ""]
    deck = os.path.join(sdir, "model_eval.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines))
    logf = os.path.join(sdir, "model_eval.log")
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=sdir)
    with open(logf, "w") as f:
        f.write(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines()
           if re.search(r"\berror\b|fatal|unknown model|could not find", ln, re.I)]
    if r.returncode != 0 or bad:
        raise FitError(f"the compiled model's run failed (exit {r.returncode}): "
                       f"{' | '.join(bad[:3])}; see {logf}")
    vals = [float(m.group(1)) for m in re.finditer(r"(?m)^\s*v\(fo\)\s*=\s*(\S+)", r.stdout)]
    if len(vals) != len(points):
        raise FitError(f"the compiled model gave {len(vals)} of {len(points)} points; see {logf}")
    rows = []
    for g, (temp, vdd) in enumerate(grid):
        data = np.loadtxt(f"{os.path.join(sdir, 'model_grid_raw')}_{g}.txt")
        n = int(round(vdd / 0.01)) + 1
        if data.shape[0] != 8 * n:
            raise FitError(f"grid {temp} C {vdd} V: {data.shape[0]} rows, expected {8 * n}")
        for code in range(8):
            blk = data[code * n:(code + 1) * n]
            for vc, fo in zip(blk[:, 0], blk[:, 1]):
                rows.append((temp, vdd, code, round(vc, 4), fo * 1e3))
    log(f"# compiled model: {len(points)} points and {len(rows)} grid points "
        f"({len(grid)} temperature-supply pairs, 8 codes)")
    return vals, rows


def kvco_figures(rows, code):
    """Per (temp, vdd) at the code: (max/mean, min/mean, mean MHz/V) of the
    local slope over KV_LO..KV_HI."""
    out = {}
    for temp in GRID_TEMPS:
        for vdd in GRID_VDDS:
            pts = sorted((vc, f) for (tt, vv, c, vc, f) in rows
                         if tt == temp and vv == vdd and c == code and KV_LO - 1e-9 <= vc <= KV_HI + 1e-9)
            v = np.array([a for a, _ in pts])
            f = np.array([b for _, b in pts])
            if len(v) < 60:
                raise FitError(f"Kvco at {temp} C, {vdd} V: only {len(v)} points")
            local = np.diff(f) / np.diff(v)
            mean = (f[-1] - f[0]) / (v[-1] - v[0])
            if mean <= 0:
                raise FitError(f"the model's f does not rise over {KV_LO}..{KV_HI} V at {temp} C, {vdd} V")
            out[(temp, vdd)] = (local.max() / mean, local.min() / mean, mean)
    return out


def main():
    name, _process, vdd_c, temp_c = vco.corner()
    sdir = vco.env("SIGNOFF_DIR")
    header, netlist = vco.env("SIGNOFF_HEADER"), vco.env("SIGNOFF_NETLIST")
    if not os.path.exists(MODEL_OSDI):
        raise FitError(f"{MODEL_OSDI} is missing: `make model` compiles it")
    t0 = time.time()
    print(f"# {name}: model fitted at this corner's process; check at {vdd_c:.2f} V, {temp_c:g} C")

    # 1. the whole IP: trim, fit points, check point (one ngspice process)
    bench = vco.Vco("model")
    bench.save.append("v(xdut.vp)")
    points = []

    def tran(vctrl, code, vdd, temp, role):
        w = bench.tran(TSTOP_NS if role == "trim" else FIT_STOP_NS, vctrl, code, vdd, temp)
        f = vco.ring_frequency_mhz(w, SETTLE_NS * 1e-9)
        tt, vp = M.window(w["time"], w["v(xdut.vp)"], SETTLE_NS * 1e-9)
        vsg = vdd - float(np.sum((vp[1:] + vp[:-1]) / 2 * np.diff(tt)) / (tt[-1] - tt[0]))
        q = dict(vctrl=vctrl, code=code, vdd=vdd, temp=temp, f_mhz=f, vsg=vsg, role=role)
        print(f"# {role}: code {code}, VCTRL {vctrl:.2f} V, {vdd:.2f} V, {temp:g} C: "
              f"{f:.1f} MHz, Vsg {vsg:.4f} V")
        return q

    def probe(code):
        lo = tran(0.4, code, VDD_NOM, 27.0, "trim")
        hi = tran(1.2, code, VDD_NOM, 27.0, "trim")
        points.extend([lo, hi])
        return lo["f_mhz"], hi["f_mhz"]

    band, _seen = T.search(probe)
    print(f"# band {band} from the 27 C, 1.8 V trim")
    # codes 0 and 7 (the node law) at 27 C, and at 1.0 V at -40 and 85 C
    for code in (0, 7):
        for vctrl in (0.6, 1.0):
            points.append(tran(vctrl, code, VDD_NOM, 27.0, "fit"))
        for temp in (-40.0, 85.0):
            points.append(tran(1.0, code, VDD_NOM, temp, "fit"))
    # the trimmed band at both ends of the control range at the grid's four
    # corners of temperature and supply (the supply term and its slope)
    for temp in (-40.0, 85.0):
        for vdd in (1.62, 1.98):
            for vctrl in (0.4, 1.2):
                points.append(tran(vctrl, band, vdd, temp, "fit"))
    # the corner's own supply and temperature, at the trimmed band, either
    # side of the check point
    for vctrl in (0.6, 1.0):
        points.append(tran(vctrl, band, vdd_c, temp_c, "fit"))
    check = tran(CHECK_V, band, vdd_c, temp_c, "check")
    n_tran = bench.runs

    # 2. vtoi DC sweeps, in the same ngspice process (a deck of their own)
    sweeps = vtoi_sweeps(bench.ng, sdir, header, netlist, print)

    # the block simulations' data, before any fit
    with open(os.path.join(sdir, "model_vtoi.csv"), "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["temp_c", "vdd_v", "vctrl_v", "i_v_ua", "vsg_v"])
        for (temp, vdd), (vc, i_v, vsg) in sweeps.items():
            for a, b, c in zip(vc, i_v, vsg):
                wr.writerow([temp, vdd, f"{a:.4f}", f"{1e6 * b:.5f}", f"{c:.6f}"])
    with open(os.path.join(sdir, "model_tran.csv"), "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["role", "code", "vctrl_v", "vdd_v", "temp_c", "f_tran_mhz", "vsg_v"])
        for q in points + [check]:
            wr.writerow([q["role"], q["code"], q["vctrl"], q["vdd"], q["temp"],
                         f"{q['f_mhz']:.2f}", f"{q['vsg']:.5f}"])

    # 3. fits
    p_d, p_v, e_d, e_v = fit_vtoi(sweeps)
    print(f"# diode law: largest Vsg error {1e3 * e_d:.2f} mV; V-to-I law: largest Vsg error "
          f"{1e3 * e_v:.2f} mV (vtoi sweeps, VCTRL 0.2 V to VDD)")
    p_c, r_c = fit_core(points, p_d)
    p = {**p_d, **p_v, **p_c}
    print(f"# core law: largest f error {100 * np.max(np.abs(r_c)):.2f} % over {len(points)} "
          "transistor points")

    # 4. the compiled model at the points, the check and the grid
    pts = [(q["vctrl"], q["code"], q["vdd"], q["temp"]) for q in points + [check]]
    vals, rows = run_model(sdir, p, pts, print)
    py = [float(model_f_ghz(p, *q[:3], q[3] + 273.15)) for q in pts]
    worst = max(abs(a / b - 1) for a, b in zip(vals, py))
    if worst > 1e-5:
        raise FitError(f"the compiled model and the fit's equations differ by {worst:.2e}")
    fit_err = [100 * (v * 1e3 / q["f_mhz"] - 1) for v, q in zip(vals, points)]
    f_model = vals[-1] * 1e3
    err = 100 * abs(f_model / check["f_mhz"] - 1)
    print(f"# model against transistors at the fit points (VCTRL through vtoi's law): "
          f"largest {max(map(abs, fit_err)):.2f} %")

    with open(os.path.join(sdir, "model_params.txt"), "w") as f:
        f.write(f"* {name}: fitted by benches/model.py\n{model_card(p)}\n")
    with open(os.path.join(sdir, "model_points.csv"), "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["role", "code", "vctrl_v", "vdd_v", "temp_c", "f_tran_mhz", "vsg_v", "f_model_mhz"])
        for q, v in zip(points + [check], vals):
            wr.writerow([q["role"], q["code"], q["vctrl"], q["vdd"], q["temp"],
                         f"{q['f_mhz']:.2f}", f"{q['vsg']:.5f}", f"{v * 1e3:.2f}"])
    with open(os.path.join(sdir, "model_grid.csv"), "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["temp_c", "vdd_v", "code", "vctrl_v", "f_mhz"])
        wr.writerows(rows)

    # 5. the grid's figures at the trimmed band
    def at(vc_want, pick):
        vals_ = [f for (tt, vv, c, vc, f) in rows if c == band and abs(vc - vc_want) < 1e-6]
        if len(vals_) != len(GRID_TEMPS) * len(GRID_VDDS):
            raise FitError(f"grid at {vc_want} V: {len(vals_)} points")
        return pick(vals_)
    kv = kvco_figures(rows, band)
    kmax = max(a for a, _, _ in kv.values())
    kmin = min(b for _, b, _ in kv.values())
    kratio = max(a / b if b > 0 else math.inf for a, b, _ in kv.values())
    near = min(kv, key=lambda k: (abs(k[0] - temp_c), abs(k[1] - vdd_c)))
    print(f"# check point: code {band}, {CHECK_V} V, {vdd_c:.2f} V, {temp_c:g} C: model "
          f"{f_model:.1f} MHz, transistors {check['f_mhz']:.1f} MHz")
    print(f"f_model_mhz = {f_model:.2f}")
    print(f"f_tran_mhz = {check['f_mhz']:.2f}")
    print(f"error_pct = {err:.3f}")
    print(f"fit_max_pct = {max(map(abs, fit_err)):.3f}")
    print(f"grid_f_lo_mhz = {at(0.4, max):.2f}")
    print(f"grid_f_hi_mhz = {at(1.2, min):.2f}")
    print(f"kvco_max_over_mean = {kmax:.3f}")
    print(f"kvco_min_over_mean = {kmin:.3f}")
    print(f"kvco_ratio = {kratio:.3f}")
    print(f"kvco_mean_mhz_v = {kv[near][2]:.1f}")
    print(f"# {n_tran} transients, 9 DC sweeps, fits and the model grid in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, M.MeasureError, T.TrimError, vco.SpiceError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
