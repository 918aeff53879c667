"""duty: output duty cycle over fixed-seed mismatch samples.

signoff runs this bench once a sample (mismatch models on, seed set); each
run holds its draw across alterparam and reset. No trim (DR-8): band codes 0
and 7, the ends of what any trim picks, at VCTRL 0.8 V, the corner's supply
and temperature. Prints duty_min_pct and duty_max_pct over both sides and
both codes.
"""
import sys

import vco
from vco import M

TSTOP_NS = 16.0
SETTLE_NS = 8.0


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("duty")
    duties = []
    for code in (0, 7):
        w = bench.tran(TSTOP_NS, 0.8, code, vdd, temp)
        o = vco.out_figures(w, vdd, SETTLE_NS * 1e-9)
        print(f"# code {code}: duty {o['duty'][0]:.2f} / {o['duty'][1]:.2f} %")
        duties += o["duty"]
    print(f"duty_min_pct = {M.worst_min(duties):.3f}")
    print(f"duty_max_pct = {M.worst_max(duties):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
