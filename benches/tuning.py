"""tuning: the band trimmed at 27 C and 1.8 V, then held; control at both
ends (and mid) at -40, 27 and 85 C, at the corner's supply and both control
ends also at 1.62 and 1.98 V for the same process.

Prints (architecture, "Benches and figures"): f_lo_mhz (max over T and
supply of f at 0.4 V), f_hi_mhz (min at 1.2 V), drift_pct, ring_swing_vpp,
out_low_pct, out_high_pct, duty_min_pct, duty_max_pct, band, kvco_mhz_v.
Lines starting with '#' are the record behind them (the frequency plan).
The output figures of a point whose outputs do not run at the ring's
frequency within 0.5 % are the failing ones (benches/vco.py, out_figures).
"""
import sys
import time

import vco
from vco import M

TSTOP_NS = 16.0
SETTLE_NS = 8.0
TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.98)


def main():
    name, process, vdd_c, _temp = vco.corner()
    bench = vco.Vco("tuning", save_ring=True)
    t0 = time.time()
    band, probes = vco.trim(bench, tstop_ns=TSTOP_NS, t_settle_ns=SETTLE_NS)
    for code, (fl, fh) in sorted(probes.items()):
        print(f"# trim {name} code {code}: f_lo {fl:.1f} f_hi {fh:.1f} MHz")
    settle = SETTLE_NS * 1e-9
    f = {}          # (vdd, temp, vctrl) -> MHz
    swings, lows, highs, duties = [], [], [], []
    points = [(vdd_c, t, v) for t in TEMPS for v in (0.4, 0.8, 1.2)]
    points += [(s, t, v) for s in SUPPLIES if abs(s - vdd_c) > 1e-6 for t in TEMPS for v in (0.4, 1.2)]
    dead, bad_out = [], []
    for vdd, temp, vctrl in points:
        w = bench.tran(TSTOP_NS, vctrl, band, vdd, temp)
        o = vco.out_figures(w, vdd, settle)
        try:
            fr = vco.ring_frequency_mhz(w, settle)
            sw = vco.ring_swings(w, settle)
        except M.MeasureError as exc:
            fr, sw = None, [0.0]
            dead.append((vdd, temp, vctrl))
            print(f"# point vdd {vdd:.2f} temp {temp:g} vctrl {vctrl:.1f}: the ring does not "
                  f"oscillate ({exc})")
        f[(vdd, temp, vctrl)] = fr
        outs = (f"outputs at {o['f_mhz']:.1f} MHz" if o["ok"] else
                f"outputs fail: {o['why']}")
        if fr is not None:
            print(f"# point vdd {vdd:.2f} temp {temp:g} vctrl {vctrl:.1f}: f {fr:.1f} MHz, "
                  f"ring swing {min(sw):.3f} Vpp, out {o['low_pct']:.1f}..{o['high_pct']:.1f} %, "
                  f"duty {o['duty'][0]:.2f}/{o['duty'][1]:.2f} %, {outs}")
        if not o["ok"]:
            bad_out.append((vdd, temp, vctrl))
        if vctrl != 0.8:
            swings.append(min(sw))
        lows.append(o["low_pct"])
        highs.append(o["high_pct"])
        duties += o["duty"]
    print(f"ring_swing_vpp = {M.worst_min(swings):.4f}")
    print(f"out_low_pct = {M.worst_max(lows):.3f}")
    print(f"out_high_pct = {M.worst_min(highs):.3f}")
    print(f"duty_min_pct = {M.worst_min(duties):.3f}")
    print(f"duty_max_pct = {M.worst_max(duties):.3f}")
    print(f"band = {band}")
    if bad_out:
        print(f"# {len(bad_out)} points whose outputs fail (failing output figures): "
              + ", ".join(f"{v:.2f} V {t:g} C {c:.1f} V" for v, t, c in bad_out))
    if dead:
        # a frequency figure is not made up for a ring that does not run: the
        # frequency rows stay unmeasured, which fails them
        print(f"# {len(dead)} points without oscillation: f_lo_mhz, f_hi_mhz, drift_pct and "
              "kvco_mhz_v are not printed")
        return 0
    f_lo = M.worst_max([v for (s, t, c), v in f.items() if c == 0.4])
    f_hi = M.worst_min([v for (s, t, c), v in f.items() if c == 1.2])
    drift = M.worst_max([
        100.0 * (max(f[(vdd_c, t, c)] for t in TEMPS) - min(f[(vdd_c, t, c)] for t in TEMPS))
        / f[(vdd_c, 27.0, c)] for c in (0.4, 0.8, 1.2)])
    for t in TEMPS:
        tr = f[(vdd_c, t, 1.2)] / f[(vdd_c, t, 0.4)] - 1
        print(f"# per-band span TR at {t:g} C, {vdd_c:.2f} V: {100 * tr:.1f} %")
    kvco = (f[(vdd_c, 27.0, 1.2)] - f[(vdd_c, 27.0, 0.4)]) / 0.8
    n = bench.runs
    print(f"# {n} transients in {time.time() - t0:.0f} s: {(time.time() - t0) / n:.1f} s each")
    print(f"f_lo_mhz = {f_lo:.2f}")
    print(f"f_hi_mhz = {f_hi:.2f}")
    print(f"drift_pct = {drift:.3f}")
    print(f"kvco_mhz_v = {kvco:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
