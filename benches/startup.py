"""startup: enable to a settled output, untrimmed, and the supply current.

VCTRL 1.2 V (least stage gain, most current) at band code 7 (slowest
growth) and code 0 (most current); one 40 ns transient each (DR-7), EN
rising at 1 ns through 1 kOhm with a 100 ps edge, the ring kicked only by
the seeded noise current. For each code:
- t_start_ns: EN at VDD/2 to the moment after which the differential
  output's cycle amplitude stays at or above 90% of its final amplitude
  (the mean over the last 10 ns); a run that does not end in sustained
  rail-to-rail oscillation of both sides (below 10% and above 90% of VDD)
  prints the run's length, 40 (tools/measure.py), as does a run whose
  outputs do not follow the ring cycle by cycle over the last 10 ns
  (benches/vco.py, outputs_at_ring; see OUT_TOL);
- idd_ma: the IP's VDD current over whole output periods in the last 10 ns.
"""
import sys
import time

import vco
from vco import M

TSTOP_NS = 40.0
TEN_NS = 1.0
FINAL_NS = 10.0
# Over the last FINAL_NS the outputs must follow the ring cycle by cycle (no
# skipped cycle, no glitch: each output cycle one ring cycle within 10 %), and
# the mean is held to the same 10 %, not to 0.5 %: at 1.2 V control the ring
# is still speeding up there (tt, 27 C: 20 % over the last 10 ns while VP
# settles), and the buffer's delay drifts by about 0.1 cycle meanwhile, which
# reads as 0.33 % on 31 cycles (code 0; dev run of this bench's transient)
OUT_TOL = M.CYCLE_TOL
CODES = (7, 0)


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("startup")
    t0 = time.time()
    for code in CODES:
        w = bench.tran(TSTOP_NS, 1.2, code, vdd, temp, en0=0, ten_ns=TEN_NS)
        t, vp, vn = w["time"], w["v(outp)"], w["v(outn)"]
        ts = M.startup_time(t, vp - vn, vp, vn, w["v(en)"], vdd) * 1e9
        off = vco.outputs_at_ring(w, vdd, (TSTOP_NS - FINAL_NS) * 1e-9, tol=OUT_TOL)
        if off is not None:
            # outputs that skip cycles or glitch have not started: the run's length
            print(f"# code {code}: outputs not at the ring's frequency over the last "
                  f"{FINAL_NS:g} ns: {off}")
            ts = TSTOP_NS
        print(f"# code {code}: start-up {ts:.2f} ns")
        print(f"t_start_ns = {ts:.3f}")
        try:
            idd = vco.ip_current_ma(w, (TSTOP_NS - 10.0) * 1e-9)
        except M.MeasureError:
            # no whole output period: the mean over the last 10 ns as it is
            tt, ii = M.window(t, -w["i(vdd)"], (TSTOP_NS - 10.0) * 1e-9)
            idd = 1e3 * float(sum((ii[1:] + ii[:-1]) / 2 * (tt[1:] - tt[:-1])) / (tt[-1] - tt[0]))
            print(f"# code {code}: outputs not toggling; current averaged over the last 10 ns")
        print(f"# code {code}: IP current {idd:.3f} mA")
        print(f"idd_ma = {idd:.4f}")
    n = bench.runs
    print(f"# {n} transients in {time.time() - t0:.0f} s: {(time.time() - t0) / n:.1f} s each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
