"""Short tests of the model bench's equations, fits and figures
(benches/model.py), and of the compiled model against them."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as md  # noqa: E402

T300 = 300.15

PARAMS = dict(v_tp0=0.65, k_tp=1.5e-3, n_p=1.4, i_sp0=3e-6, m_sp=1.0, r_th=600.0,
              i_fc0=35e-6, tc_fc=2e-3, v_f0=0.4, k_f=1e-3, n_f=1.6, g_s0=230e-6,
              tc_s=-1.5e-3, v_n0=0.58, k_n=0.7e-3, v_sm=0.06, i_cl0=70e-6, tc_cl=1e-3,
              lam=0.03, beta_l0=5e-3, m_l=2.0, v_dl=0.4, k_dl=0.05, k_dlt=5e-4, a_l=1.4,
              r_p0=800.0, c0=120e-15,
              cu=15e-15, k_v=0.01, k_vt=-1e-4)


def test_diode_law_inverts_the_ekv_current():
    # forward EKV: I = I_sp ln^2(1 + exp((Vsg - V_tp - r_th I) / (2 n phi_t)))
    p = PARAMS
    for i_v in (0.5e-6, 5e-6, 50e-6, 120e-6):
        vsg = float(md.diode_vsg(p, np.array(i_v), T300))
        u = (vsg - p["v_tp0"] - p["r_th"] * i_v) / (2 * p["n_p"] * md.phit(T300))
        i_back = p["i_sp0"] * math.log1p(math.exp(u)) ** 2
        assert abs(i_back / i_v - 1) < 1e-6


def test_vtoi_law_floor_and_clamp():
    p = PARAMS
    low = float(md.vtoi_iv(p, np.array(0.0), 1.8, T300))
    top = float(md.vtoi_iv(p, np.array(1.8), 1.8, T300))
    assert low < 0.01 * top
    # at the top the floor is at its cap and the branch at its clamp
    assert abs(top / (p["i_fc0"] + p["i_cl0"]) - 1) < 0.01
    # the supply term: +3 %/V
    up = float(md.vtoi_iv(p, np.array(1.8), 2.8, T300))
    assert abs(up / top - 1.03) < 1e-9


def test_core_law_known_answer():
    # loads off (Vsg far below V_tp), 1 kOhm of poly at 30 C, 100 fF:
    # f = 1e-3 / (6 ln 2 100 fF) = 2.4045 GHz
    p = dict(PARAMS, r_p0=1000.0, c0=100e-15, cu=10e-15, k_v=0.0)
    f = float(md.core_f_ghz(p, np.array(0.0), 0, 1.8, 303.15))
    assert abs(f - 1e-3 / (6 * math.log(2) * 100e-15) * 1e-9) < 1e-6
    # code 10 doubles the capacitance and halves f
    f10 = float(md.core_f_ghz(p, np.array(0.0), 10, 1.8, 303.15))
    assert abs(f / f10 - 2) < 1e-9


def test_core_fit_recovers_its_parameters():
    rng = np.random.default_rng(1)
    pts = []
    for code in (0, 2, 4, 7):
        for vsg in (0.9, 1.0, 1.1, 1.2, 1.25):
            for temp, vdd in ((27.0, 1.8), (-40.0, 1.8), (85.0, 1.8), (27.0, 1.62), (27.0, 1.98)):
                vsg_t = vsg + rng.normal(0, 0.01)
                f = float(md.core_f_ghz(PARAMS, np.array(vsg_t), code, vdd, temp + 273.15)) * 1e3
                pts.append(dict(vsg=vsg_t, code=code, vdd=vdd, temp=temp, f_mhz=f))
    p_c, r = md.fit_core(pts, {k: PARAMS[k] for k in md.VTOI_DIODE})
    assert np.max(np.abs(r)) < 1e-4
    # the frequency law comes back (the parameters themselves may trade)
    for q in pts[::7]:
        got = float(md.core_f_ghz({**PARAMS, **p_c}, np.array(q["vsg"]), q["code"], q["vdd"],
                                  q["temp"] + 273.15)) * 1e3
        assert abs(got / q["f_mhz"] - 1) < 1e-4


def test_kvco_figures_of_a_known_curve():
    # f = 2000 + 500 v + 400 v^2 (MHz): local slope 500 + 800 v; over
    # 0.45..1.15 the mean slope is 500 + 400 (1.6) = 1140
    rows = []
    for temp in md.GRID_TEMPS:
        for vdd in md.GRID_VDDS:
            for vc in np.arange(0, 1.62 + 1e-9, 0.01):
                rows.append((temp, vdd, 3, round(vc, 4), 2000 + 500 * vc + 400 * vc ** 2))
    kv = md.kvco_figures(rows, 3)
    hi, lo, mean = kv[(27.0, 1.8)]
    assert abs(mean - 1140) < 1e-6
    assert abs(hi - (500 + 800 * 1.145) / 1140) < 1e-3       # the last 10 mV step's midpoint
    assert abs(lo - (500 + 800 * 0.455) / 1140) < 1e-3


def test_kvco_figures_refuse_a_falling_curve():
    rows = [(t, v, 0, round(vc, 4), 3000 - 100 * vc) for t in md.GRID_TEMPS
            for v in md.GRID_VDDS for vc in np.arange(0, 1.62 + 1e-9, 0.01)]
    with pytest.raises(md.FitError):
        md.kvco_figures(rows, 0)


def test_compiled_model_matches_the_equations(tmp_path):
    # the Verilog-A model, compiled by OpenVAF and run by ngspice, against
    # the bench's Python copy of its equations
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "lugsail_ring.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "lugsail_ring.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    p = dict(PARAMS)
    pts = [(0.8, 2, 1.8, 27.0), (0.45, 0, 1.62, -40.0), (1.2, 7, 1.98, 85.0), (0.1, 5, 1.8, 27.0)]
    lines = ["* test", "vc vc 0 0.8", "vk k 0 0", "vs s 0 1.8", "n1 vc k s fo lr",
             md.model_card(p), ".control", f"pre_osdi {osdi}", "set numdgt=12"]
    for i, (vc, code, vdd, temp) in enumerate(pts):
        lines += [f"alter vc dc={vc}", f"alter vk dc={code}", f"alter vs dc={vdd}",
                  f"option temp={temp}", "op", "print v(fo)"]
    lines += [".endc", ".end", ""]
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join(lines))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path).stdout
    got = [float(ln.split("=")[1]) for ln in out.splitlines()
           if ln.strip().startswith("v(fo)") and "=" in ln]
    assert len(got) == len(pts), out[-2000:]
    for i, (vc, code, vdd, temp) in enumerate(pts):
        want = float(md.model_f_ghz(p, np.array(vc), code, vdd, temp + 273.15))
        assert abs(got[i] / want - 1) < 1e-6, (i, got[i], want)
