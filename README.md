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

Every block exists as transistors, the ring core is drawn
(`layout/ring_core.py`) and checked on its own (Magic and KLayout DRC, netgen
LVS, Magic extraction: `signoff/ring_core.toml`), and every bench of the whole
IP runs the core's extracted netlist with the schematic bias blocks and
buffer. The behavioural model (`model/lugsail_ring.va`, Verilog-A compiled by
OpenVAF) is fitted at each corner from block simulations and carries the
full tuning grid. The datasheet is [doc/datasheet.md](doc/datasheet.md);
design failures are in [doc/failures.md](doc/failures.md) and the design
review's findings in [doc/design_review.rst](doc/design_review.rst).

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
`delay_cell`, `band_bank`, `ring_core`, `outbuf`, and `pwell_junction`, the
stand-in for the pair's well junction (see "The drawn core").

## Results

Every figure below comes from the sign-off run `signoff run
signoff/lugsail_ring.toml` made on this tree on 2026-12-26 (ngspice-45,
sky130A; corners tt 1.80 V 27 C, ss 1.62 V -40 C with res and cap high, ff
1.98 V 85 C with res and cap low, each bench at -40, 27 and 85 C where its row
asks). In that run every bench of the whole IP (tuning, carrier, startup,
duty, range, noise, powerup, disabled, model) simulates the **extracted**
`ring_core` (Magic, from the drawn core) with the pair's p-well junction
beside it and the schematic tailbias, vtoi and outbuf; bias_enable,
vtoi_sweep and stability hold no ring_core and are schematic only; the model
rows are the model's, fitted at each corner. The table is printed from that
run's report by `tools/results_table.py "sign-off run 2026-12-26" --source`;
each line is the row's worst figure, where it was met and where it comes
from. The run's verdict was SIGNOFF OPEN: what fails stands in
`signoff/pending`.

Main function at typical: band code 2 from the 27 C trim, 2.450 GHz at
VCTRL = 0.677 V, supply current 3.76 mA (1.2 V control, code 0, the most).
The trim picks code 1 at ss and code 5 at ff.

