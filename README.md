# lugsail-ring

lugsail-ring is a 2.45 GHz three-stage fully differential CML ring VCO on
SKY130 (1.8 V devices), hard IP for a single-chip Doppler motion sensor
transmitting in the 2.400 to 2.4835 GHz band. Its point is supply pushing: the
delay cells are source-coupled pairs on cascoded tail currents with resistive
loads (res_high_po in parallel with a triode pfet), and the loads' conductance
is set by a VDD-referenced bias VP, so neither the swing nor the delay follows
VDD. A control voltage (0.4 to 1.2 V) from a PLL loop filter tunes it, a
static 3-bit band code centres it once per part at 27 C, and a CML-to-CMOS
buffer drives the transmitter's driver stage rail to rail.

This is the schematic landing: every block exists as transistors and the
whole IP runs at every corner. The core is not drawn yet, and the behavioural
model does not exist yet; both stand in `signoff/pending`.

## Block diagram

```
 IREF ─►[tailbias]══NB,NC═══════════════════════╗
 EN ──►    │ IOFS                               ║
           ▼                                    ║
 VCTRL ─►[vtoi]══VP (triode-load gates)══╗      ║
                                         ▼      ▼
            ┌────────────── ring_core ─────────────────────┐
            │ ┌─────────┐  ┌─────────┐  ┌─────────┐        │
            │ │delay 1  │─►│delay 2  │─►│delay 3  │──┬──►──┼── X3P/X3N ─►[outbuf]─► OUTP, OUTN
            │ └────▲────┘  └─────────┘  └─────────┘  │     │          CML pair + CML-to-CMOS
            │      └────────── (crossed) ────────────┘     │
            │  band_bank on all 6 nodes ◄── B2 B1 B0       │
            └──────────────────────────────────────────────┘
```

Ports of `lugsail_ring` (`circuit/lugsail_ring.spice`): VDD VSS VCTRL IREF EN
B2 B1 B0 OUTP OUTN. VDD 1.62 to 1.98 V, junction -40 to 85 C; IREF sinks
20 uA; EN low turns every branch off and holds OUTP = OUTN = 0; code 0 is the
fastest band. One block a file in `circuit/`: `tailbias`, `vtoi`,
`delay_cell`, `band_bank`, `ring_core`, `outbuf`.

## Results

All figures below are from the **schematic** (no layout is drawn yet): the
sign-off run `signoff run signoff/lugsail_ring.toml` that `.ci/run` made on
a clean clone of this tree on 2026-12-25 (ngspice-45, sky130A; corners tt 1.80 V 27 C, ss 1.62 V -40 C with res
and cap high, ff 1.98 V 85 C with res and cap low, each bench at -40, 27 and
85 C where its row asks). The table is printed from that run's report by
`tools/results_table.py`; each line is the row's worst figure and where it
was met. Its verdict is SIGNOFF OPEN: what fails stands in `signoff/pending`.

Main function at typical: band code 2 from the 27 C trim, 2.450 GHz at
VCTRL = 0.761 V, supply current 3.55 mA (1.2 V control, code 0, the most).
The trim picks code 0 at ss and code 6 at ff.

