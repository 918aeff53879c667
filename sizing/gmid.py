"""gm/ID table of the kit's 1.8 V devices: sizing/gmid.csv.

One DC sweep of Vgs per corner, at the corner's sign-off temperature, all five
devices in one deck (W = 4 um, one finger, as = ad = W*0.29, ps = pd =
2*(W+0.29), source on body, |Vds| = 0.6 V). gm, cgg, the overlaps and vdsat
come from the BSIM4 instance inside each kit subcircuit. Cgg is the
intrinsic cgg plus cgso + cgdo + cgbo, the gate's whole capacitance with the
other terminals held (an AC gate-current probe at tt, 0.8 V, nfet L = 0.15 gave
4.90 fF against 4.92 fF from this sum). fT = gm / (2 pi Cgg).

The sweep runs in 5 mV steps; the table keeps 50 mV steps from 0.30 to 1.30 V.
"""
import math
import sys

import ngrun

W = 4.0
VDS = 0.6
# (device, L): the pair and load candidates of the ring
DEVICES = [
    ("nfet_01v8", 0.15),
    ("nfet_01v8", 0.5),
    ("nfet_01v8_lvt", 0.15),
    ("nfet_01v8_lvt", 0.5),
    ("pfet_01v8", 0.15),
    ("pfet_01v8", 0.5),
]
V_FINE = (0.20, 1.40, 0.005)
V_TABLE = ngrun.frange(0.30, 1.30, 0.05)
QUANT = ("id", "gm", "cgg", "cgso", "cgdo", "cgbo", "vdsat")


def deck(corner):
    temp = ngrun.CORNERS[corner][4]
    ad = W * 0.29
    pd = 2 * (W + 0.29)
    geo = f"W={W:g} nf=1 as={ad:g} ad={ad:g} ps={pd:g} pd={pd:g}"
    lines = [f"* gm/ID sweep, corner {corner}, {temp:g} C",
             f".include {ngrun.header_path(corner)}",
             f".temp {temp:g}",
             "Vg g 0 0",
             f"Vdn dn 0 {VDS}",
             "Vsp sp 0 1.8",
             f"Vdp dp 0 {1.8 - VDS:g}",
             "Egp gp 0 sp g 1    ; pmos gate at Vsg = V(g) below its source"]
    saves, lets, names = [], [], []
    for k, (dev, L) in enumerate(DEVICES, 1):
        if dev.startswith("p"):
            lines.append(f"XM{k} dp gp sp sp sky130_fd_pr__{dev} L={L} {geo}")
        else:
            lines.append(f"XM{k} dn g 0 0 sky130_fd_pr__{dev} L={L} {geo}")
        inst = f"@m.xm{k}.msky130_fd_pr__{dev}"
        for q in QUANT:
            saves.append(f"{inst}[{q}]")
            lets.append(f"let {q}{k} = {inst}[{q}]")
            names.append(f"{q}{k}")
    lo, hi, st = V_FINE
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc Vg {lo} {hi} {st}"]
    lines += lets
    lines += [f"wrdata gmid_{corner}.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep(corner):
    """Run one corner; return {(dev, L): {'vgs': [...], 'gm_id': [...], ...}}."""
    text, names = deck(corner)
    ngrun.run_deck(f"gmid_{corner}", text)
    lo, hi, st = V_FINE
    n = int(round((hi - lo) / st)) + 1
    d = ngrun.read_wrdata(ngrun.BUILD / f"gmid_{corner}.dat", names, n)
    vgs = [round(lo + i * st, 6) for i in range(n)]
    out = {}
    for k, (dev, L) in enumerate(DEVICES, 1):
        cur = {"vgs": vgs, "gm_id": [], "id_w": [], "ft_ghz": [], "cgg_ff_um": [], "vdsat": []}
        for i in range(n):
            idd = abs(d[f"id{k}"][i])
            gm = abs(d[f"gm{k}"][i])
            cgg = (abs(d[f"cgg{k}"][i]) + d[f"cgso{k}"][i] + d[f"cgdo{k}"][i]
                   + d[f"cgbo{k}"][i])
            if idd <= 0 or cgg <= 0:
                raise ngrun.SimError(f"gmid {corner} {dev} L={L}: id or cgg not positive at {vgs[i]}")
            cur["gm_id"].append(gm / idd)
            cur["id_w"].append(idd / W * 1e6)
            cur["ft_ghz"].append(gm / (2 * math.pi * cgg) * 1e-9)
            cur["cgg_ff_um"].append(cgg / W * 1e15)
            cur["vdsat"].append(abs(d[f"vdsat{k}"][i]))
        out[(dev, L)] = cur
    return out


def at_id_w(curve, id_w, key="gm_id"):
    """Interpolate curve[key] at a current density (uA/um), linear in log(id_w)."""
    x = [math.log(v) for v in curve["id_w"]]
    t = math.log(id_w)
    for i in range(len(x) - 1):
        if x[i] <= t <= x[i + 1]:
            f = (t - x[i]) / (x[i + 1] - x[i])
            return curve[key][i] + f * (curve[key][i + 1] - curve[key][i])
    raise ngrun.SimError(f"id_w {id_w} uA/um outside the sweep")


def main():
    rows, fine = [], {}
    for corner in ngrun.CORNER_ORDER:
        temp = ngrun.CORNERS[corner][4]
        res = sweep(corner)
        fine[corner] = res
        for (dev, L), c in res.items():
            for v in V_TABLE:
                i = c["vgs"].index(v) if v in c["vgs"] else None
                if i is None:
                    i = min(range(len(c["vgs"])), key=lambda j: abs(c["vgs"][j] - v))
                rows.append([dev, L, corner, temp, v, c["gm_id"][i], c["id_w"][i],
                             c["ft_ghz"][i], c["cgg_ff_um"][i], c["vdsat"][i]])
    path = ngrun.write_csv("gmid", ["device", "L", "corner", "temp", "vgs", "gm_id",
                                    "id_w", "ft_ghz", "cgg_ff_um", "vdsat"], rows)
    print(f"wrote {path} ({len(rows)} rows)")
    # the delay-cell pair: 0.32 mA a device, nfet_01v8 L = 0.15, ff 85 C
    c = fine["ff"][("nfet_01v8", 0.15)]
    for w in (8, 12, 16, 24):
        j = 320.0 / w
        print(f"pair nfet_01v8 L=0.15 W={w}: ID/W {j:.2f} uA/um, ff 85 C: "
              f"gm/ID {at_id_w(c, j):.2f} /V, fT {at_id_w(c, j, 'ft_ghz'):.1f} GHz, "
              f"vdsat {at_id_w(c, j, 'vdsat'):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
