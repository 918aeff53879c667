"""Sheet values of the ring's passives: sizing/passives.csv.

res_high_po_0p35 and _0p69: R = Rend + Rsq * L / W (W the drawn width of the
device name). Two lengths (L1, L2) separate the two: Rsq = (R2 - R1) * W /
(L2 - L1), Rend = R1 - Rsq * L1 / W. Each resistor is driven by 0.1 V from
a voltage source with its body at the low end; R = 0.1 V / I from an op point.

cap_mim_m3_1: C = Ca * W * L + Cp * 2 * (W + L). Two sizes (10 x 10 and
20 x 40 um) separate area and perimeter; C from the AC current of a
1 V source at 1 MHz, C = Im(I) / (2 pi f).

One deck a corner (tt: res/cap nominal, ss: high, ff: low); within it the
op points and AC runs repeat at -40, 27 and 85 C.
"""
import math
import sys

import ngrun

TEMPS = (-40.0, 27.0, 85.0)
RES = (("res_high_po_0p35", 0.35), ("res_high_po_0p69", 0.69))
RL = (5.0, 25.0)            # two lengths (um): 14 and 71 squares at 0p35
CAPS = ((10.0, 10.0), (20.0, 40.0))
VR = 0.1
F = 1e6


def deck(corner):
    lines = [f"* passives, corner {corner}",
             f".include {ngrun.header_path(corner)}",
             f".temp 27"]
    names = []
    for i, (dev, w) in enumerate(RES):
        for j, l in enumerate(RL):
            k = f"{i}{j}"
            lines.append(f"Vr{k} r{k} 0 dc {VR} ac 0")
            lines.append(f"XR{k} r{k} 0 0 sky130_fd_pr__{dev} L={l:g}")
            names.append(f"ir{k}")
    for j, (w, l) in enumerate(CAPS):
        lines.append(f"Vc{j} c{j} 0 dc 0 ac 1")
        lines.append(f"XC{j} c{j} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}")
        names.append(f"cc{j}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for t in TEMPS:
        tag = f"{corner}_{int(t):+d}".replace("+", "p").replace("-", "m")
        lines.append(f"option temp={t:g}")
        lines.append("op")
        lines += [f"let ir{i}{j} = -i(vr{i}{j})" for i in range(len(RES)) for j in range(len(RL))]
        lines.append(f"wrdata passives_r_{tag}.dat " + " ".join(n for n in names if n[:2] == "ir"))
        lines.append(f"ac lin 1 {F:g} {F:g}")
        lines += [f"let cc{j} = -imag(i(vc{j})) / (2 * pi * {F:g})" for j in range(len(CAPS))]
        lines.append(f"wrdata passives_c_{tag}.dat " + " ".join(n for n in names if n[:2] == "cc"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def solve2(a1, b1, y1, a2, b2, y2):
    det = a1 * b2 - a2 * b1
    return (y1 * b2 - y2 * b1) / det, (a1 * y2 - a2 * y1) / det


def sweep(corner):
    text, names = deck(corner)
    out = ngrun.run_deck(f"passives_{corner}", text)
    res = {}
    for t in TEMPS:
        tag = f"{corner}_{int(t):+d}".replace("+", "p").replace("-", "m")
        rn = [n for n in names if n[:2] == "ir"]
        cn = [n for n in names if n[:2] == "cc"]
        dr = ngrun.read_wrdata(ngrun.BUILD / f"passives_r_{tag}.dat", rn, 1)
        dc = ngrun.read_wrdata(ngrun.BUILD / f"passives_c_{tag}.dat", cn, 1)
        for i, (dev, w) in enumerate(RES):
            r = [VR / dr[f"ir{i}{j}"][0] for j in range(len(RL))]
            if min(r) <= 0:
                raise ngrun.SimError(f"passives {corner} {t}: resistance not positive")
            rsq = (r[1] - r[0]) * w / (RL[1] - RL[0])
            rend = r[0] - rsq * RL[0] / w
            res[(dev, t, "ohm_sq")] = rsq
            res[(dev, t, "r_end_ohm")] = rend
        c = [dc[f"cc{j}"][0] * 1e15 for j in range(len(CAPS))]
        (w1, l1), (w2, l2) = CAPS
        ca, cp = solve2(w1 * l1, 2 * (w1 + l1), c[0], w2 * l2, 2 * (w2 + l2), c[1])
        if ca <= 0:
            raise ngrun.SimError(f"passives {corner} {t}: MIM area capacitance not positive")
        res[("cap_mim_m3_1", t, "ff_um2")] = ca
        res[("cap_mim_m3_1", t, "ff_um")] = cp
    return res


UNITS = (("res_high_po_0p35", "ohm_sq"), ("res_high_po_0p35", "r_end_ohm"),
         ("res_high_po_0p69", "ohm_sq"), ("res_high_po_0p69", "r_end_ohm"),
         ("cap_mim_m3_1", "ff_um2"), ("cap_mim_m3_1", "ff_um"))


def main():
    rows, allr = [], {}
    for corner in ngrun.CORNER_ORDER:
        r = sweep(corner)
        allr[corner] = r
        for t in TEMPS:
            for dev, q in UNITS:
                rows.append([dev, corner, t, q, r[(dev, t, q)]])
    path = ngrun.write_csv("passives", ["device", "corner", "temp", "quantity", "value"], rows)
    print(f"wrote {path} ({len(rows)} rows)")
    for c in ngrun.CORNER_ORDER:
        t = ngrun.CORNERS[c][4]
        r = allr[c]
        print(f"{c} {t:g} C: res_high_po_0p35 {r[('res_high_po_0p35', t, 'ohm_sq')]:.1f} ohm/sq "
              f"(end {r[('res_high_po_0p35', t, 'r_end_ohm')]:.0f} ohm), "
              f"0p69 {r[('res_high_po_0p69', t, 'ohm_sq')]:.1f} ohm/sq, "
              f"MIM {r[('cap_mim_m3_1', t, 'ff_um2')]:.3f} fF/um2 + "
              f"{r[('cap_mim_m3_1', t, 'ff_um')]:.4f} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