| row | result | worst figure, limit, corner (sign-off run, schematic) |
|---|---|---|
| `main_typical` | pass | 0.7608 V (at least 0.4, at most 1.2) at tt |
| `main_corners` | pass | 0.7499 V (at least 0.4, at most 1.2) at tt temp=-40; 9 values from 0.7499 to 0.848 |
| `tuning_low` | pass | 2237.87 MHz (at most 2380) at tt; 3 values from 2186.7 to 2237.9 |
| `tuning_high` | pass | 2572.79 MHz (at least 2500) at ff; 3 values from 2572.8 to 2598.8 |
| `pushing` | pass | 66.58 MHz/V (at most 120) at ss temp=-40; 9 values from 1.01 to 66.58 |
| `temp_drift` | pass | 6.575 % (at most 8) at ss; 3 values from 2.629 to 6.575 |
| `ring_swing` | pass | 0.541 V (at least 0.5) at ff; 3 values from 0.541 to 0.5689 |
| `out_low` | pass | -0.191 % (at most 10) at ss; 3 values from -1.461 to -0.191 |
| `out_high` | pass | 91.52 % (at least 90) at ss; 3 values from 91.52 to 103.19 |
| `duty_low` | pass | 45.901 % (at least 45) at ss; 3 values from 45.901 to 51.652 |
| `duty_high` | pass | 53.44 % (at most 55) at ss; 3 values from 52.905 to 53.44 |
| `duty_mismatch_low` | pass | 51.023 % (at least 45) at tt sample 27; 30 values from 51.023 to 52.245 |
| `duty_mismatch_high` | pass | 53.866 % (at most 55) at tt sample 18; 30 values from 52.229 to 53.866 |
| `startup` | pass | 3.118 ns (at most 20) at ss temp=-40; 18 values from 1.414 to 3.118 |
| `supply_current` | pass | 3.5501 mA (at most 4) at tt; 2 values from 2.9999 to 3.5501 |
| `buffer_stability` | pass | 0.06853 dB (at most 1) at ff; 3 values from 0.04517 to 0.06853 |
| `model_agreement` | fail | there is no [[bench]] named model yet |
| `bias_nc_settle` | pass | 2.10533 ns (at most 3) at ss; 3 values from 1.6958 to 2.1053 |
| `bias_iofs_settle` | pass | 2.59589 ns (at most 3) at ss; 3 values from 2.0723 to 2.5959 |
| `bias_vp_settle` | fail | 19.1151 ns (at most 4) at tt; 3 values from 17.066 to 19.115, 3 outside |
| `vtoi_bandwidth` | fail | 31.2612 MHz (at least 50) at ss; 3 values from 31.261 to 44.861, 3 outside |
| `control_range_oscillates` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| `control_range_monotonic` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| `powerup_enable_tied` | pass | 5.407 ns (at most 20) at ss; 3 values from 3.859 to 5.407 |
| `disabled_current` | pass | 5.909 uA (at most 10) at ff; 3 values from 2.75 to 5.909 |
| `disabled_outputs_low` | pass | 0.005 % (at most 10) at ff; 3 values from 0 to 0.005 |
| `pushing_stretch` (stretch) | printed | 66.58 MHz/V (at most 50) at ss temp=-40; 9 values from 1.01 to 66.58, 3 outside |
| `phase_noise` (stretch) | printed | -65.01 dBc/Hz (at most -90) at ff; 3 values from -67.8 to -65.01, 3 outside |
| fault `outbuf_selfbias_to_vss` | pass | caught by spec:startup: 40 ns (at most 20) at tt temp=-40; 9 values from 40 to 40, 9 outside |

Rows marked "(extracted)" in the specification (tuning, pushing, drift) are
judged here on the schematic with estimated wire loads; the drawn core will
replace it. The phase-noise figure is an estimate from `.noise` on the delay
cell (the noise bench says so), not a periodic-noise analysis.

![Tuning curves at tt](docs/tuning_tt.png)

Tuning curves at tt, 1.8 V, 27 C, every band code, VCTRL 0 to VDD (schematic;
`make curves`, the `curves` bench, 72 transients, 2026-12-25; plotted by
`make plots`, docs/plots.py). Above about 1.1 V the fast-end clamp holds I_v,
so f flattens; the specification's control range is shaded.

## Sign-off

The project is signed off by `signoff`, the sign-off tool installed on this
machine (`signoff help`); the project needs it and does not write, wrap or
test what it checks. `signoff run signoff/lugsail_ring.toml` runs every bench
at the three corners of the locked limits (tt 1.80 V 27 C; ss 1.62 V -40 C,
res and cap high; ff 1.98 V 85 C, res and cap low), the mismatch samples and
the planted fault. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that all that fails is listed in
`signoff/pending`, the only list of what is unmet, which CI prints.

## Commands

- `make`: installs the Python packages the benches import, then runs the main
  job, the VCO at typical: the band trim and the control for 2.450 GHz
  (`carrier`), the frequency range (`tuning`) and the supply current
  (`startup`), each through `signoff sim ... --corner tt`.
- `make test`: the measurement and trim tests (pytest), then `signoff run` on
  each configuration in `signoff/`, then the pending list.
- `make tables`: remakes the sizing tables in `sizing/` from ngspice sweeps of
  the kit's devices.
- `.ci/run`: installs what it uses and calls `make test`.

Tools of the machine, not installed by the project: `signoff`, ngspice-45
with libngspice, and the SKY130 kit at `$PDK_ROOT/sky130A`.

## The band trim (product rule)

At 27 C and 1.8 V, for the part's process, choose the band code with the
largest min(2380 MHz / f(0.4 V), f(1.2 V) / 2500 MHz), then hold it at every
supply and temperature. The codes are monotonic, so the search
(`tools/trim.py`) probes at most 4 codes, 8 transients.

## Frequency plan, measured

The plan (architecture, "Frequency plan and trim") asks that, with TR the
per-band span f(1.2 V)/f(0.4 V) - 1, d the shift from 27 C to either
temperature end plus the pushing over half the supply range, and s the largest
step of the bank (code 0 to 1):

    (1 + TR) (1 - d) / (1 + d)  >=  (2.50 / 2.38) (1 + s)
    span = f(code 0) / f(code 7)  >=  1.05 f_ff / f_ss at one code, 27 C

