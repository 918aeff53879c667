# Review table

The project's own record of the plan's review findings (the design review of
the plan, DR-1 to DR-8) and of the second review's cases (issue 4), each with
the test or run that shows it handled and what that run showed. Runs are
`signoff run signoff/lugsail_ring.toml` (all corners) or `signoff sim
signoff/lugsail_ring.toml BENCH --corner C`; every figure here is from the
schematic (no layout is drawn yet), at the worst corner, run of RUN_DATE.

| finding | what was done | shown by | result |
|---|---|---|---|
| DR-1 bias collapses at enable | the IREF pin feeds the reference whose gate node NB never moves with EN; EN acts only through NC (pulled to VSS) and IOFS; NC has its own 40 uA branch with an enable boost | `startup` at every corner with the 1 pF IREF fixture; `benches/bias_enable.sp` (tailbias EN step, a dev deck) | DR1_RESULT |
| DR-2 swing floor and stage gain | I*R 0.91 V at the slow end of tt; pair W = 16 for gm/ID 10.25 at ff 85 C (sizing gmid table), gain 2.5 at I*R 0.49 V, written beside the pair | `tuning.ring_swing_vpp` at every corner | DR2_RESULT |
| DR-3 unequal band steps | s = Cu/C0 taken at code 0 to 1; the plan's inequality evaluated with measured TR, d and s | `plan` (span, step) and `tuning` (TR, d), README "Frequency plan, measured" | DR3_RESULT |
| DR-4 trim off centre | the trim takes the code with the largest min(2380/f(0.4 V), f(1.2 V)/2500) at 27 C, 1.8 V, by a bounded search of at most 4 codes (tools/trim.py; tests/test_trim.py compares it with brute force) | `tuning` and `carrier`, which print each probe and the chosen band | DR4_RESULT |
| DR-5 output buffer current | outbuf budgeted at 1.6 mA, no biased dummies on stages 1 and 2 (ring_core has none) | `startup.idd_ma` at tt, codes 0 and 7, 1.2 V | DR5_RESULT |
| DR-6 planted buffer fault not caught | the planted fault returns one converter self-bias resistor to VSS (tests/faults/outbuf_selfbias_to_vss.patch) | its `[[fault]]` entry on the startup row, in `signoff run` | DR6_RESULT |
| DR-7 start-up with no settled final amplitude | 40 ns start-up run, EN at 1 ns, final amplitude the mean over the last 10 ns; a run that never holds 90% prints 40 | tests/test_measure.py (truncated and still-growing waveforms), `startup` at every corner | DR7_RESULT |
| DR-8 CI time | only `tuning` and `carrier` trim; `startup` and `duty` run untrimmed at codes 0 and 7; every search bounded by count | README timing table, CI log total | DR8_RESULT |
| issue 4, case 1: tuning checked only at the easy supply end | `tuning` holds the 1.8 V, 27 C trim and runs both control ends at 1.62 and 1.98 V at every process corner and temperature; f_lo_mhz and f_hi_mhz are the worst over all of them | `tuning` at tt, ss, ff | C1_RESULT |
| issue 4, case 2: start-up passes when the VCO never starts | `startup_time` requires sustained rail-to-rail oscillation of both sides in the last 10 ns, else the run's length (40) | tests/test_measure.py (static output, one side stuck, still growing); the planted outbuf fault, whose output never toggles, prints 40 | C2_RESULT |
