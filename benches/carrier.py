"""carrier: the control voltage for the 2.450 GHz carrier, and supply pushing.

The band is trimmed at 27 C and 1.8 V (tools/trim.py), then held. At the
run's temperature and 1.8 V, VCTRL for 2450 MHz is found by regula falsi
between 0.4 and 1.2 V (or between 0 and 0.4 V, 1.2 V and VDD when 2450 MHz
lies outside), at most MAX_STEPS = 8 transients, to 2 MHz. Prints ctrl_v (0 or
VDD when 2450 MHz is not reachable) and, with that control held,
pushing_mhz_v: the largest |df/dV| between adjacent supply points. Pushing is
a slope, so the row holds at every point of 1.62 to 1.98 V: the points are
20 mV apart from 1.62 to 1.72 V, where a hot, slow ring loses the tail's
headroom and the slope is steepest, and 80 to 90 mV apart above.

The slope is shown to repeat to a tenth of what one 20 mV step moves at the
row's 120 MHz/V (0.24 MHz): the two points of the first step (1.62 and
1.64 V) run 18 ns, and the step's frequency difference over 12 to 18 ns must
match the one over 6 to 12 ns (the window of every point) within that. The
seeded kick keeps injecting the loads' noise, so one point's frequency moves
by a few tenths of a MHz from window to window, but the same draw at
neighbouring supplies moves both points alike. It prints
pushing_repeat_mhz, the difference, and exits non-zero when it is larger,
since the slope is then not decided.
"""
import sys
import time

import vco
from vco import M

# the trim's transients (tools/trim.py through vco.trim), as in tuning
TRIM_TSTOP_NS = 16.0
TRIM_SETTLE_NS = 8.0
# this bench's own transients (search and supply points): frequency over 6
# to 12 ns, about 15 periods at 2.45 GHz
TSTOP_NS = 12.0
SETTLE_NS = 6.0
TARGET = 2450.0
TOL_MHZ = 2.0
MAX_STEPS = 8
SUPPLIES = (1.62, 1.64, 1.66, 1.68, 1.70, 1.72, 1.80, 1.89, 1.98)
FINE_STEP_V = 0.02
VDD_NOM = 1.8
# the specification's pushing row (MHz/V): the repeat must resolve a tenth
# of what one fine step moves at it
PUSH_ROW = 120.0
REPEAT_TOL_MHZ = 0.1 * PUSH_ROW * FINE_STEP_V
REPEAT_TSTOP_NS = 18.0


def main():
    name, _process, _vdd_c, temp = vco.corner()
    bench = vco.Vco("carrier")
    t0 = time.time()
    band, probes = vco.trim(bench, tstop_ns=TRIM_TSTOP_NS, t_settle_ns=TRIM_SETTLE_NS)
    print(f"# {name}: band {band} from the 27 C, 1.8 V trim")
    settle = SETTLE_NS * 1e-9

    last = {}

    def f_at(vctrl, vdd=VDD_NOM):
        if abs(temp - 27.0) < 1e-9 and abs(vdd - VDD_NOM) < 1e-9 and vctrl in (0.4, 1.2):
            fl, fh = probes[band]
            return fl if vctrl == 0.4 else fh
        w = bench.tran(TSTOP_NS, vctrl, band, vdd, temp)
        f = vco.ring_frequency_mhz(w, settle)
        print(f"# vctrl {vctrl:.4f} V, vdd {vdd:.2f} V, {temp:g} C: {f:.1f} MHz")
        last.update(vctrl=vctrl, vdd=vdd, f=f)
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
    freqs, second = [], []
    for vdd in SUPPLIES:
        if last.get("vctrl") == ctrl and abs(last.get("vdd", 0) - vdd) < 1e-9:
            f = last["f"]                 # the search's last transient is this point
        elif vdd in SUPPLIES[:2]:
            w = bench.tran(REPEAT_TSTOP_NS, ctrl, band, vdd, temp)
            t = w["time"]
            d = w["v(xdut.x3p)"] - w["v(xdut.x3n)"]
            first = t <= TSTOP_NS * 1e-9
            f = M.frequency(t[first], d[first], settle) / 1e6
            second.append(M.frequency(t, d, TSTOP_NS * 1e-9) / 1e6)
            print(f"# {vdd:.2f} V over {TSTOP_NS:g} to {REPEAT_TSTOP_NS:g} ns: {second[-1]:.3f} MHz")
        else:
            w = bench.tran(TSTOP_NS, ctrl, band, vdd, temp)
            f = vco.ring_frequency_mhz(w, settle)
        freqs.append(f)
        print(f"# pushing point {vdd:.2f} V: {f:.3f} MHz")
    repeat = abs((second[1] - second[0]) - (freqs[1] - freqs[0]))
    slopes = [abs(b - a) / (v2 - v1) for a, b, v1, v2 in
              zip(freqs, freqs[1:], SUPPLIES, SUPPLIES[1:])]
    for v1, v2, k in zip(SUPPLIES, SUPPLIES[1:], slopes):
        print(f"# slope {v1:.2f} to {v2:.2f} V: {k:.1f} MHz/V")
    print(f"pushing_repeat_mhz = {repeat:.4f}")
    if not repeat <= REPEAT_TOL_MHZ:
        sys.exit(f"the first step's frequency difference repeats only to {repeat:.3f} MHz "
                 f"over a second window, more than {REPEAT_TOL_MHZ:.2f} MHz: pushing not decided")
    print(f"pushing_mhz_v = {M.pushing(SUPPLIES, freqs):.2f}")
    n = bench.runs
    print(f"# {n} transients in {time.time() - t0:.0f} s: {(time.time() - t0) / n:.1f} s each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
