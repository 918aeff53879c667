"""Draws the datasheet's plots from run folders (generator of doc/tuning.png,
doc/kvco.png and doc/startup.png; `make plots`).

Sources, all written by signoff runs of this project, none committed:
- the model bench of the sign-off run (`signoff run signoff/lugsail_ring.toml`):
  build/signoff/lugsail_ring/spec/model/CORNER/model_grid.csv (the fitted
  model over the grid) and model_points.csv (its transistor points; the
  'check' row names the corner's supply, temperature and trimmed band);
- the curves bench (`make curves`): build/dev/curves_CORNER/spec/curves/
  CORNER/curves.csv, transistor points of the whole IP at every code and
  nine control voltages, at the corner's supply and temperature;
- the startup bench of the sign-off run: build/signoff/lugsail_ring/spec/
  startup/tt/startup_code7.txt (benches/startup.sp's wrdata: a header line,
  then time, v(outp), v(outn), v(en), ...), the tt run at 27 C.
A missing source stops the script: no plot is drawn from less than it says.
"""
import csv
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNOFF = "build/signoff/lugsail_ring/spec"
CORNERS = ("tt", "ss", "ff")


def need(path):
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: see doc/plots.py for the run that writes it")
    return path


def rows(path):
    with open(need(path)) as fh:
        return list(csv.DictReader(l for l in fh if not l.lstrip("\"").startswith("#")))


def corner_point(corner):
    """(vdd, temp, band) of the model bench's check row at the corner."""
    chk = [r for r in rows(f"{SIGNOFF}/model/{corner}/model_points.csv") if r["role"] == "check"]
    if len(chk) != 1:
        sys.exit(f"model_points.csv at {corner}: {len(chk)} check rows")
    r = chk[0]
    return float(r["vdd_v"]), float(r["temp_c"]), int(r["code"])


def model_curve(corner, vdd, temp, code):
    pts = sorted((float(r["vctrl_v"]), float(r["f_mhz"]))
                 for r in rows(f"{SIGNOFF}/model/{corner}/model_grid.csv")
                 if abs(float(r["vdd_v"]) - vdd) < 1e-6 and abs(float(r["temp_c"]) - temp) < 1e-6
                 and int(r["code"]) == code)
    if not pts:
        sys.exit(f"model grid at {corner}: no curve at {vdd} V, {temp} C, code {code}")
    return np.array(pts).T


def tran_curve(corner, code):
    src = f"build/dev/curves_{corner}/spec/curves/{corner}/curves.csv"
    pts = sorted((float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows(src)
                 if int(r["code"]) == code and r["f_mhz"] not in ("", "nan"))
    return np.array(pts).T


def tuning(out="doc/tuning.png"):
    fig, axs = plt.subplots(1, 3, figsize=(11, 3.8), dpi=90, sharey=True)
    for ax, corner in zip(axs, CORNERS):
        vdd, temp, band = corner_point(corner)
        for code in range(8):
            v, f = model_curve(corner, vdd, temp, code)
            line, = ax.plot(v, f, lw=1.6 if code == band else 0.8,
                            label=f"code {code}" + (" (trim)" if code == band else ""))
            tv, tf = tran_curve(corner, code)
            ax.plot(tv, tf, "o", ms=2.5, color=line.get_color())
        ax.axhspan(2380, 2500, color="0.88")
        ax.axvspan(0.4, 1.2, color="0.95")
        ax.set_title(f"{corner}: {vdd:.2f} V, {temp:g} C", fontsize=9)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("f (MHz)")
    axs[0].legend(fontsize=6, ncol=2)
    fig.suptitle("Tuning: model lines (model bench, sign-off run) over extracted-core "
                 "transistor points (curves bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def kvco(out="doc/kvco.png"):
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=90)
    for corner in CORNERS:
        vdd, temp, band = corner_point(corner)
        v, f = model_curve(corner, vdd, temp, band)
        mid = (v[1:] + v[:-1]) / 2
        line, = ax.plot(mid, np.diff(f) / np.diff(v), label=f"{corner} model, code {band}")
        tv, tf = tran_curve(corner, band)
        ax.plot((tv[1:] + tv[:-1]) / 2, np.diff(tf) / np.diff(tv), "o", ms=3,
                color=line.get_color(), label=f"{corner} transistors (steps of VDD/8)")
    ax.axvspan(0.45, 1.15, color="0.93")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("Kvco (MHz/V)")
    ax.set_title("Local Kvco at the trimmed band, corner supply and temperature", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def startup(out="doc/startup.png"):
    src = need(f"{SIGNOFF}/startup/tt/startup_code7.txt")
    d = np.loadtxt(src, skiprows=1)
    t, vp, vn, en = d[:, 0] * 1e9, d[:, 1], d[:, 2], d[:, 3]
    fig, ax = plt.subplots(figsize=(6, 3), dpi=90)
    ax.plot(t, en, color="0.5", lw=0.8, label="EN")
    ax.plot(t, vp, lw=0.6, label="OUTP")
    ax.plot(t, vn, lw=0.6, label="OUTN")
    ax.set_xlim(0, 12)
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("V")
    ax.set_title("Start-up at tt, 27 C: EN at 1 ns, VCTRL 1.2 V, code 7 "
                 "(startup bench, extracted core)", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main(which=("tuning", "kvco", "startup")):
    for name in which:
        globals()[name]()


if __name__ == "__main__":
    main(sys.argv[1:] or ("tuning", "kvco", "startup"))
