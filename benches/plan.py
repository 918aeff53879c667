"""plan: the band bank's figures for the frequency plan (architecture,
"Frequency plan and trim"), at the corner's process, 27 C and 1.8 V, VCTRL
0.8 V, untrimmed:
- f_code4_mhz: f at code 4 (f_ff / f_ss at one code is read across corners);
- span: f(code 0) / f(code 7);
- step_pct: the first step s = f(code 0) / f(code 1) - 1 (the largest, DR-3).
The per-band span TR and the drift d come from the tuning bench. These
figures are recorded for the README's frequency plan; no row judges them.
"""
import sys

import vco

TSTOP_NS = 16.0
SETTLE_NS = 8.0


def main():
    name, _process, _vdd, _temp = vco.corner()
    bench = vco.Vco("plan")
    f = {}
    for code in (0, 1, 4, 7):
        w = bench.tran(TSTOP_NS, 0.8, code, 1.8, 27.0)
        f[code] = vco.ring_frequency_mhz(w, SETTLE_NS * 1e-9)
        print(f"# {name} 27 C 1.8 V VCTRL 0.8 V code {code}: {f[code]:.1f} MHz")
    print(f"f_code4_mhz = {f[4]:.2f}")
    print(f"span = {f[0] / f[7]:.4f}")
    print(f"step_pct = {100 * (f[0] / f[1] - 1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
