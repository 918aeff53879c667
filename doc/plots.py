"""Makes the datasheet's plot doc/tuning_tt.png from the curves bench's
table (build/dev/curves/spec/curves/tt/curves.csv, written by
`make curves`). Generated files: doc/tuning_tt.png (made by this script)."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SRC = "build/dev/curves/spec/curves/tt/curves.csv"


def main(src=SRC, out="doc/tuning_tt.png"):
    with open(src) as fh:
        lines = [l for l in fh if not l.startswith("#") and not l.startswith('"#')]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"{src}: no points")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for code in range(8):
        pts = [(float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows if int(r["code"]) == code]
        if pts:
            ax.plot(*zip(*pts), marker="o", ms=3, label=f"code {code}")
    ax.axhspan(2400, 2483.5, color="0.9", label="2.400-2.4835 GHz band")
    ax.axvspan(0.4, 1.2, color="0.95")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("lugsail-ring tuning, tt 1.8 V 27 C (extracted core, curves bench)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
