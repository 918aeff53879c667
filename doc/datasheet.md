# lugsail-ring datasheet

Engineering notes for the designer who places this IP. Every figure names the
run that made it and says where it comes from: **extracted** (the drawn
`ring_core`, extracted by Magic, with the schematic tailbias, vtoi and outbuf
around it), **schematic** (a bench that holds no ring_core), or **model**
(the behavioural model, fitted at the corner). Runs are `signoff run
signoff/lugsail_ring.toml` (the sign-off run, every corner) and the make
targets named beside a figure; all are ngspice-45 on the sky130A kit.

## What it is

A 2.45 GHz three-stage fully differential CML ring VCO on SKY130 (1.8 V
devices) for a single-chip Doppler motion sensor in the 2.400 to 2.4835 GHz
band. Each delay cell is a source-coupled pair on a cascoded tail current with
resistive loads: res_high_po in parallel with a triode pfet whose gate VP is
set by `vtoi` as a VDD-referenced voltage, so the loads' conductance follows
the control current and not VDD. That is the point of the design: low supply
pushing. A 3-bit switched-MIM bank on every ring node sets the band; a CML
amplifier and a self-biased CML-to-CMOS converter drive the outputs rail to
rail into the transmitter's driver stage.

Blocks (one SPICE subcircuit a file in `circuit/`): `tailbias` (NB, NC and
IOFS from IREF), `vtoi` (VCTRL to VP), `ring_core` (three delay cells and
their band banks; drawn), `outbuf`; `lugsail_ring` wires them.

## Ports

| port | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCTRL | in | 0.4 to 1.2 V from the PLL loop filter (gate input only); f rises with VCTRL over the whole 0 to VDD range |
| IREF | in | 20 uA sunk into the IP (a diode-connected NMOS reference); must flow whenever VDD is up, and must have settled before EN rises |
| EN | in | CMOS level; low: every branch off, OUTP = OUTN = 0 |
| B2 B1 B0 | in | static band code, CMOS level, B2 the MSB; code 0 = least capacitance = fastest |
| OUTP, OUTN | out | complementary rail-to-rail 2.45 GHz into the driver-stage input (a sized transistor pair plus 50 fF a side) |

## Operating conditions

VDD 1.62 to 1.98 V; junction temperature -40 to 85 C; process tt, ss and ff
with the kit's res and cap corners (ss with high, ff with low); VCTRL through
the loop filter's 10 kOhm with 10 pF; EN and B2..B0 through 1 kOhm, 100 ps
edges. IREF 20 uA with 1 MOhm and 1 pF to VSS. The pushing figures assume a
reference current that does not follow VDD. A reference fed from VDD adds its
own pushing, which the figures leave out. These are the benches' fixtures
(benches/fixture.spice).

## The trim rule

At 27 C and 1.8 V, for the part's process, choose the band code with the
largest min(2380 MHz / f(0.4 V), f(1.2 V) / 2500 MHz), then hold it at every
supply and temperature. The codes are monotonic, so a search of at most four
codes (eight frequency measurements) finds it (`tools/trim.py`). The sign-off
run's trims: tt code 2, ss code 1, ff code 5.

## No logic

The IP needs no logic: EN and B2..B0 drive transistor switches and two local
inverters inside the blocks directly, and the band trim is a test-time
procedure run once per part, whose code the product then holds on B2..B0. So
no logic configuration, reset test or digital flow applies.

## Figures

Every row of the sign-off configuration, with its worst figure over the three
corners (tt 1.80 V 27 C; ss 1.62 V -40 C, res and cap high; ff 1.98 V 85 C,
res and cap low; and -40, 27 and 85 C at each where the row asks), from the
sign-off run of 2026-12-26 on this tree. The table is printed by
`python3 tools/results_table.py "sign-off run 2026-12-26" --source` from that
run's report; "from" says where each figure comes from. A fail stands in
`signoff/pending` with its reason and attempts.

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

