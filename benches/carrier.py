"""carrier: the control voltage for the 2.450 GHz carrier, and supply pushing.

The band is trimmed at 27 C and 1.8 V (tools/trim.py), then held. At the
run's temperature and 1.8 V, VCTRL for 2450 MHz is found by regula falsi
between 0.4 and 1.2 V (or between 0 and 0.4 V, 1.2 V and VDD when 2450 MHz
lies outside), at most MAX_STEPS = 8 transients, to 2 MHz. Prints ctrl_v (0 or
VDD when 2450 MHz is not reachable) and, with that control held,
pushing_mhz_v: the largest adjacent |df/dV| over VDD = 1.62, 1.71, 1.80,
1.89, 1.98 V.
"""
import sys
import time

import vco
from vco import M

TSTOP_NS = 16.0
SETTLE_NS = 8.0
TARGET = 2450.0
TOL_MHZ = 2.0
MAX_STEPS = 8
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
VDD_NOM = 1.8


def main():
    name, _process, _vdd_c, temp = vco.corner()
    bench = vco.Vco("carrier")
    t0 = time.time()
    band, probes = vco.trim(bench, tstop_ns=TSTOP_NS, t_settle_ns=SETTLE_NS)
    print(f"# {name}: band {band} from the 27 C, 1.8 V trim")
    settle = SETTLE_NS * 1e-9

    def f_at(vctrl, vdd=VDD_NOM):
        if abs(temp - 27.0) < 1e-9 and abs(vdd - VDD_NOM) < 1e-9 and vctrl in (0.4, 1.2):
            fl, fh = probes[band]
            return fl if vctrl == 0.4 else fh
        w = bench.tran(TSTOP_NS, vctrl, band, vdd, temp)
        f = vco.ring_frequency_mhz(w, settle)
        print(f"# vctrl {vctrl:.4f} V, vdd {vdd:.2f} V, {temp:g} C: {f:.1f} MHz")
        return f

    # bracket: the control range first, then the ends of the pin's range
    a, b = 0.4, 1.2
    fa, fb = f_at(a), f_at(b)
    ctrl = None
    if fa > TARGET:
        b, fb = a, fa
        a, fa = 0.0, f_at(0.0)
        if fa > TARGET:
            ctrl = 0.0
    elif fb < TARGET:
        a, fa = b, fb
        b, fb = VDD_NOM, f_at(VDD_NOM)
        if fb < TARGET:
            ctrl = VDD_NOM
    if ctrl is None:
        side = 0
        for _ in range(MAX_STEPS):       # bounded by count
            # regula falsi, Illinois variant: an end kept twice has its
            # distance to the target halved, so the bracket closes from both sides
            c = a + (TARGET - fa) * (b - a) / (fb - fa)
            fc = f_at(c)
            if abs(fc - TARGET) <= TOL_MHZ:
                break
            if fc < TARGET:
                a, fa = c, fc
                if side == -1:
                    fb = TARGET + (fb - TARGET) / 2
                side = -1
            else:
                b, fb = c, fc
                if side == 1:
                    fa = TARGET + (fa - TARGET) / 2
                side = 1
        else:
            sys.exit(f"control for {TARGET} MHz not found within {MAX_STEPS} steps "
                     f"(last {c:.4f} V, {fc:.1f} MHz)")
        ctrl = c
    print(f"ctrl_v = {ctrl:.4f}")
    if ctrl in (0.0, VDD_NOM):
        print(f"# 2450 MHz not reachable: pushing taken at VCTRL {ctrl} V")
    freqs = []
    for vdd in SUPPLIES:
        w = bench.tran(TSTOP_NS, ctrl, band, vdd, temp)
        freqs.append(vco.ring_frequency_mhz(w, settle))
        print(f"# pushing point {vdd:.2f} V: {freqs[-1]:.1f} MHz")
    print(f"pushing_mhz_v = {M.pushing(SUPPLIES, freqs):.2f}")
    n = bench.runs
    print(f"# {n} transients in {time.time() - t0:.0f} s: {(time.time() - t0) / n:.1f} s each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