| row | result | worst figure, limit, corner (sign-off run 2026-12-26) | from |
|---|---|---|---|
| `main_typical` | pass | 0.677 V (at least 0.4, at most 1.2) at tt | extracted core |
| `main_corners` | pass | 0.6581 V (at least 0.4, at most 1.2) at tt temp=-40; 9 values from 0.6581 to 0.8893 | extracted core |
| `tuning_low` | pass | 2336.65 MHz (at most 2380) at tt; 3 values from 2178.1 to 2336.7 | extracted core |
| `tuning_high` | pass | 2535.51 MHz (at least 2500) at ss; 3 values from 2535.5 to 2672.4 | extracted core |
| `pushing` | pass | 111.85 MHz/V (at most 120) at ss temp=85; 9 values from 20.61 to 111.85 | extracted core |
| `temp_drift` | pass | 5.436 % (at most 8) at ss; 3 values from 2.496 to 5.436 | extracted core |
| `ring_swing` | pass | 0.5266 V (at least 0.5) at ss; 3 values from 0.5266 to 0.5336 | extracted core |
| `out_low` | pass | -0.671 % (at most 10) at ss; 3 values from -1.208 to -0.671 | extracted core |
| `out_high` | pass | 99.161 % (at least 90) at ss; 3 values from 99.161 to 102.83 | extracted core |
| `duty_low` | pass | 49.613 % (at least 45) at ss; 3 values from 49.613 to 50.562 | extracted core |
| `duty_high` | pass | 51.664 % (at most 55) at ss; 3 values from 51.229 to 51.664 | extracted core |
| `duty_mismatch_low` | pass | 48.81 % (at least 45) at tt sample 4; 30 values from 48.81 to 50.723 | extracted core |
| `duty_mismatch_high` | pass | 51.928 % (at most 55) at tt sample 9; 30 values from 50.181 to 51.928 | extracted core |
| `startup` | pass | 3.191 ns (at most 20) at ss temp=-40; 18 values from 1.353 to 3.191 | extracted core |
| `supply_current` | pass | 3.7578 mA (at most 4) at tt; 2 values from 3.1165 to 3.7578 | extracted core |
| `buffer_stability` | pass | 0.0777 dB (at most 1) at tt; 3 values from 0.07035 to 0.0777 | schematic |
| `model_agreement` | pass | 2.02 % (at most 3) at ss; 3 values from 0.084 to 2.02 | model against extracted core |
| `bias_nc_settle` | pass | 2.52076 ns (at most 3) at ss; 3 values from 1.7879 to 2.5208 | schematic |
| `bias_iofs_settle` | pass | 2.31867 ns (at most 3) at ss; 3 values from 1.6845 to 2.3187 | schematic |
| `bias_vp_settle` | fail | 252.413 ns (at most 4) at ss; 3 values from 44.39 to 252.41, 3 outside | schematic |
| `vtoi_bandwidth` | pass | 53.0779 MHz (at least 50) at ss; 3 values from 53.078 to 62.109 | schematic |
| `control_range_oscillates` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core |
| `control_range_monotonic` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core |
| `powerup_enable_tied` | pass | 5.523 ns (at most 20) at ss; 3 values from 3.878 to 5.523 | extracted core |
| `disabled_current` | pass | 7.452 uA (at most 10) at ff; 3 values from 2.75 to 7.452 | extracted core |
| `disabled_outputs_low` | pass | 0.005 % (at most 10) at ff; 3 values from 0 to 0.005 | extracted core |
| `model_grid_tuning_low` | pass | 2354.82 MHz (at most 2380) at tt; 3 values from 2182.7 to 2354.8 | model |
| `model_grid_tuning_high` | pass | 2532.2 MHz (at least 2500) at ss; 3 values from 2532.2 to 2659.7 | model |
| `kvco_linearity_high` | fail | 2.591 (at most 2) at ss; 3 values from 2.382 to 2.591, 3 outside | model |
| `kvco_linearity_low` | fail | 0.023 (at least 0.5) at ss; 3 values from 0.023 to 0.12, 3 outside | model |
| `pushing_stretch` (stretch) | printed | 111.85 MHz/V (at most 50) at ss temp=85; 9 values from 20.61 to 111.85, 6 outside | extracted core |
| `phase_noise` (stretch) | printed | -64.63 dBc/Hz (at most -90) at ss; 3 values from -66.34 to -64.63, 3 outside | estimate (.noise on the delay cell, extracted loads) |
| fault `outbuf_selfbias_to_vss` | pass | caught by spec:startup: 40 ns (at most 20) at tt temp=-40; 9 values from 40 to 40, 9 outside | extracted core |
| fault `vtoi_clamp_quarter_width` | pass | caught by spec:model_grid_tuning_high: 2307.23 MHz (at least 2500) at tt; 3 values from 2307.2 to 2465.9, 3 outside | model |

Margins of the tightest rows (extracted core): `pushing` 111.9 MHz/V at ss,
85 C, on the step from 1.62 to 1.64 V (8.1 under 120); `supply_current`
3.758 mA (0.24 under 4.0); `ring_swing` 0.527 V at ss (0.027 over 0.5);
`tuning_high` 2535.5 MHz at ss (35.5 over 2500); `tuning_low` 2336.7 MHz at
tt (43.3 under 2380); `bias_nc_settle` 2.52 ns at ss (0.48 under 3);
`model_agreement` 2.02 % at ss (0.98 under 3).

The core alone (`signoff run signoff/ring_core.toml` of the drawn-core
landing, same day; ring_core has not changed since, and the clean-clone CI
run of this tree passed the same checks with the same area): DRC clean
in Magic and KLayout, LVS match (90 devices, 13 ports), 456 fF of wiring
extracted, `core_swing` 0.552 V worst (ff; 0.552 to 0.683 over tt, ss, ff,
row 0.5 V; the core on a bias fixture of kit devices, codes 0 and 7), the
planted layout fault caught by LVS (XD2/XR2 L=3.09 in the schematic, 2.6 in
the layout); SIGNOFF PASS. The crossed corners are
in [doc/crossings.md](doc/crossings.md). The phase-noise figure is an
estimate from `.noise` on the delay cell (the noise bench says so), not a
periodic-noise analysis.

![Tuning curves at tt, ss and ff](doc/tuning.png)