Main function at typical: band code 2 from the 27 C trim, 2.450 GHz at VCTRL = 0.677 V (carrier, extracted core); the trim picks code 1 at ss and code 5 at ff.

Supply pushing is a slope, taken wherever it is largest: with the control
set for 2.450 GHz at 1.8 V and held, the largest frequency change over
supply points 20 mV apart from 1.62 to 1.72 V and 80 to 90 mV apart up to
1.98 V (carrier). It is steepest at the low end, hot and slow, where the
tails' cascode has the least Vds: 111.85 MHz/V at ss, 85 C, from 1.62 to
1.64 V (sign-off run, extracted core).

## Supply current and area

- Supply current: 3.758 mA at tt, 1.8 V, 27 C, VCTRL 1.2 V, code 0 (the most; 3.117 mA at code 7), the mean over whole output periods from 30 to 40 ns after EN (startup, extracted core; row 4.0 mA). VP is still settling then (below).
- Disabled (EN low, VCTRL 1.2 V): 7.45 uA worst (ff, 85 C; row 10 uA), outputs at 0.005 % of VDD (disabled, extracted core).
- Area: the drawn core `ring_core` is 95.05 x 40.17 um = 3818 um2
  (`ring_core.area_um2` 3817.7, `signoff run signoff/ring_core.toml` in the clean-clone CI run, 2026-12-25; drawn layout), under
  the 5000 um2 the plan allows. tailbias, vtoi and outbuf are not drawn yet.

## Enable and start-up

EN rising starts the ring within 3.19 ns at every corner and
temperature (startup row, 90 % of the final output amplitude, VCTRL 1.2 V,
codes 0 and 7, extracted core), and, with IREF already flowing when VDD
rises, a power-up with EN tied high within 5.52 ns (powerup). With IREF
rising together with VDD it fails to start within 20 ns. Every start-up
figure assumes IREF has flowed, steady, since before EN rose; EN raised
shortly after IREF is first applied fails to start within 20 ns.

The bias settles later: NC and the IOFS current within 2 % in 2.52 and
2.32 ns, but VP only in 44.4 (ff) to 252.4 (ss) ns (bias_enable, schematic,
400 ns run), so the ring's frequency keeps moving for that long after every
enable: allow 260 ns at ss (at the slow end, VCTRL 0.4 V, where VP is slowest) before a frequency is trusted (the row
`bias_vp_settle`, 4 ns, is unmet and pending; doc/failures.md note 80).

![Start-up at tt](startup.png)

OUTP, OUTN and EN at tt, 27 C, code 7, VCTRL 1.2 V (the startup bench's
waveform in the sign-off run, extracted core), drawn by `make plots`.

## Tuning

![Tuning curves at tt, ss and ff](tuning.png)

Lines: the model at each corner's supply and temperature (the model bench of
the sign-off run). Points: the whole IP's transistors (extracted core,
`make curves`, 72 transients a corner, 2026-12-26). The thick line is the
trimmed band. The curve is flat below about 0.6 V, where the loads' triode
device does not yet conduct, and above about 1.1 V, where vtoi's clamp holds
its current; within 0.4 to 1.2 V the trimmed band covers 2.38 to 2.50 GHz at
every corner, temperature and supply (the tuning rows on transistors; the
grid rows on the model).

![Kvco against VCTRL](kvco.png)

