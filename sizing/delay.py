"""Delay of one ring stage: sizing/delay.csv.

Bench (a sizing bench; its fixtures are ideal and stay out of the IP):
  ramp -> cell A -> cell B (measured) -> cell C (the next stage's input)
three copies of circuit/delay_cell.spice, an added capacitor on each output of
A, B and C (0, 40, 80 fF) so that B sees a ring-like input edge and load.
A's inputs are a differential ramp from VDD to VDD - 0.6 V with 40 ps edges.
NB comes from a diode-connected nfet_01v8 L = 0.5 W = 4 (one tail unit) fed
with I_unit (15, 20, 25 uA); NC = V(NB) + 0.3 V by an E source; VP = VDD -
Vsg_load from a voltage source (Vsg_load 0.5, 0.8, 1.1 V).
VDD is the corner's: tt 1.80 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C.

delay_ps: the mean of the rising and the falling delay, each from the zero
crossing of B's differential input V(INP) - V(INN) to that of its
differential output V(OUTP) - V(OUTN) (the 50% points of both).
swing_vpp: B's settled differential output, its high level minus its low
level, each the mean over the last 150 ps before the next input edge or the
end of the run (2 I R when the pair switches fully); a level that still moves
by more than 2% of the swing across that window is an error.

tt runs the whole grid (27 points); ss and ff run the middle current, 20 uA,
against every Vsg_load and added capacitor (9 points each). All points of a
corner run in one ngspice process by alterparam and reset.
"""
import sys

import ngrun

CELL = ngrun.ROOT / "circuit" / "delay_cell.spice"
VDD = {"tt": 1.80, "ss": 1.62, "ff": 1.98}
I_UNIT = (15.0, 20.0, 25.0)       # uA
VSG_LOAD = (0.5, 0.8, 1.1)        # V
C_ADD = (0.0, 40.0, 80.0)         # fF
T_RISE, T_FALL, T_EDGE, T_STOP = 0.5e-9, 1.5e-9, 40e-12, 2.5e-9
SWING = 0.6


def grid(corner):
    if corner == "tt":
        return [(i, v, c) for i in I_UNIT for v in VSG_LOAD for c in C_ADD]
    return [(20.0, v, c) for v in VSG_LOAD for c in C_ADD]


def deck(corner, points):
    temp = ngrun.CORNERS[corner][4]
    vdd = VDD[corner]
    lo, hi = vdd - SWING, vdd
    t1, t2, te = T_RISE, T_FALL, T_EDGE
    pin = f"PWL(0 {lo:g} {t1:g} {lo:g} {t1 + te:g} {hi:g} {t2:g} {hi:g} {t2 + te:g} {lo:g})"
    nin = f"PWL(0 {hi:g} {t1:g} {hi:g} {t1 + te:g} {lo:g} {t2:g} {lo:g} {t2 + te:g} {hi:g})"
    i0, v0, c0 = points[0]
    lines = [f"* delay of one stage, corner {corner}, {temp:g} C, VDD {vdd:g} V",
             f".include {ngrun.header_path(corner)}",
             f".include {CELL}",
             f".temp {temp:g}",
             f".param iunit={i0 * 1e-6:g} vsgl={v0:g} cadd={c0 * 1e-15:g}"]
    lines += [
        f"Vdd vdd 0 {vdd:g}",
        "Iu vdd nb {iunit}                ; fixture: the tail unit's reference",
        "XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "Enc nc ncm nb 0 1                ; fixture: NC = V(NB) + 0.3 V",
        "Vnc ncm 0 0.3",
        "Vp vp 0 {" + f"{vdd:g}" + " - vsgl}          ; fixture: VP = VDD - Vsg_load",
        f"Vap ap 0 {pin}",
        f"Van an 0 {nin}",
        "XA vdd 0 ap an bp bn nb nc vp ta delay_cell",
        "XB vdd 0 bp bn cp cn nb nc vp tb delay_cell",
        "XC vdd 0 cp cn dp dn nb nc vp tc delay_cell",
    ]
    for n in ("bp", "bn", "cp", "cn", "dp", "dn"):
        lines.append(f"C{n} {n} 0 {{cadd}}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save v(bp) v(bn) v(cp) v(cn)"]
    for k, (i, v, c) in enumerate(points):
        if k:
            lines.append(f"alterparam iunit={i * 1e-6:g}")
            lines.append(f"alterparam vsgl={v:g}")
            lines.append(f"alterparam cadd={c * 1e-15:g}")
            lines.append("reset")
        lines.append(f"tran 1p {T_STOP:g} 0 1p")
        lines.append("let vin = v(bp) - v(bn)")
        lines.append("let vout = v(cp) - v(cn)")
        lines.append(f"wrdata delay_{corner}_{k}.dat vin vout")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(t, y, t_from, rising):
    """First zero crossing of y after t_from in the given direction, linear
    between samples; an edge that never comes is an error."""
    for k in range(1, len(t)):
        if t[k] <= t_from:
            continue
        a, b = y[k - 1], y[k]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * (0 - a) / (b - a)
    raise ngrun.SimError("no zero crossing")


def measure(path):
    d = ngrun.read_wrdata(path, ["time", "vin", "vout"])
    t, vin, vout = d["time"], d["vin"], d["vout"]
    if len(t) < 500 or t[-1] < T_STOP * 0.999:
        raise ngrun.SimError(f"{path}: transient short ({len(t)} rows, to {t[-1]:g} s)")
    if vin[0] >= 0 or vout[0] >= 0:
        raise ngrun.SimError(f"{path}: stage does not start low (vin {vin[0]:.3f}, vout {vout[0]:.3f})")
    ti_r = crossing(t, vin, T_RISE, True)
    to_r = crossing(t, vout, ti_r, True)
    ti_f = crossing(t, vin, T_FALL, False)
    to_f = crossing(t, vout, ti_f, False)
    if not (ti_r < to_r < ti_f < to_f):
        raise ngrun.SimError(f"{path}: edges out of order")
    delay = 0.5 * ((to_r - ti_r) + (to_f - ti_f))
    hi, hi_move = level(t, vout, T_FALL)
    lo, lo_move = level(t, vout, T_STOP)
    swing = hi - lo
    if swing <= 0 or max(hi_move, lo_move) > 0.02 * swing:
        raise ngrun.SimError(f"{path}: output not settled before the next edge")
    return delay * 1e12, swing


def level(t, y, t_end, span=150e-12):
    """Mean of y over [t_end - span, t_end] and how far it moves across it."""
    idx = [k for k in range(len(t)) if t_end - span <= t[k] <= t_end]
    if len(idx) < 10:
        raise ngrun.SimError("too few samples in a settling window")
    vals = [y[k] for k in idx]
    return sum(vals) / len(vals), abs(vals[-1] - vals[0])


def main():
    if not CELL.is_file():
        raise ngrun.SimError(f"{CELL} is not there: delay table not made")
    rows = []
    for corner in ngrun.CORNER_ORDER:
        temp = ngrun.CORNERS[corner][4]
        pts = grid(corner)
        ngrun.run_deck(f"delay_{corner}", deck(corner, pts))
        for k, (i, v, c) in enumerate(pts):
            dl, sw = measure(ngrun.BUILD / f"delay_{corner}_{k}.dat")
            rows.append([corner, temp, i, v, c, dl, sw])
    path = ngrun.write_csv("delay", ["corner", "temp", "i_unit_ua", "vsg_load", "c_add_ff",
                                     "delay_ps", "swing_vpp"], rows)
    print(f"wrote {path} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
