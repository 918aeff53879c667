"""Triode conductance of the load pfet: sizing/ptriode.csv.

pfet_01v8, L = 0.15, W = 2 (one finger, as = ad = W*0.29, ps = pd = 2*(W+0.29)),
source and body at 1.8 V as in the delay-cell load. One deck a corner holds
one device per Vsg (0.40 to 1.20 V in 50 mV steps) on a common drain, and one
DC sweep of Vsd from -10 to 510 mV in 5 mV steps. g = dIsd/dVsd by the central
difference over +-5 mV at Vsd = 0, 0.25 and 0.5 V, given per um of width.
"""
import sys

import ngrun

W = 2.0
L = 0.15
VS = 1.8
VSG = ngrun.frange(0.40, 1.20, 0.05)
VSD_AT = (0.0, 0.25, 0.5)
SWEEP = (-0.010, 0.510, 0.005)


def deck(corner):
    temp = ngrun.CORNERS[corner][4]
    ad = W * 0.29
    pd = 2 * (W + 0.29)
    lines = [f"* pfet triode conductance, corner {corner}, {temp:g} C",
             f".include {ngrun.header_path(corner)}",
             f".temp {temp:g}",
             f"Vs s 0 {VS}",
             "Vsd s d 0        ; V(s) - V(d) = Vsd, swept"]
    names = []
    for k, vsg in enumerate(VSG):
        lines.append(f"Vg{k} g{k} 0 {VS - vsg:g}")
        lines.append(f"Va{k} d d{k} 0      ; ammeter, current into the drain")
        lines.append(f"XM{k} d{k} g{k} s s sky130_fd_pr__pfet_01v8 L={L} W={W:g} nf=1 "
                     f"as={ad:g} ad={ad:g} ps={pd:g} pd={pd:g}")
        names.append(f"isd{k}")
    lo, hi, st = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"i(va{k})" for k in range(len(VSG))),
              f"dc Vsd {lo} {hi} {st}"]
    # Va carries the drain current from d to the device: for a pfet it flows out
    # of the drain, so Isd = -i(Va)
    lines += [f"let isd{k} = -i(va{k})" for k in range(len(VSG))]
    lines += [f"wrdata ptriode_{corner}.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep(corner):
    text, names = deck(corner)
    ngrun.run_deck(f"ptriode_{corner}", text)
    lo, hi, st = SWEEP
    n = int(round((hi - lo) / st)) + 1
    d = ngrun.read_wrdata(ngrun.BUILD / f"ptriode_{corner}.dat", names, n)
    vsd = [round(lo + i * st, 6) for i in range(n)]
    g = {}
    for k, vsg in enumerate(VSG):
        isd = d[f"isd{k}"]
        for v in VSD_AT:
            i = vsd.index(round(v, 6))
            gv = (isd[i + 1] - isd[i - 1]) / (vsd[i + 1] - vsd[i - 1])
            if gv <= 0:
                raise ngrun.SimError(f"ptriode {corner}: g not positive at Vsg {vsg} Vsd {v}")
            g[(vsg, v)] = gv / W * 1e6   # uS per um
    return g


def main():
    rows, allg = [], {}
    for corner in ngrun.CORNER_ORDER:
        temp = ngrun.CORNERS[corner][4]
        g = sweep(corner)
        allg[corner] = g
        for vsg in VSG:
            for v in VSD_AT:
                rows.append(["pfet_01v8", L, corner, temp, vsg, v, g[(vsg, v)]])
    path = ngrun.write_csv("ptriode", ["device", "L", "corner", "temp", "vsg", "vsd",
                                       "g_us_um"], rows)
    print(f"wrote {path} ({len(rows)} rows)")
    for vsg in (0.5, 0.8, 1.0):
        print(f"triode pfet_01v8 L=0.15, Vsd 0.25, Vsg {vsg}: "
              + ", ".join(f"{c} {allg[c][(vsg, 0.25)]:.3g} uS/um" for c in ngrun.CORNER_ORDER))
    return 0


if __name__ == "__main__":
    sys.exit(main())