Measured on the schematic: f at code 4, span and s by the `plan` bench (`make
plan`: 27 C, 1.8 V, VCTRL 0.8 V, untrimmed); TR, d and pushing from the same
sign-off run's `tuning` and `carrier` benches (TR the worst over temperature
and supply at the trimmed code; d at each end at the corner's supply). The
table is printed by `tools/plan_table.py` from those logs.

f_ff / f_ss at code 4 (27 C, 1.8 V, 0.8 V) = 1.611; the span must be >= 1.05 x that = 1.692

| corner | f code 4 (MHz) | span | s (%) | TR worst (%) | d at 0.4 V (%) | d at 1.2 V (%) | pushing (MHz/V) | (1+TR)(1-d)/(1+d) | (2.50/2.38)(1+s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2161.3 | 1.670 | 9.1 | 19.9 | 3.0 | 2.6 | 36 | 1.128 | 1.146 |
| ss | 1733.8 | 1.768 | 10.7 | 23.3 | 5.0 | 3.8 | 67 | 1.115 | 1.162 |
| ff | 2793.6 | 1.573 | 7.5 | 18.2 | 2.2 | 1.2 | 7 | 1.130 | 1.129 |

What the numbers say:
- f_ff/f_ss at one code is 1.611 (the reference's tail current follows the
  res corners: 7 % less at ss, 4 % more at ff), so the span must be at least
  1.692; it is 1.768 at ss but 1.670 at tt and 1.573 at ff. The trim still
  lands inside the bank at every corner (tt code 2, ss code 0, ff code 6),
  with no code to spare at ss.
- The inequality is met at ff (1.130 against 1.129) and not at tt (1.128
  against 1.146) or ss (1.115 against 1.162). The tuning rows are met all the
  same (f_lo_mhz worst 2237.9 MHz at tt, f_hi_mhz worst 2572.8 MHz at ff),
  because the inequality charges d both ways at both ends, while the measured
  drift moves both ends the same way and the trim centres the band on it.
- Chosen from it: Cu = one 2.17 x 2.17 um MIM (9.4 fF) per bit unit, bits
  1:2:4 (band_bank); C0 = a fixed 4.2 x 4.2 um MIM (35 fF) per node plus the
  pair, load, switch and wire capacitance, about 11 Cu in all (s = Cu/C0 =
  9.1 % at tt, 10.7 % at ss, 7.5 % at ff); Kvco measured 586 MHz/V at tt
  (539 at ff, 648 at ss: the mean slope from 0.4 to 1.2 V at 27 C, `tuning`
  kvco_mhz_v), above the specification's 450 MHz/V first guess, as the plan
  expected. A next cut with a larger span at ff needs larger Cu against C0.

## Timing

Seconds per transient, from the sign-off run of 2026-12-25 before that CI run,
on the same circuits (8 cores, one ngspice
thread a run). Transients are 16 ns unless said; the bench logs print their
own counts and times where they loop.

| bench | runs in `signoff run` | transients a run | s a transient | longest run (s) |
|---|---|---|---|---|
| tuning | 3 corners | 21 to 27 (trim, then 3 temperatures x 3 controls at the corner's supply, ends at 1.62 and 1.98 V) | 9.8 to 10.0 | 267 |
| carrier | 10 (9 corner-temperatures and tt alone) | 14 to 19 (trim, search of at most 8, 5 supplies) | 10.1 to 11.0 | 193 |
| startup | 10 | 2 (40 ns each) | 23 to 24 | 49 |
| duty | 30 mismatch samples at tt | 2 | about 11 | 22 |
| range | 3 | 14 (24 ns each) | about 14 | 203 |
| noise | 3 | 4 transients and one .noise | about 12 | 51 |
| powerup | 3 | 1 (40 ns) | about 23 | 23 |
| disabled | 3 | 1 (20 ns) | about 9 | 9 |
| stability, bias_enable, vtoi_sweep | 3 each | an ac sweep; one 24 ns transient; op and ac | under 2 | 2 |
| the planted fault (startup row at 9 corner-temperatures) | 1 | 2 a corner | about 24 | 97 in all |

The `spec` check took 656 s and the fault 97 s: about 13 minutes for
`signoff run`. The whole `.ci/run` on a clean clone with an empty HOME took
803 s (pip install, 33 tests in 0.4 s, `signoff run` with spec 698 s and the
fault 102 s), inside the 30 minutes CI aims at.

## What is not here yet

- The drawn core (`layout/ring_core.py`), its own configuration
  `signoff/ring_core.toml` and the extracted core in the benches; the rows
  marked "(extracted)" are judged on the schematic until then.
- The behavioural model (`model/lugsail_ring.va`), its bench and the
  `model_agreement` row; the model's planted fault; the layout's planted fault.
- Logic: none is needed (EN and B2..B0 drive transistor switches directly; the
  trim is a bench procedure), so no logic configuration, reset test or
  OpenROAD flow applies.