Tuning curves at the corners' own supply and temperature, every band code,
VCTRL 0 to VDD: the model's lines (the model bench of the sign-off run) over
the transistors' points (extracted core, `make curves`, 72 transients a
corner, 2026-12-26); plotted by `make plots` (doc/plots.py). The curve is
flat below about 0.6 V, where the loads' triode device is still off, and
above about 1.1 V, where vtoi's clamp holds I_v; the specification's
control range and the 2.38 to 2.50 GHz window are shaded. Below about 0.3 V
the model runs 2 to 3 % high: vtoi's laws are fitted where the diode carries
more than 1 uA (doc/failures.md, note 86).

## The drawn core

![ring_core layout](doc/ring_core_layout.png)

`layout/ring_core.py` (gdstk, a short script for this core alone) draws
`ring_core`: 95.05 x 40.17 um, 3818 um2 (`ring_core.area_um2` = 3817.7 in
`signoff run signoff/ring_core.toml`). The picture is drawn from the GDS by
`layout/plot.py` (`make layout-plot`).

- The three delay cells stand in one row, 28.8 um apart. Each is
  mirror-symmetric about its own axis: the P side's load, triode pfet and
  band bank on one side, the N side's mirrored on the other, the pair and the
  tail on the axis. The pair is interdigitated (A A B B B B A A) with a dummy
  at each end, in its isolated p-well (deep n-well, n-well ring on VDD); the
  tail's 28 bottom fingers are split 14 + 14 about the axis with the cascode
  between them. Each cell has a p+ guard ring.
- The six ring nodes run as met4 tracks 2 um apart in phase order (X1P X2P
  X3P X1N X2N X3N) over the pair band, each with the same wiring: one track as
  long as the longest need, one output spine, one input stub. Cell 1 is drawn
  mirrored, so the crossed feedback lands on its near side and is as long as
  the forward wires.
- Every port is labelled on metal. The MIM sizes are read from the schematic
  (the fixed node MIM and the three bank units), so the drawing follows
  `circuit/ring_core.spice` and `circuit/band_bank.spice`.
- Checks (`signoff run signoff/ring_core.toml`): zero DRC errors in Magic
  and KLayout, LVS match in netgen, Magic capacitance extraction. Extracted
  wiring: 17.0 to 17.7 fF on each ring node, 16.4 fF on each tail, 78 fF on
  NB, 25 fF on NC, 29 fF on VP.
