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

This is the drawn-core landing: every block exists as transistors, the ring
core is drawn (`layout/ring_core.py`), checked on its own (Magic and KLayout
DRC, netgen LVS, Magic extraction: `signoff/ring_core.toml`), and every bench
of the whole IP runs the core's extracted netlist with the schematic bias
blocks and buffer. The behavioural model does not exist yet; it stands in
`signoff/pending`.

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
signoff/lugsail_ring.toml` made on this tree on 2026-12-25 (ngspice-45,
sky130A; corners tt 1.80 V 27 C, ss 1.62 V -40 C with res and cap high, ff
1.98 V 85 C with res and cap low, each bench at -40, 27 and 85 C where its row
asks). In that run every bench of the whole IP (tuning, carrier, startup,
duty, range, noise, powerup, disabled) simulates the **extracted** `ring_core`
(Magic, from the drawn core) with the pair's p-well junction beside it and
the schematic tailbias, vtoi and outbuf; bias_enable, vtoi_sweep and
stability hold no ring_core and are schematic only. The rows the
specification judges on the extracted core (tuning, pushing, drift) are so
judged here. The table is printed from that run's report by
`tools/results_table.py`; each line is the row's worst figure and where it
was met. Its verdict is SIGNOFF OPEN: what fails stands in
`signoff/pending`.

Main function at typical: band code 2 from the 27 C trim, 2.450 GHz at
VCTRL = 0.670 V, supply current 3.88 mA (1.2 V control, code 0, the most).
The trim picks code 1 at ss and code 5 at ff.

| row | result | worst figure, limit, corner (sign-off run 2026-12-25) |
|---|---|---|
| `main_typical` | pass | 0.6697 V (at least 0.4, at most 1.2) at tt |
| `main_corners` | pass | 0.6544 V (at least 0.4, at most 1.2) at tt temp=-40; 9 values from 0.6544 to 0.8874 |
| `tuning_low` | pass | 2337.5 MHz (at most 2380) at tt; 3 values from 2176.7 to 2337.5 |
| `tuning_high` | pass | 2537.26 MHz (at least 2500) at ss; 3 values from 2537.3 to 2679.3 |
| `pushing` | pass | 113.49 MHz/V (at most 120) at ss temp=85; 9 values from 10.14 to 113.49 |
| `temp_drift` | pass | 6.991 % (at most 8) at ss; 3 values from 2.251 to 6.991 |
| `ring_swing` | pass | 0.5281 V (at least 0.5) at ss; 3 values from 0.5281 to 0.5372 |
| `out_low` | pass | -0.637 % (at most 10) at ss; 3 values from -1.208 to -0.637 |
| `out_high` | pass | 99.223 % (at least 90) at ss; 3 values from 99.223 to 102.83 |
| `duty_low` | pass | 49.629 % (at least 45) at ss; 3 values from 49.629 to 50.698 |
| `duty_high` | pass | 51.804 % (at most 55) at ss; 3 values from 51.304 to 51.804 |
| `duty_mismatch_low` | pass | 48.741 % (at least 45) at tt sample 29; 30 values from 48.741 to 50.932 |
| `duty_mismatch_high` | pass | 52.453 % (at most 55) at tt sample 29; 30 values from 50.283 to 52.453 |
| `startup` | pass | 2.937 ns (at most 20) at ss temp=-40; 18 values from 1.302 to 2.937 |
| `supply_current` | pass | 3.884 mA (at most 4) at tt; 2 values from 3.2427 to 3.884 |
| `buffer_stability` | pass | 0.07761 dB (at most 1) at tt; 3 values from 0.07034 to 0.07761 |
| `model_agreement` | fail | there is no [[bench]] named model yet |
| `bias_nc_settle` | pass | 2.15982 ns (at most 3) at ss; 3 values from 1.656 to 2.1598 |
| `bias_iofs_settle` | pass | 2.67651 ns (at most 3) at ss; 3 values from 1.9918 to 2.6765 |
| `bias_vp_settle` | fail | 22.17 ns (at most 4) at ff; 3 values from 17.293 to 22.17, 3 outside |
| `vtoi_bandwidth` | pass | 52.8441 MHz (at least 50) at ss; 3 values from 52.844 to 62.167 |
| `control_range_oscillates` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| `control_range_monotonic` | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| `powerup_enable_tied` | pass | 5.338 ns (at most 20) at ss; 3 values from 3.742 to 5.338 |
| `disabled_current` | pass | 7.452 uA (at most 10) at ff; 3 values from 2.75 to 7.452 |
| `disabled_outputs_low` | pass | 0.005 % (at most 10) at ff; 3 values from 0 to 0.005 |
| `pushing_stretch` (stretch) | printed | 113.49 MHz/V (at most 50) at ss temp=85; 9 values from 10.14 to 113.49, 6 outside |
| `phase_noise` (stretch) | printed | -65.23 dBc/Hz (at most -90) at ff; 3 values from -66.57 to -65.23, 3 outside |
| fault `outbuf_selfbias_to_vss` | pass | caught by spec:startup: 40 ns (at most 20) at tt temp=-40; 9 values from 40 to 40, 9 outside |

Margins of the tightest rows (extracted core): `pushing` 113.5 MHz/V at ss,
85 C (6.5 under 120); `supply_current` 3.884 mA (0.12 under 4.0);
`ring_swing` 0.528 V at ss (0.028 over 0.5); `tuning_high` 2537.3 MHz at ss
(37 over 2500); `tuning_low` 2337.5 MHz at tt (42.5 under 2380);
`temp_drift` 6.99 % at ss (1.0 under 8).

The core alone (`signoff run signoff/ring_core.toml`, same day): DRC clean
in Magic and KLayout, LVS match (90 devices, 13 ports), 456 fF of wiring
extracted, `core_swing` 0.552 V worst (ff; 0.552 to 0.683 over tt, ss, ff,
row 0.5 V; the core on a bias fixture of kit devices, codes 0 and 7), the
planted layout fault caught by LVS (XD2/XR2 L=3.09 in the schematic, 2.6 in
the layout); SIGNOFF PASS. The crossed corners are
in [doc/crossings.md](doc/crossings.md). The phase-noise figure is an
estimate from `.noise` on the delay cell (the noise bench says so), not a
periodic-noise analysis.

![Tuning curves at tt](doc/tuning_tt.png)

Tuning curves at tt, 1.8 V, 27 C, every band code, VCTRL 0 to VDD (extracted
core; `make curves`, the `curves` bench, 72 transients, 2026-12-25, with the
2 ps largest step the benches used before the sign-off run; plotted by
`make plots`, doc/plots.py). Above about 1.1 V the fast-end clamp holds I_v,
so f flattens; the specification's control range is shaded.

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
  pushing is at most 113.5 MHz/V over every corner and temperature
  (carrier, extracted core) against 120; on VSS the review's trial run read
  130.1 MHz/V at ss, -40 C.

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
- `make curves` and `make plots`: the tuning curves at tt and their plot.
- `make crossings`: the blocks' shortest benches at the four crossed corners,
  once, outside CI (`benches/crossings.toml`; results in
  [doc/crossings.md](doc/crossings.md)).
- `.ci/run`: installs what it uses and calls `make test`.

Tools of the machine, not installed by the project: `signoff`, ngspice-45
with libngspice, Magic, netgen, KLayout, and the SKY130 kit at
`$PDK_ROOT/sky130A`. The layout script needs gdstk and the plots
matplotlib, both in `requirements.txt`.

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
(`make plan` on this tree, 2026-12-25: 27 C, 1.8 V, VCTRL 0.8 V, untrimmed);
TR, d and pushing from the sign-off run's `tuning` and `carrier` benches (TR
the worst over temperature and supply at the trimmed code; d at each end at
the corner's supply). The table is printed by `tools/plan_table.py` from
those logs.

f_ff / f_ss at code 4 (27 C, 1.8 V, 0.8 V) = 1.532; the span must be >= 1.05 x that = 1.608

| corner | f code 4 (MHz) | span | s (%) | TR worst (%) | d at 0.4 V (%) | d at 1.2 V (%) | pushing (MHz/V) | (1+TR)(1-d)/(1+d) | (2.50/2.38)(1+s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2177.2 | 1.817 | 10.0 | 17.6 | 3.3 | 2.6 | 73 | 1.101 | 1.155 |
| ss | 1791.5 | 1.953 | 11.6 | 22.0 | 6.2 | 3.8 | 113 | 1.078 | 1.173 |
| ff | 2744.0 | 1.686 | 8.4 | 15.6 | 2.5 | 1.5 | 33 | 1.100 | 1.138 |

What the numbers say:
- The span meets 1.05 f_ff/f_ss = 1.608 at every corner (1.686 at ff, the
  least), and the trim lands inside the bank with a code to spare at both
  ends: tt code 2, ss code 1, ff code 5.
- The inequality is not met at any corner (tt 1.101 against 1.155, ss 1.078
  against 1.173, ff 1.100 against 1.138). The tuning rows are met all the
  same (f_lo_mhz worst 2337.5 MHz at tt, f_hi_mhz worst 2537.3 MHz at ss),
  because the inequality charges d both ways at both ends, while the
  measured drift moves both ends the same way and the trim centres the band
  on it.
- Chosen from it: C0 = a fixed 2.5 x 2.5 um MIM (12.5 fF) a node plus the
  drawn wiring (17.0 to 17.7 fF), the pair, load and switch capacitance; Cu
  = one 2.5 x 2.5 um MIM (12.5 fF) a bit unit, bits 1:2:4 (band_bank); s =
  Cu/C0 = 10.0 % at tt, 11.6 % at ss, 8.4 % at ff. Kvco 546 MHz/V at tt (490
  at ff, 635 at ss: the mean slope from 0.4 to 1.2 V at 27 C, `tuning`
  kvco_mhz_v, sign-off run), above the specification's 450 MHz/V
  first guess, as the plan expected.

## Timing

Seconds from the sign-off run of 2026-12-25 (8 cores, one ngspice thread a
run, the extracted core in every bench of the IP). Transients are 16 ns
unless said; the bench logs print their own counts and times where they
loop. The largest time step is 5 ps (benches/vco.py says why).

| bench | runs in `signoff run` | transients a run | s a transient | longest run (s) |
|---|---|---|---|---|
| tuning | 3 corners | 21 to 27 (trim, then 3 temperatures x 3 controls at the corner's supply, ends at 1.62 and 1.98 V) | 12.9 on average | 344 |
| carrier | 10 (9 corner-temperatures and tt alone) | 14 to 19 (trim, search of at most 8, 5 supplies) | 13.3 on average | 251 |
| startup | 10 | 2 (40 ns each) | 29 on average | 65 |
| duty | 30 mismatch samples at tt | 2 (20 ns each) | about 20 | 43 |
| range | 3 | 14 (24 ns each) | about 17 | 242 |
| noise | 3 | 4 transients and one .noise | | 60 |
| powerup | 3 | 1 (40 ns) | about 28 | 28 |
| disabled | 3 | 1 (20 ns) | about 15 | 15 |
| stability, bias_enable, vtoi_sweep | 3 each | an ac sweep; one 24 ns transient; op and ac | 1 or less | 1 |
| the planted fault (startup row at 9 corner-temperatures) | 1 | 2 a corner | | 123 in all |

The `spec` check took 849 s and the fault 123 s: 973 s for `signoff run
signoff/lugsail_ring.toml`. `signoff run signoff/ring_core.toml` took about
45 s (DRC 6 s, LVS and extraction 1 s each, its bench 34 s, its fault 2 s).
The whole `.ci/run` on a clean clone of this tree with an empty HOME took
1004 s on 2026-12-25 (pip install, the layout, 46 tests in 0.3 s, `signoff
run signoff/lugsail_ring.toml` with spec 856 s and the fault 113 s, then
`signoff run signoff/ring_core.toml`), inside the 30 minutes CI aims at; its
results table is the same as the sign-off run's above, figure for figure
(an earlier clean-clone run of the same circuits took 963 s).

## What is not here yet

- The behavioural model (`model/lugsail_ring.va`), its bench and the
  `model_agreement` row; the model's planted fault.
- The quiet tuning path (design review SR-3): the phase-noise estimate is
  set by the bias lines, and VP settles slowly after enable
  (`bias_vp_settle`, pending).
- Layout of the bias blocks and the buffer: only `ring_core` is drawn; the
  wires between the blocks are estimated in `circuit/lugsail_ring.spice`.
- Logic: none is needed (EN and B2..B0 drive transistor switches directly; the
  trim is a bench procedure), so no logic configuration, reset test or
  OpenROAD flow applies.
