# Crossings

Each block's shortest bench, run once at the crossings of process, supply,
temperature and passives that the three sign-off corners do not hold
together. Outside CI: `make crossings`, which runs
`signoff sim benches/crossings.toml BENCH --corner NAME` for each bench and
crossing (one run folder each, `build/crossings/BENCH_NAME`), then tuning at
ff_rc_high and carrier at ff_rc_high_room and ff_rc_high_cold. Every bench of
the whole IP (startup, carrier, duty, tuning) runs the extracted `ring_core` (Magic,
from `build/gds/ring_core.gds`) with the schematic tailbias, vtoi and outbuf;
bias_enable, vtoi_sweep and stability hold no ring_core and are schematic
only. The rows are the project's own rows of the same figures and limits.

| crossing | devices | VDD | T | res_high_po, cap_mim |
|---|---|---|---|---|
| `ss_hv_cold` | ss | 1.98 V | -40 C | high |
| `ff_lv_hot` | ff | 1.62 V | 85 C | low |
| `ss_rc_low` | ss | 1.62 V | -40 C | low |
| `ff_rc_high` | ff | 1.98 V | 85 C | high |
| `ss_rc_low_hot` | ss | 1.62 V | 85 C | low |
| `ff_rc_high_cold`, `ff_rc_high_room` | ff | 1.62 V, 1.80 V | -40 C, 27 C | high (carrier alone) |

## Results

Runs of 2026-12-26 on this tree (`signoff sim benches/crossings.toml BENCH
--corner NAME`, each bench at each crossing, as `make crossings` runs
them). A fail is marked **fail**. carrier takes pushing as the largest slope
over supply points 20 mV apart from 1.62 to 1.72 V and 80 to 90 mV apart
above; the carrier runs at ss_hv_cold and ff_lv_hot repeat the sign-off
run's ss, -40 C and ff, 85 C runs figure for figure, since carrier sets its
own supplies.

| bench: figure (limit) | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high | ss_rc_low_hot |
|---|---|---|---|---|---|
| bias_enable: nc_settle_ns (<= 3) | 2.53 | 1.80 | 1.94 | 2.02 | 1.57 |
| bias_enable: iofs_settle_ns (<= 3) | **27.7 fail** | **5.85 fail** | 1.52 | 2.50 | **19.0 fail** |
| bias_enable: vp_settle_ns (<= 4) | **236.0 fail** | **44.5 fail** | **231.8 fail** | **53.0 fail** | **62.9 fail** |
| vtoi_sweep: vp_bw_mhz (>= 50) | 56.1 | 59.1 | 55.5 | 57.1 | 70.9 |
| stability: peaking_db (<= 1) | 0.078 | 0.075 | 0.105 | 0.054 | 0.111 |
| startup: t_start_ns, codes 7 and 0, 1.2 V (<= 20) | 1.89 to 2.13 | 2.06 to 2.40 | 3.08, **40 fail** | 1.46 to 1.81 | 2.88, **40 fail** |
| carrier: ctrl_v for 2.450 GHz (0.4 to 1.2), band | 0.816, code 1 | 0.715, code 5 | 0.717, code 5 | 0.824, code 1 | 0.816, code 5 |
| carrier: pushing_mhz_v (<= 120) | 91.8 | 20.6 | 36.9 | 75.9 | 77.3 |
| carrier: pushing, stretch (<= 50, gates nothing) | 91.8 (over) | 20.6 | 36.9 | 75.9 (over) | 77.3 (over) |
| duty: duty_min_pct, duty_max_pct, codes 0 and 7, 0.8 V (45 to 55) | 50.13, 50.50 | 49.27, 50.73 | 48.11, 52.06 | 50.57, 51.35 | 46.59, 51.17 |

### ff devices with high passives over temperature

`tuning` at ff_rc_high (the band trimmed at 27 C, 1.8 V and held; it runs
-40, 27 and 85 C itself, the control ends at 1.62 and 1.98 V) and `carrier`
at ff_rc_high, ff_rc_high_room and ff_rc_high_cold (85, 27 and -40 C), runs
of 2026-12-26 on this tree. The trim picks code 1, with a margin of 1.003:
f(0.4 V) 2183.7 MHz, f(1.2 V) 2507.3 MHz at 27 C, 1.8 V (code 0: 2469.5 and
2833.9 MHz).

| figure (limit) | -40 C | 27 C | 85 C |
|---|---|---|---|
| tuning: f at 1.2 V, 1.62 / 1.98 V (>= 2500 MHz) | **2400.5 fail** / **2429.7 fail** | **2493.1 fail** / 2519.1 | 2500.3 / 2523.4 |
| tuning: f at 0.4 V, 1.62 / 1.98 V (<= 2380 MHz) | 2134.1 / 2164.2 | 2167.4 / 2196.5 | 2128.0 / 2152.6 |
| tuning: ring swing at 1.2 V, 1.62 / 1.98 V (>= 0.5 Vpp) | **0.472 fail** / **0.474 fail** | 0.535 / 0.538 | 0.560 / 0.564 |
| carrier: ctrl_v for 2.450 GHz at 1.8 V (0.4 to 1.2) | **1.8 fail** (not reachable: 2416.7 MHz at 1.2 V, 2417.8 at 1.8 V) | 0.8245 | 0.8237 |
| carrier: pushing_mhz_v (<= 120) | 107.5 (at 1.8 V control) | 87.0 | 75.9 |

