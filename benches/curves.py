"""curves: the tuning curves for the datasheet (a make target, `make curves`;
no row judges it, so `signoff run` does not run it).

At the corner's process, supply and temperature: f against VCTRL (0 to VDD
in 9 steps) at every band code 0..7; 72 transients. Writes curves.csv
(code, vctrl_v, f_mhz, ring_swing_vpp) into $SIGNOFF_DIR, which
doc/plots.py turns into the datasheet's plot. Prints points = the number of
points measured.
"""
import csv
import os
import sys

import vco
from vco import M

TSTOP_NS = 20.0
SETTLE_NS = 8.0


def main():
    name, _process, vdd, temp = vco.corner()
    bench = vco.Vco("curves", save_ring=True)
    rows = []
    for code in range(8):
        for k in range(9):
            vctrl = round(vdd * k / 8, 4)
            w = bench.tran(TSTOP_NS, vctrl, code, vdd, temp)
            try:
                f = vco.ring_frequency_mhz(w, SETTLE_NS * 1e-9)
                sw = min(vco.ring_swings(w, SETTLE_NS * 1e-9))
            except M.MeasureError as exc:
                print(f"# code {code}, VCTRL {vctrl} V: {exc}")
                continue
            rows.append((code, vctrl, round(f, 2), round(sw, 4)))
            print(f"# code {code}, VCTRL {vctrl:.3f} V: {f:.1f} MHz, ring swing {sw:.3f} Vpp")
    path = os.path.join(os.environ["SIGNOFF_DIR"], "curves.csv")
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow([f"# made by benches/curves.py at {name}: {vdd} V, {temp} C (extracted ring_core when its layout key is set, else its schematic; schematic tailbias, vtoi and outbuf)"])
        out.writerow(["code", "vctrl_v", "f_mhz", "ring_swing_vpp"])
        out.writerows(rows)
    print(f"points = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
