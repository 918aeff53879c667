"""powerup (project row): start-up with EN tied high through a VDD ramp.

VDD ramps from 0 to the corner's supply over 10 ns from t = 1 ns, EN
follows it (tied to VDD through 1 kOhm), VCTRL 0.8 V, band code 7 (slowest
growth). t_start_ns is measured as in startup, from EN (here the supply)
crossing half the final VDD; a run that does not end in sustained
rail-to-rail oscillation prints the run's length, 40.
"""
import sys

import vco
from vco import M

TSTOP_NS = 40.0


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("powerup")
    w = bench.tran(TSTOP_NS, 0.8, 7, vdd, temp, ten_ns=1.0, ramp_ns=10.0)
    t, vp, vn = w["time"], w["v(outp)"], w["v(outn)"]
    ts = M.startup_time(t, vp - vn, vp, vn, w["v(en)"], vdd) * 1e9
    print(f"t_start_ns = {ts:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
