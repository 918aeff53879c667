"""disabled (project row): the IP with EN held low.

EN low from the operating point on (it never rises in the 20 ns run),
VCTRL 1.2 V, band code 0. Prints idd_ua, the IP's mean VDD current over the
last 10 ns, and out_high_pct, the highest level of either output side over
that time as a share of VDD (both must sit low).
"""
import sys

import vco
from vco import M

TSTOP_NS = 20.0


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("disabled")
    w = bench.tran(TSTOP_NS, 1.2, 0, vdd, temp, en0=0, ten_ns=1e6)
    t = w["time"]
    tt, ii = M.window(t, -w["i(vdd)"], 10e-9)
    idd = float(sum((ii[1:] + ii[:-1]) / 2 * (tt[1:] - tt[:-1])) / (tt[-1] - tt[0]))
    hi = max(M.window_levels(t, w["v(outp)"], vdd, 10e-9)[1],
             M.window_levels(t, w["v(outn)"], vdd, 10e-9)[1])
    print(f"idd_ua = {1e6 * idd:.3f}")
    print(f"out_high_pct = {hi:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
