# Review table

The project's own record of the plan's review findings (the design review of
the plan, DR-1 to DR-8) and of the second review's cases (issue 4), each with
the test or run that shows it handled and what that run showed. Runs are
`signoff run signoff/lugsail_ring.toml` (all corners) or `signoff sim
signoff/lugsail_ring.toml BENCH --corner C`; every figure here is from the
schematic (no layout is drawn yet), at the worst corner, sign-off run made by `.ci/run` on a clean clone on 2026-12-25 (the README's results table comes from the same run).

| finding | what was done | shown by | result |
|---|---|---|---|
| DR-1 bias collapses at enable | the IREF pin feeds the reference whose gate node NB never moves with EN; EN acts only through NC (pulled to VSS) and IOFS; NC has its own 40 uA branch with an enable boost | `startup` at every corner with the 1 pF IREF fixture; `benches/bias_enable.sp` (tailbias EN step, a dev deck) | met for the bias the ring needs: NC settles in 2.11 ns and IOFS in 2.60 ns worst (bias_enable, limits 3 ns), start-up 3.12 ns worst (startup, ss -40 C); VP settles in 19.1 ns against its 4 ns budget (missed, pending `bias_vp_settle`) |
| DR-2 swing floor and stage gain | I*R about 1.1 V at the slow end of tt (28 tail units, 2.0 kOhm loads); pair nfet_01v8_lvt W = 16, gm/ID 11.4 at ff 85 C (sizing gmid table), gain 2.5 at I*R 0.44 V, written beside the pair | `tuning.ring_swing_vpp` at every corner | met: ring swing 0.541 Vpp worst (ff, against 0.5) |
| DR-3 unequal band steps | s = Cu/C0 taken at code 0 to 1; the plan's inequality evaluated with measured TR, d and s | `plan` (span, step) and `tuning` (TR, d), README "Frequency plan, measured" | missed as an inequality: met at ff (1.130 against 1.129), missed at tt (1.128 against 1.146) and ss (1.115 against 1.162); the tuning rows it guards are met (f_lo_mhz 2237.9 MHz worst at tt, f_hi_mhz 2572.8 MHz worst at ff) |
| DR-4 trim off centre | the trim takes the code with the largest min(2380/f(0.4 V), f(1.2 V)/2500) at 27 C, 1.8 V, by a bounded search of at most 4 codes (tools/trim.py; tests/test_trim.py compares it with brute force) | `tuning` and `carrier`, which print each probe and the chosen band | met: bands tt 2, ss 0, ff 6, each from at most 4 probes; tests/test_trim.py passes |
| DR-5 output buffer current | outbuf budgeted at 1.6 mA, no biased dummies on stages 1 and 2 (ring_core has none) | `startup.idd_ma` at tt, codes 0 and 7, 1.2 V | met: 3.55 mA at tt, 1.2 V, code 0 (limit 4.0 mA) |
| DR-6 planted buffer fault not caught | the planted fault returns one converter self-bias resistor to VSS (tests/faults/outbuf_selfbias_to_vss.patch) | its `[[fault]]` entry on the startup row, in `signoff run` | met: caught, the startup row reads 40 ns at all 9 corner-temperatures |
| DR-7 start-up with no settled final amplitude | 40 ns start-up run, EN at 1 ns, final amplitude the mean over the last 10 ns; a run that never holds 90% prints 40 | tests/test_measure.py (truncated and still-growing waveforms), `startup` at every corner | met: the tests pass; start-up 3.12 ns worst (limit 20 ns) |
| DR-8 CI time | only `tuning` and `carrier` trim; `startup` and `duty` run untrimmed at codes 0 and 7; every search bounded by count | README timing table, CI log total | met: about 13 minutes for `signoff run` (spec 656 s, fault 97 s); the whole `.ci/run` on a clean clone took 803 s |
| issue 4, case 1: tuning checked only at the easy supply end | `tuning` holds the 1.8 V, 27 C trim and runs both control ends at 1.62 and 1.98 V at every process corner and temperature; f_lo_mhz and f_hi_mhz are the worst over all of them | `tuning` at tt, ss, ff | fixed: f_lo_mhz 2237.9 MHz worst (tt, limit 2380), f_hi_mhz 2572.8 MHz worst (ff, limit 2500), over both supplies at every corner and temperature |
| issue 4, case 2: start-up passes when the VCO never starts | `startup_time` requires sustained rail-to-rail oscillation of both sides in the last 10 ns, else the run's length (40) | tests/test_measure.py (static output, one side stuck, still growing); the planted outbuf fault, whose output never toggles, prints 40 | already handled: the tests pass, and the planted fault's static output prints 40 and fails the row at every corner |