The local Kvco at the trimmed band (model line; transistor points are
differences of the curves bench's VDD/8 steps). The mean slope over 0.45 to 1.15 V at the corner's supply and temperature is 613.0 / 643.3 / 539.7 MHz/V at tt / ss / ff (model); the largest local Kvco is 2.38 to 2.59 times the mean and the smallest 0.023 to 0.120 of it over the grid, a ratio of largest to smallest of 20.6 / 113.5 / 28.1. The rows
`kvco_linearity_high` and `kvco_linearity_low` hold the local Kvco within a
factor of 2 of the mean slope over 0.45 to 1.15 V: unmet (doc/failures.md
note 92).

## The model

`model/lugsail_ring.va` (Verilog-A, OpenVAF): `fout` in volts = f in GHz,
from VCTRL, the band code (V(code) = code), VDD and the temperature. Its
equations, block by block:

    vtoi:   I_f  = I_fc(T) s / (1 + s),  s = exp((VCTRL - V_f(T)) / (n_f phi_t))
            I_l  = G_s(T) v_sm ln(1 + exp((VCTRL - V_n(T)) / v_sm))
            I_v  = (I_f + I_l / (1 + (I_l / I_cl(T))^4)^(1/4)) (1 + lam (VDD - 1.8))
    diode:  Vsg  = V_tp(T) + 2 n_p phi_t ln(exp(sqrt(I_v / I_sp(T))) - 1) + r_th I_v
    load:   V_ov = 2 n_p phi_t ln(1 + exp((Vsg - V_tp(T) - V_dl(VDD, T)) / (2 n_p phi_t)))
            G    = 1 / R_p(T) + beta_l(T) V_ov^a_l
    node:   C    = C0 + code Cu
    ring:   f    = G / (2 N ln2 C) (1 + k_v(T) (VDD - 1.8)),  N = 3

The model bench fits it at each corner from that corner's block simulations
(vtoi DC sweeps; transients of the whole IP on the extracted core) and
checks it against the transistors at a point it was not fitted on: 0.8 V,
the trimmed band, the corner's supply and temperature.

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

The model carries what is too long for transistors in CI: the whole grid
(every code, VCTRL 0 to VDD in 10 mV, -40 to 85 C in seven steps, 1.62 to
1.98 V in five), from which come the grid tuning rows and the Kvco rows
above. Below about 0.3 V of control it runs 2 to 3 % high: vtoi's laws are
fitted where the diode carries more than 1 uA (doc/failures.md note 86).

## Phase noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an ESTIMATE: the delay cell's own noise from
`.noise` taken as jitter, and the bias lines' noise at 1 MHz taken as
frequency modulation through the measured Kvco and df/dIREF (benches/noise.py
says what it leaves out). At 1 MHz offset, from the sign-off run's noise
bench (VCTRL 0.8 V, code 2, the corner's supply and temperature, extracted
loads):

| corner | cell's own (dBc/Hz) | VP part | NB part | total | local Kvco at 0.8 V (MHz/V) |
|---|---|---|---|---|---|
| tt | -87.22 | -67.76 | -72.01 | -66.34 | 1064.3 |
| ss | -88.18 | -68.33 | -67.07 | -64.63 | 1146.9 |
| ff | -85.63 | -66.31 | -71.17 | -65.04 | 1057.4 |

The bias lines set the total at every corner, about 20 dB above the cell's
own: VP's part (vtoi's noise through the loads) at tt and ff. At ss NB's
part reads the larger, but it rests on a weak measurement: K_I = df/dIREF
comes from two transients 2 uA apart (2.0 MHz of change on 1950 MHz), and
dNB/dIREF reads 0.07 kOhm at ss against 1.09 and 1.88 kOhm at tt and ff
(sign-off run; doc/failures.md note 93). The stretch row (-90 dBc/Hz) is printed and
gates nothing. Attempts to quiet the bias lines are in doc/failures.md
(notes 82 to 84).

## Open items

`signoff/pending` lists what is unmet, each with its reason and attempts:
`bias_vp_settle` (VP 44.4 to 252.4 ns against 4; three attempts and the
analysis in doc/failures.md note 80), `kvco_linearity_high` and
`kvco_linearity_low` (model; note 92), and at the crossed corners
`bias_vp_settle`, `bias_iofs_settle` (ss_hv_cold, ss_rc_low_hot and
ff_lv_hot), `startup` at ss_rc_low and ss_rc_low_hot, code 0, and, at ff
devices with high resistors and capacitors at -40 C, `tuning_high`,
`ring_swing` and `main_corners`: there the part trimmed at 27 C does not
reach 2.45 GHz (2400.5 MHz at 1.2 V and 1.62 V) and the ring swings 0.472
Vpp (doc/crossings.md; doc/failures.md note 97).