- The pair's isolated p-well (28.9 um2, 21.7 um a cell) has a junction to
  the deep n-well that Magic does not extract. Each tail is a port of
  `ring_core` (T1 to T3) and `circuit/lugsail_ring.spice` hangs that junction
  on it, in every simulation of the IP, schematic or extracted, and in the
  core's own bench. The kit's pw2dn diode stops the transient ("timestep too
  small"), so `circuit/pwell_junction.spice` stands in: a capacitor with the
  kit model's own formula, corner parameters and temperature terms at the
  tail's 1.03 V reverse bias, 14.1 fF at tt 27 C. Magic's 3.5 fF of area
  overlap between the well and the deep n-well is left in the extracted
  netlist as well, so the extracted runs carry that part twice.
- Body tie: the pair keeps its body on its tail. With the junction in place,
  pushing is at most 111.9 MHz/V over every corner and temperature
  (carrier, 20 mV steps from 1.62 V, extracted core) against 120; on VSS the
  review's trial run read 130.1 MHz/V at ss, -40 C. The junction is the
  largest single part of the tail node's capacitance; at ss, 85 C, 1.62 V,
  where the tails' cascode runs shortest of Vds, a dev run without it read
  87 MHz/V against 142 on the former NC bias (doc/failures.md note 96).

## Sign-off

The project is signed off by `signoff`, the sign-off tool installed on this
machine (`signoff help`); the project needs it and does not write, wrap or
test what it checks. `signoff run signoff/lugsail_ring.toml` runs every bench
at the three corners of the locked limits (tt 1.80 V 27 C; ss 1.62 V -40 C,
res and cap high; ff 1.98 V 85 C, res and cap low), the mismatch samples and
the planted fault. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that all that fails is listed in
`signoff/pending`, the only list of what is unmet, which CI prints.
`signoff run signoff/ring_core.toml` judges the drawn core alone: DRC in
Magic and KLayout, LVS in netgen, Magic's capacitance extraction, its one
row on the core alone (`core`: the core on a bias fixture of kit devices,
band codes 0 and 7) and the planted layout fault.

The benches of the whole IP that need no trim or search, `startup`, `duty`,
`disabled` and `powerup`, are plain ngspice decks (`benches/NAME.sp`): each
instantiates the IP, includes the shared fixture `benches/fixture.spice`
(supplies, the loop-filter source on VCTRL, IREF, EN and the band pins
through 1 kOhm, the driver-stage load, the seeded kick), runs its
transients in `.control` (two codes by `alterparam` and `reset` where it
needs two) and writes their waveforms into its run folder, from which
`benches/post.py NAME` prints the figures with `tools/measure.py`. signoff
reads a deck's `.include` paths from the deck's own folder and writes the
included text into the run's deck, so the decks run from any clone. The
benches that trim, search or loop over many points (tuning, carrier, range,
noise, plan, curves) are command benches on `benches/vco.py`, which
includes the same fixture.

## The model

`model/lugsail_ring.va` is the IP's frequency as the circuit's equations, in
Verilog-A compiled by OpenVAF: its output `fout` is 1 V a GHz, a continuous
function of VCTRL, the band code, VDD and the temperature (continuous-time
only: OpenVAF compiles cross, timer and absdelay, and ngspice runs them
wrong). Block by block: vtoi's V-to-I law (a PTAT floor capped by its sink,
plus a source-degenerated branch clamped at a copy of IOFS) gives I_v; the
diode at VP (the EKV law, inverted, with a mobility-loss term) gives Vsg; the
loads are the poly (the kit's res_high_po temperature terms) in parallel with
the triode pfet, whose conductance rises as a power of its overdrive above
an onset that moves with VDD; the node is C0 + code Cu; f = G_load / (2 N
ln2 C) with a supply term.

The `model` bench (`benches/model.py`, a command bench: it fits and trims)
fits it at each corner from block simulations of that corner, all on the
extracted core: vtoi DC sweeps (-40, 27, 85 C; 1.62, 1.80, 1.98 V) for the
vtoi and diode laws; transients of the whole IP for the load, node and
supply laws (the trim's probes; codes 0 and 7 at 27 C and at 1.0 V at the
temperature ends; the trimmed band at 0.4 and 1.2 V at the four corners of
temperature and supply; the trimmed band at 0.6 and 1.0 V at the corner's
own supply and temperature). It then compares the compiled model with the
transistors at a point that is not fitted: 0.8 V, the trimmed band, the
corner's supply and temperature (`error_pct`, the locked row
`model_agreement`, 3 %), and sweeps the whole grid with it (every code,
VCTRL 0 to VDD in 10 mV, -40 to 85 C, 1.62 to 1.98 V): the tuning rows over
the grid (`model_grid_tuning_low`, `model_grid_tuning_high`) and the Kvco
linearity (`kvco_linearity_high`, `kvco_linearity_low`: the largest and
smallest local Kvco over 0.45 to 1.15 V against the mean slope, within a
factor of 2). The planted fault `tests/faults/vtoi_clamp_quarter_width.patch`
(vtoi's clamp drawn at a quarter of its width) must move the grid's fast
end out of its row.

Model figures (the model bench of the sign-off run, 2026-12-26; the check
point is 0.8 V, the trimmed band, the corner's own supply and temperature;
the grid figures hold the band at its 27 C, 1.8 V trim over -40 to 85 C and
1.62 to 1.98 V; Kvco figures over 0.45 to 1.15 V, the worst over the grid;
the mean Kvco at the corner's supply and temperature):

| corner | band | f transistors (MHz) | f model (MHz) | `error_pct` (<= 3) | largest fit residual (%) | grid f(0.4 V) max (<= 2380) | grid f(1.2 V) min (>= 2500) | Kvco mean (MHz/V) | max / mean (<= 2) | min / mean (>= 0.5) | max / min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 2582.49 | 2567.37 | 0.585 | 1.37 | 2354.8 | 2659.7 | 613.0 | 2.542 | 0.120 | 20.6 |
| ss | 1 | 2413.59 | 2364.83 | 2.020 | 1.81 | 2182.7 | 2532.2 | 643.3 | 2.591 | 0.023 | 113.5 |
| ff | 5 | 2539.72 | 2541.85 | 0.084 | 1.08 | 2309.8 | 2632.2 | 539.7 | 2.382 | 0.082 | 28.1 |

The model's planted fault (vtoi's clamp at a quarter of its width) drops
the refitted model's grid fast end to 2307.2 to 2465.9 MHz over the three
corners (2307.2 at tt) against 2500: caught at every corner (sign-off run).

## Commands

- `make`: installs the Python packages the benches import, then runs the main
  job, the VCO at typical: the band trim and the control for 2.450 GHz
  (`carrier`), the frequency range (`tuning`) and the supply current
  (`startup`), each through `signoff sim ... --corner tt`.
- `make test`: draws the core (`make layout`), runs the measurement and trim
  tests (pytest), then `signoff run` on each configuration in `signoff/`
  (`lugsail_ring.toml`, `ring_core.toml`), then prints the pending list.
- `make tables`: remakes the sizing tables in `sizing/` from ngspice sweeps of
  the kit's devices.
- `make layout`: draws the core, `build/gds/ring_core.gds` (gdstk; never
  committed); `make layout-plot` draws `doc/ring_core_layout.png` from it.
- `make plan`: the band bank's figures (span, first step, f at code 4) at
  tt, ss and ff, for the frequency plan below.
- `make model`: compiles the behavioural model with OpenVAF into
  `build/model/lugsail_ring.osdi` (never committed); every `signoff` run of
  `signoff/lugsail_ring.toml` loads it (its `[spice] osdi`), and `make test`
  and `make` build it first.
- `make curves`: the tuning curves of the whole IP at tt, ss and ff (72
  transients a corner, outside CI); `make plots` draws the datasheet's plots
  (`doc/plots.py`) from them and from the last sign-off run.
- `make crossings`: the blocks' shortest benches at the five crossed corners,
  then tuning and carrier over temperature at ff devices with high passives,
  once, outside CI (`benches/crossings.toml`; results in
  [doc/crossings.md](doc/crossings.md)).
- `.ci/run`: installs what it uses and calls `make test`.

Tools of the machine, not installed by the project: `signoff`, ngspice-45
with libngspice, OpenVAF, Magic, netgen, KLayout, and the SKY130 kit at
`$PDK_ROOT/sky130A`. The layout script needs gdstk, the plots matplotlib and
the model bench's fits scipy, all in `requirements.txt`.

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

Measured on the extracted core: f at code 4, span and s by the `plan` bench
(`make plan` on this tree, 2026-12-26: 27 C, 1.8 V, VCTRL 0.8 V, untrimmed);
TR, d and pushing from the sign-off run's `tuning` and `carrier` benches (TR
the worst over temperature and supply at the trimmed code; d at each end at
the corner's supply). The table is printed by `tools/plan_table.py` from
those logs.


| corner | f code 4 (MHz) | span | s (%) | TR worst (%) | d at 0.4 V (%) | d at 1.2 V (%) | pushing (MHz/V) | (1+TR)(1-d)/(1+d) | (2.50/2.38)(1+s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2173.1 | 1.816 | 10.0 | 17.7 | 3.5 | 2.8 | 88 | 1.096 | 1.155 |
| ss | 1790.5 | 1.952 | 11.6 | 22.0 | 4.6 | 3.8 | 112 | 1.113 | 1.172 |
| ff | 2736.8 | 1.686 | 8.4 | 15.8 | 2.7 | 1.4 | 44 | 1.096 | 1.138 |

What the numbers say:
- The span meets 1.05 f_ff/f_ss = 1.605 at every corner (1.686 at ff, the
  least), and the trim lands inside the bank with a code to spare at both
  ends: tt code 2, ss code 1, ff code 5.
- The inequality is not met at any corner (tt 1.096 against 1.155, ss 1.113
  against 1.172, ff 1.096 against 1.138). The tuning rows are met all the
  same (f_lo_mhz worst 2336.7 MHz at tt, f_hi_mhz worst 2535.5 MHz at ss),
  because the inequality charges d both ways at both ends, while the
  measured drift moves both ends the same way and the trim centres the band
  on it.
- Chosen from it: C0 = a fixed 2.5 x 2.5 um MIM (12.5 fF) a node plus the
  drawn wiring (17.0 to 17.7 fF), the pair, load and switch capacitance; Cu
  = one 2.5 x 2.5 um MIM (12.5 fF) a bit unit, bits 1:2:4 (band_bank); s =
  Cu/C0 = 10.0 % at tt, 11.6 % at ss, 8.4 % at ff. Kvco 551 MHz/V at tt (492
  at ff, 632 at ss: the mean slope from 0.4 to 1.2 V at 27 C, `tuning`
  kvco_mhz_v, sign-off run), above the specification's 450 MHz/V
  first guess, as the plan expected.

## Timing

Seconds from the sign-off run of 2026-12-26 (8 cores, one ngspice thread a
run, the extracted core in every bench of the IP). Transients are 16 ns
unless said. The command benches print their own counts and times (model,
tuning, carrier); for the others the time is that of the run folder, from
the netlist signoff writes into it to the last file the run writes. The
largest time step is 5 ps (benches/vco.py and benches/startup.sp say why).
On 2026-12-26 these benches ran about twice as slowly as in the run of
2026-12-25: the planted faults, whose benches did not change, took 827 s
against 424 s.

| bench | runs in `signoff run` | transients a run | s a transient | longest run (s) |
|---|---|---|---|---|
| model | 3 corners | 25 to 27 (trim, fit points 20 ns, the check) and 9 DC sweeps, then the compiled model over the grid | about 30 | 842 |
| tuning | 3 corners | 21 to 27 (trim, then 3 temperatures x 3 controls at the corner's supply, ends at 1.62 and 1.98 V) | 25.3 to 25.8 | 691 |
| carrier | 10 (9 corner-temperatures and tt alone) | 17 to 23 (trim; search of at most 8 and 9 supply points at 12 ns, two of them 18 ns) | 19.5 to 23.8 | 485 |
| startup (deck) | 10 | 2 (40 ns each) | about 65 | 139 |
| duty (deck) | 30 mismatch samples at tt | 2 (20 ns each) | about 35 | 73 |
| range | 3 | 14 (24 ns each) | about 36 | 510 |
| noise | 3 | 5 transients and three .noise runs | | 132 |
| powerup, disabled (decks) | 3 each | 1 (40 ns; 20 ns) | 57; 33 | 57; 33 |
| stability, vtoi_sweep | 3 each | an ac sweep; op and ac | 1 or less | 1 |
| bias_enable (deck) | 3 | one 400 ns transient | 5 | 5 |
| the planted faults | 2 | startup at 9 corner-temperatures; the model bench at 3 corners | | 827 in all |

The `spec` check took 1943 s and the faults 827 s: 46 minutes for `signoff
run signoff/lugsail_ring.toml`, and 283 minutes of CPU (`time`'s user
figure): over the 30 minutes CI aims at. The carrier
bench's finer supply steps add three to four transients a run, and its own
transients run 12 ns in place of 16 (17 to 23 transients, longest run 485 s;
14 to 19, longest 250 s, in the run of 2026-12-25).
`signoff run signoff/ring_core.toml` takes about a minute.

## What is not here yet

- VP settles 44 to 252 ns after enable against its 4 ns budget
  (`bias_vp_settle`, pending, doc/failures.md note 80): the ring starts in
  3 ns, but its frequency keeps moving until VP settles.
- A linear tuning curve (`kvco_linearity_high`, `_low`, pending, note 92):
  the loads conduct only over the top third of vtoi's current.
- The quiet tuning path (design review SR-3): both filters of NB and the
  lower-noise vtoi were tried and not landed (notes 82 to 84); the
  phase-noise estimate stays set by the bias lines (-64.6 dBc/Hz worst,
  stretch row).
- Layout of the bias blocks and the buffer: only `ring_core` is drawn; the
  wires between the blocks are estimated in `circuit/lugsail_ring.spice`.
  The locked limits files of the drawn tailbias, vtoi, outbuf and whole IP
  (`signoff/*.limits.toml`) are copied in; their configurations come with
  their layouts.
- ff devices with high resistors and capacitors, cold (a crossing): the
  part trimmed at 27 C does not reach 2.45 GHz at -40 C (2400.5 MHz at
  1.2 V, 1.62 V) and the ring swings 0.472 Vpp; listed, not mended
  (doc/crossings.md, doc/failures.md note 97).
- CI time: the sign-off run took 46 minutes on 2026-12-26 (Timing), over
  the 30 minutes aimed at.
- Logic: none is needed (EN and B2..B0 drive transistor switches directly; the
  trim is a bench procedure), so no logic configuration, reset test or
  OpenROAD flow applies.
