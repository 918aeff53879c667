"""range (project row): oscillation and a monotonic f(VCTRL) over the whole
0 to VDD control range, at band codes 0 and 7 (a PLL that slews to a rail
must come back). Prints osc_all = 1 when both outputs swing rail to rail
(below 10% and above 90% of VDD) at the ring's frequency (within 0.5 %,
benches/vco.py, outputs_at_ring) at every point, else 0, and monotonic = 1
when f rises with VCTRL at each code, else 0. The transient is 24 ns, 16 ns
after settling, so that the slowest point (about 1.2 GHz at ss, code 7)
still gives more than the 10 periods a frequency needs.
"""
import sys

import vco
from vco import M

TSTOP_NS = 24.0
SETTLE_NS = 8.0


def main():
    name, _process, vdd, temp = vco.corner()
    points = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, vdd]
    bench = vco.Vco("range")
    osc, mono = 1, 1
    for code in (0, 7):
        freqs = []
        for vctrl in points:
            w = bench.tran(TSTOP_NS, vctrl, code, vdd, temp)
            ok = M.rail_to_rail(w["time"], w["v(outp)"], w["v(outn)"], vdd, SETTLE_NS * 1e-9)
            off = vco.outputs_at_ring(w, vdd, SETTLE_NS * 1e-9)
            if off is not None:
                ok = False
                print(f"# code {code}, VCTRL {vctrl:.2f} V: outputs not at the ring's frequency: {off}")
            try:
                f = vco.ring_frequency_mhz(w, SETTLE_NS * 1e-9)
            except M.MeasureError as exc:
                f, ok = None, False
                print(f"# code {code}, VCTRL {vctrl:.2f} V: no ring frequency: {exc}")
            print(f"# code {code}, VCTRL {vctrl:.2f} V: f {f} MHz, rail to rail {ok}")
            osc &= int(ok)
            freqs.append(f)
        if None in freqs or any(b <= a for a, b in zip(freqs, freqs[1:])):
            mono = 0
    print(f"osc_all = {osc}")
    print(f"monotonic = {mono}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
