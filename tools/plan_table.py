"""Prints the README's "Frequency plan, measured" table from the logs of a
`signoff run` (tuning and carrier benches, build/signoff/lugsail_ring/spec)
and of `make plan` (build/dev/plan_CORNER). Every figure is from the
extracted ring_core (with the schematic bias blocks and buffer in tuning and
carrier). The README's table is pasted from this script's output.

Per corner: f at code 4 (27 C, 1.8 V, VCTRL 0.8 V), the span f(code 0)/f(code 7),
the first step s = f(code 0)/f(code 1) - 1, the per-band span TR (worst over
temperature and supply), the drift d at each tuning end (the larger shift
from 27 C to -40 or 85 C at the corner's supply, plus the worst pushing
over half the supply range), and the plan's inequality
    (1 + TR) (1 - d) / (1 + d) >= (2.50 / 2.38) (1 + s)
"""
import glob
import os
import re
import sys

RUN = "build/signoff/lugsail_ring/spec"
POINT = re.compile(r"# point vdd ([\d.]+) temp (-?[\d.]+) vctrl ([\d.]+): f ([\d.]+) MHz")
FIG = re.compile(r"^(\w+) = (-?[\d.eE+-]+)$")


def figures(path):
    out = {}
    with open(path) as fh:
        for line in fh:
            m = FIG.match(line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def main():
    rows = []
    vdd_c = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
    for c in ("tt", "ss", "ff"):
        plan = figures(glob.glob(f"build/dev/plan_{c}/spec/plan/{c}/command.log")[0])
        pts = {}
        with open(os.path.join(RUN, "tuning", c, "command.log")) as fh:
            for line in fh:
                m = POINT.match(line)
                if m:
                    v, t, x, f = map(float, m.groups())
                    pts[(v, t, x)] = f
        tr = min(pts[(v, t, 1.2)] / pts[(v, t, 0.4)] - 1 for (v, t, x) in pts if x == 0.4)
        push = max(figures(p)["pushing_mhz_v"]
                   for p in glob.glob(os.path.join(RUN, "carrier", f"{c}*", "command.log")))
        d = {}
        for x in (0.4, 1.2):
            f27 = pts[(vdd_c[c], 27.0, x)]
            shift = max(abs(pts[(vdd_c[c], t, x)] / f27 - 1) for t in (-40.0, 85.0))
            d[x] = shift + push * 0.18 / f27
        s = plan["step_pct"] / 100
        dw = max(d.values())
        lhs = (1 + tr) * (1 - dw) / (1 + dw)
        rhs = 2.50 / 2.38 * (1 + s)
        rows.append((c, plan["f_code4_mhz"], plan["span"], 100 * s, 100 * tr, 100 * d[0.4],
                     100 * d[1.2], push, lhs, rhs))
    ratio = rows[2][1] / rows[1][1]
    print(f"f_ff / f_ss at code 4 (27 C, 1.8 V, 0.8 V) = {ratio:.3f}; "
          f"the span must be >= 1.05 x that = {1.05 * ratio:.3f}")
    print()
    print("| corner | f code 4 (MHz) | span | s (%) | TR worst (%) | d at 0.4 V (%) | "
          "d at 1.2 V (%) | pushing (MHz/V) | (1+TR)(1-d)/(1+d) | (2.50/2.38)(1+s) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        print("| {} | {:.1f} | {:.3f} | {:.1f} | {:.1f} | {:.1f} | {:.1f} | {:.0f} | {:.3f} | {:.3f} |"
              .format(*r))
    return 0


if __name__ == "__main__":
    sys.exit(main())