The tuning bench's own figures there: f_hi_mhz 2400.5, ring_swing_vpp
0.4718, f_lo_mhz 2196.5, drift_pct 3.72, outputs -0.9 to 102.5 % of VDD.

## What failed, and what was done

- **The bias at enable** (bias_enable, 400 ns run): VP settles in 44.5 to
  236.0 ns against 4 at every crossing, the same miss as at the three
  sign-off corners (doc/failures.md note 80: vtoi's IOFS pin slews about 1 V
  from VDD on the 4.3 uA IOFS current, then the fold's gate node charges on
  the fold's input current, about 0.1 uA at the slow end at ss). IOFS
  settles in 27.7 ns at ss_hv_cold, 19.0 ns at ss_rc_low_hot and 5.85 ns at
  ff_lv_hot against 3: about 1 % of the IOFS current is still lost while
  vtoi's pin slews (note 81). NC settles within 2.6 ns everywhere. Start-up
  still meets its row at every crossing at the codes a part is trimmed to,
  because the ring starts long before VP settles. Listed in
  `signoff/pending` (`crossings:spec:bias_iofs_settle`,
  `crossings:spec:bias_vp_settle`).
- **startup at ss_rc_low and ss_rc_low_hot, code 0** (40 ns, the run's
  length; code 7 3.08 and 2.88 ns): with ss devices and low resistors and
  capacitors the untrimmed code 0 at 1.2 V runs the ring at 3.5 to 4.0 GHz,
  and the output buffer no longer reaches 90 % of VDD there: at
  ss_rc_low_hot the ring runs at 3.48 GHz and the outputs reach 1.28 V of
  1.62 (79 %; the startup bench's code 0 waveform); at ss_rc_low, -40 C,
  68.6 % at 1.2 V, 90.5 % at 0.8 V (code 0), 85.1 % at code 1, 1.2 V, 3.74
  GHz (dev transients of the whole IP on the tree before the NC diode's
  resistor). These parts' 27 C trim picks code 5 (carrier at both
  crossings), where the ring is near 2.45 GHz; at code 5 and 1.2 V
  ss_rc_low started in 2.87 ns (a dev transient on that earlier tree). The
  startup bench's codes 0 and 7 are the ends of what any trim picks at the
  three sign-off corners, not at these crossings. Not mended: a buffer that
  follows 4 GHz at ss, -40 C, 1.62 V would take more current at tt, where
  the IP draws the most against its 4.0 mA row. Listed in
  `signoff/pending` (`crossings:spec:startup`) with its figures.
- **Pushing at ss_rc_low_hot**: 77.3 MHz/V, met (row 120). On the circuit
  before the NC diode's resistor this crossing read 338 MHz/V over its
  first 20 mV (a dev transient of the whole IP; doc/failures.md notes 95
  and 96), so it stays as a crossing with the pushing row.
- **ff devices with high passives, cold: the carrier out of reach, the
  fast end and the swing short** (tuning at ff_rc_high, carrier at
  ff_rc_high_cold). With the band trimmed at 27 C (code 1), f(1.2 V) at
  -40 C is 2400.5 MHz at 1.62 V and 2429.7 at 1.98 V, under the 2450 MHz
  carrier and the row's 2500, and at 27 C and 1.62 V it is 2493.1; the
  ring's smallest swing is 0.472 Vpp at -40 C, 1.62 V, 1.2 V against 0.5.
  Cause: tailbias sets the tails' unit current from IREF across a
  res_high_po (R0b), so with the resistors high NB sits lower and a ring
  tail carries 0.349 mA at ff, -40 C against 0.532 mA with the resistors
  low (dev operating points of tailbias with one ring tail, 1.62 V, tail
  node at 0.6 V). With the triode loads fully on at 1.2 V the smaller I*R
  puts the swing under its floor, and the fast end falls 3.5 to 3.7 % from 27 to
  -40 C while the 27 C trim leaves it 0.3 % of margin. Code 0 would reach
  the carrier but starts at 2469.5 MHz at 0.4 V (27 C), over 2380: no code
  covers the window over temperature here, the frequency-plan inequality
  that the README shows unmet at every corner. Not mended: listed in
  `signoff/pending` (`crossings:spec:tuning_high`,
  `crossings:spec:ring_swing`, `crossings:spec:main_corners`), as the
  specification allows at a crossing. A mend would make the tails' current
  hold against the resistor corner, or give a code's control range room
  for a bank step and the drift (doc/failures.md note 97).
- Pushing over the stretch bar (75.9 to 107.5 MHz/V) gates nothing; all are
  under the 120 MHz/V row.

## Duty cycle with mismatch at ss

The 30 fixed-seed mismatch samples of the duty bench at ss (codes 0 and 7,
0.8 V, 1.62 V, -40 C; `signoff sim signoff/lugsail_ring.toml duty --corner
ss --samples 30`, once, outside CI, on the tree before the NC diode's
resistor; not run again since): duty_min_pct 47.24 to 50.36 %
(sigma 0.87 points, worst sample 2) and duty_max_pct 50.45 to 52.88 % (sigma
0.60, worst sample 23), inside 45 to 55 %. Before the converter's trip point
was centred at ss the ss duty sat at 45.9 % without mismatch (tuning ss,
schematic landing); now tuning at ss reads 49.61 to 51.66 % (tuning ss,
extracted core, sign-off run), near tt's 50.03 to 51.23 %.
