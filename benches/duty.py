"""duty: output duty cycle over fixed-seed mismatch samples.

signoff runs this bench once a sample (mismatch models on, seed set); each
run holds its draw across alterparam and reset. No trim (DR-8): band codes 0
and 7, the ends of what any trim picks, at VCTRL 0.8 V, the corner's supply
and temperature. Prints duty_min_pct and duty_max_pct over both sides and
both codes; a point whose outputs do not run at the ring's frequency within
0.5 % gives 0 and 100 (benches/vco.py, out_figures).
"""
import sys

import vco
from vco import M

# 12 ns after settling: at code 7, ss, -40 C, 1.62 V, 16 ns (8 after
# settling) held only 9 whole periods of the ring against the 10 that the
# output figures need (duty ss samples, dev run)
TSTOP_NS = 20.0
SETTLE_NS = 8.0


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("duty")
    duties = []
    for code in (0, 7):
        w = bench.tran(TSTOP_NS, 0.8, code, vdd, temp)
        o = vco.out_figures(w, vdd, SETTLE_NS * 1e-9)
        print(f"# code {code}: duty {o['duty'][0]:.2f} / {o['duty'][1]:.2f} %"
              + ("" if o["ok"] else f", outputs fail: {o['why']}"))
        duties += o["duty"]
    print(f"duty_min_pct = {M.worst_min(duties):.3f}")
    print(f"duty_max_pct = {M.worst_max(duties):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
