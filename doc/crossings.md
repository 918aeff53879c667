# Crossings

Each block's shortest bench, run once at four crossings of process, supply,
temperature and passives that the three sign-off corners do not hold
together. Outside CI: `make crossings`, which runs
`signoff sim benches/crossings.toml BENCH --corner NAME` for each bench and
crossing (one run folder each, `build/crossings/BENCH_NAME`). Every bench of
the whole IP (startup, carrier, duty) runs the extracted `ring_core` (Magic,
from `build/gds/ring_core.gds`) with the schematic tailbias, vtoi and outbuf;
bias_enable, vtoi_sweep and stability hold no ring_core and are schematic
only. The rows are the project's own rows of the same figures and limits.

| crossing | devices | VDD | T | res_high_po, cap_mim |
|---|---|---|---|---|
| `ss_hv_cold` | ss | 1.98 V | -40 C | high |
| `ff_lv_hot` | ff | 1.62 V | 85 C | low |
| `ss_rc_low` | ss | 1.62 V | -40 C | low |
| `ff_rc_high` | ff | 1.98 V | 85 C | high |

## Results

Runs of 2026-12-25 on this tree (`make crossings`, the same commands run in
four streams, one a crossing). A fail is marked **fail**. The bias_enable rows
were run again after the bench's fix (`signoff sim benches/crossings.toml
bias_enable --corner NAME`, the 400 ns run whose final is taken over 390 to
400 ns, with tailbias's held nbf and IOFS switch, doc/failures.md note 81);
the figures the 24 ns run gave on the former tailbias are kept in brackets:
that run took its last nanosecond as final while NC, IOFS and VP still moved.
The other rows were not run again after that tailbias change (it moves
IOFS's DC level by under 1 % and NC's settled level not at all; the sign-off
run's figures at the three corners moved accordingly, see the README).

| bench: figure (limit) | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bias_enable: nc_settle_ns (<= 3) | 2.06 (2.00) | 1.65 (1.72) | 1.78 (1.78) | 1.84 (1.87) |
| bias_enable: iofs_settle_ns (<= 3) | **27.7 fail** (2.48) | **6.45 fail** (2.11) | 1.52 (18.65) | 2.51 (2.28) |
| bias_enable: vp_settle_ns (<= 4) | **236.0 fail** (17.30) | **44.5 fail** (22.02) | **231.8 fail** (19.48) | **52.9 fail** (19.31) |
| vtoi_sweep: vp_bw_mhz (>= 50) | 56.0 | 59.1 | 55.6 | 57.1 |
| stability: peaking_db (<= 1) | 0.078 | 0.075 | 0.105 | 0.054 |
| startup: t_start_ns, codes 7 and 0, 1.2 V (<= 20) | 1.82, 2.11 | 2.02, 2.33 | 2.97, **40 fail** | 1.40 |
| carrier: ctrl_v for 2.450 GHz (0.4 to 1.2), band | 0.817, code 1 | 0.705, code 5 | 0.713, code 5 | 0.822, code 1 |
| carrier: pushing_mhz_v (<= 120) | 82.5 | 10.1 | 23.1 | 63.0 |
| carrier: pushing, stretch (<= 50, gates nothing) | 82.5 (over) | 10.1 | 23.1 | 63.0 (over) |
| duty: duty_min_pct, duty_max_pct, codes 0 and 7, 0.8 V (45 to 55) | 50.13, 50.50 | 49.40, 50.92 | 48.24, 52.18 | 50.58, 51.34 |

The startup run at ff_rc_high printed one value, 1.399 ns (both codes).

## What failed, and what was done

- **The bias at enable** (bias_enable, 400 ns run): VP settles in 44.5 to
  236.0 ns against 4 at every crossing, the same miss as at the three
  sign-off corners (doc/failures.md note 80: vtoi's IOFS pin slews about 1 V
  from VDD on the 4.3 uA IOFS current, then the fold's gate node charges on
  the fold's input current, about 0.1 uA at the slow end at ss). IOFS
  settles in 27.7 ns at ss_hv_cold and 6.45 ns at ff_lv_hot against 3: about
  1 % of the IOFS current is still lost while vtoi's pin slews (note 81), and
  at 1.98 V with ss devices the pin slews furthest. NC settles within 2.1 ns
  everywhere. Start-up still meets its row at every crossing, because the
  ring starts long before VP settles. Listed in `signoff/pending`
  (`crossings:spec:bias_iofs_settle`, `crossings:spec:bias_vp_settle`).
- **startup at ss_rc_low, code 0** (40 ns, the run's length; code 7 2.97 ns):
  with ss devices and low resistors and capacitors the untrimmed code 0 at
  1.2 V runs the ring at 4.0 GHz (3.66 GHz at 0.8 V), and at ss, -40 C,
  1.62 V the output buffer no longer reaches 90 % of VDD there: 68.6 % at
  1.2 V, 90.5 % at 0.8 V (code 0), 85.1 % at code 1, 1.2 V, 3.74 GHz (dev
  transients of the whole IP at this crossing). This part's 27 C trim picks
  code 5 (carrier at ss_rc_low), where the ring is near 2.45 GHz; at code 5
  and 1.2 V it starts in 2.87 ns (the startup bench's transient at code 5,
  dev run). The startup bench's codes 0 and 7 are the ends of what any trim
  picks at the three sign-off corners, not at this crossing. Not mended: a
  buffer that follows 4 GHz at ss, -40 C, 1.62 V would take more current at
  tt, where the IP draws the most against its 4.0 mA row. Listed in
  `signoff/pending` (`crossings:spec:startup`) with its figure.
- Pushing over the stretch bar (82.5 and 63.0 MHz/V) gates nothing; both
  are under the 120 MHz/V row.

## Duty cycle with mismatch at ss

The 30 fixed-seed mismatch samples of the duty bench at ss (codes 0 and 7,
0.8 V, 1.62 V, -40 C; `signoff sim signoff/lugsail_ring.toml duty --corner
ss --samples 30`, once, outside CI): duty_min_pct 47.24 to 50.36 %
(sigma 0.87 points, worst sample 2) and duty_max_pct 50.45 to 52.88 % (sigma
0.60, worst sample 23), inside 45 to 55 %. Before the converter's trip point
was centred at ss the ss duty sat at 45.9 % without mismatch (tuning ss,
schematic landing); now tuning at ss reads 49.6 to 51.8 % (tuning ss,
extracted core, dev run of this tree), near tt's 50.2 to 51.3 %.
