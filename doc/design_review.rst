Design review table
===================

The project's record of each finding of the design review ("lugsail-ring:
design review of the plan", DR-1 to DR-8, its second part, "Review of the
schematic landing", SR-1 to SR-6, and of its third part, "Review of the
drawn and modelled landing", the findings handled so far, TR-1 and TR-4),
of the two cases found after the schematic landing (C-1, C-2), of the three
found in the model landing (C-3 to C-5) and of one found at the crossings
(C-6): the failing case, its severity, the fix or the reason for none, and
the test or run that covers it, with what that run showed. Runs are
``signoff run signoff/NAME.toml`` (every corner) or ``signoff sim
signoff/NAME.toml BENCH --corner C`` (one bench, one corner). Each figure
says whether it comes from the schematic, the extracted core or the model.
"The sign-off run" is the last ``signoff run signoff/lugsail_ring.toml`` on
this tree (README, Results).

Severity: *high* fails a locked row; *medium* leaves a row met by a thin
margin, or a check that could pass a broken circuit; *low* a record or a
repair.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 26 32

   * - finding
     - failing case
     - severity
     - fix, or why none
     - covered by, and result
   * - DR-1
     - bias collapses at enable
     - high
     - the IREF pin feeds a reference whose gate node NB never moves with EN; EN acts only through NC (pulled to VSS) and IOFS; NC has its own 40 uA branch with an enable boost
     - ``startup`` at every corner with the 1 pF IREF fixture; ``bias_enable`` (tailbias and vtoi, EN step, 400 ns run since C-3). Sign-off run: NC settles in 2.52 ns and IOFS in 2.32 ns worst (limits 3 ns; tailbias's held nbf and IOFS switch, doc/failures.md note 81), start-up 3.19 ns worst; VP settles in 252.4 ns worst (ss) against its 4 ns budget: unmet, pending ``bias_vp_settle`` (note 80)
   * - DR-2
     - swing floor and stage gain too low
     - high
     - I*R about 1.1 V at the slow end of tt (28 tail units, 2.0 kOhm loads); pair nfet_01v8_lvt W = 16, gm/ID 11.4 at ff 85 C (sizing gmid table), written beside the pair
     - ``tuning.ring_swing_vpp`` at every corner. Sign-off run, extracted core: 0.5266 Vpp worst (ss) against 0.5; met
   * - DR-3
     - band steps unequal (the plan's inequality)
     - medium
     - s = Cu/C0 taken at code 0 to 1; the plan's inequality evaluated with measured TR, d and s (README, frequency plan); the tuning rows it guards are judged directly
     - ``plan`` and ``tuning``, README "Frequency plan, measured". Extracted core: the span meets 1.05 f_ff/f_ss at every corner (1.686 to 1.952 against 1.605); the inequality itself is met at no corner (tt 1.096 against 1.155, ss 1.113 against 1.172, ff 1.096 against 1.138); the tuning rows it guards are met (f_lo_mhz 2336.7 MHz worst at tt, f_hi_mhz 2535.5 MHz worst at ss)
   * - DR-4
     - trim off centre
     - medium
     - the trim takes the code with the largest min(2380/f(0.4 V), f(1.2 V)/2500) at 27 C, 1.8 V, by a bounded search of at most 4 codes (tools/trim.py)
     - ``tuning`` and ``carrier`` print each probe and the chosen band; tests/test_trim.py compares the search with brute force. Sign-off run: bands tt 2, ss 1, ff 5, a code to spare at both ends; the tests pass
   * - DR-5
     - output buffer current short
     - medium
     - outbuf budgeted at 1.6 mA, no biased dummies on stages 1 and 2
     - ``startup.idd_ma`` at tt, codes 0 and 7, 1.2 V. Sign-off run, extracted core: 3.758 mA at tt, code 0 (limit 4.0 mA); met, with 0.24 mA left
   * - DR-6
     - planted buffer fault would not be caught
     - medium
     - the planted fault returns one converter self-bias resistor to VSS (tests/faults/outbuf_selfbias_to_vss.patch), aimed at the startup row
     - its ``[[fault]]`` on the startup row in ``signoff run signoff/lugsail_ring.toml`` (patch remade against the low-Vt converter). Caught: the startup row reads 40 ns at all 9 corner-temperatures
   * - DR-7
     - start-up has no settled final amplitude
     - medium
     - 40 ns start-up run, EN at 1 ns, final amplitude the mean over the last 10 ns; a run that never holds 90 % prints 40
     - tests/test_measure.py (truncated and still-growing waveforms) and ``startup`` at every corner. The tests pass; start-up 3.19 ns worst (limit 20 ns)
   * - DR-8
     - CI time
     - low
     - only tuning and carrier trim; startup and duty run untrimmed at codes 0 and 7; every search bounded by count
     - README timing table and the CI log. The sign-off run took 46 minutes, with the benches running about twice as slowly as in the day before's ``.ci/run`` of 1451 s (the unchanged faults: 827 s against 411 s); over the 30 minutes aimed at; open
   * - C-1
     - tuning checked only at the easy supply end
     - high
     - tuning holds the 1.8 V, 27 C trim and runs both control ends at 1.62 and 1.98 V at every corner and temperature; f_lo_mhz and f_hi_mhz are the worst over all of them
     - ``tuning`` at tt, ss, ff. Sign-off run, extracted core: f_lo_mhz 2336.7 MHz worst (tt, limit 2380), f_hi_mhz 2535.5 MHz worst (ss, limit 2500), over both supplies at every corner and temperature; met
   * - C-2
     - start-up passes when the VCO never starts
     - high
     - startup_time requires sustained rail-to-rail oscillation of both sides in the last 10 ns, else the run's length (40)
     - tests/test_measure.py (static output, one side stuck, still growing); the planted outbuf fault, whose side-P output never toggles, prints 40 and fails the row at every corner-temperature (sign-off run); met
   * - SR-1
     - extraction pushes the slow corner off the top of its band
     - high
     - the fixed node MIM shrank from 4.2 to 2.5 um a side (12.5 fF) to make room for the drawn wiring (17 to 18 fF a node); the bank units grew to 2.5 x 2.5, 2.5 x 5.0 and 5.0 x 5.0 um against it
     - ``tuning`` and ``plan`` at every corner on the extracted core. Trims tt code 2, ss code 1, ff code 5 (a code to spare at both ends); f_hi_mhz 2535.5 MHz worst (ss) against 2500; span 1.816, 1.952, 1.686 against 1.605 (sign-off run and ``make plan``); fixed
   * - SR-2
     - the pair's isolated p-well loads the tail node
     - high
     - each tail is a port of ring_core (T1 to T3) and lugsail_ring puts the drawn well's junction on it (28.9 um2, 21.7 um a cell, circuit/pwell_junction.spice: a capacitor with the kit pw2dn formula, because the kit diode stops the transient); the body stays on the tail
     - ``carrier`` at every corner and temperature on the extracted core with the junction: pushing 111.85 MHz/V worst (ss, 85 C, 20 mV steps since TR-1) against 120; the body stays on the tail (on VSS the review's trial run read 130.1 at ss -40 C); ``signoff run signoff/ring_core.toml`` LVS matches with T1 to T3 as ports; met, margin 7.1 MHz/V
   * - SR-3
     - phase noise is set by the bias lines
     - medium
     - attempted, not landed. NB: a plain RC filter (2.7 MOhm, 10.8 pF) held the tails' enable charge (9 mV) for 30 us; a switched filter (NB on the reference for 150 ns after EN, then on the filter through a wide lvt switch and a dummy) held NB within 0.12 mV after its change-over and put NB's part 9.8 to 13 dB under the cell's own, but left NB 9 to 14 mV off 20 ns after EN, slowed IOFS and made the noise bench's operating point fragile, while VP's part stays 20 dB above NB's, so the total moved by under 0.1 dB (doc/failures.md notes 82, 83). VP: a 1:4 fold cut VP's noise by 3 to 4.7 dB and broke vtoi's current budget; the 10 dB aim needs 29 dB (note 84). The noise bench now prints each part as a figure
     - ``noise`` at every corner prints ``pn_cell_dbc_hz``, ``pn_vp_dbc_hz``, ``pn_nb_dbc_hz`` and the local Kvco. Sign-off run (estimate, extracted loads): cell / VP / NB parts -87.22 / -67.76 / -72.01 (tt), -88.18 / -68.33 / -67.07 (ss; NB part on a weak measurement, doc/failures.md note 93), -85.63 / -66.31 / -71.17 (ff) dBc/Hz; total -64.63 dBc/Hz worst against the -90 stretch row; open
   * - SR-4
     - the output figures can pass a broken buffer
     - high
     - a point whose outputs do not run at the ring's frequency within 0.5 % prints failing figures; the time-share fallback applies only to a side that never crosses VDD/2 (tools/measure.py)
     - tests/test_measure.py: a cycle-skipping (f/2) output, a glitching one, one skipped cycle, a side that never crosses VDD/2 (46 tests pass); ``tuning`` at every corner prints failing figures for such a point. Sign-off run: every tuning point's outputs at the ring's frequency; fixed
   * - SR-5
     - the slow-corner duty cycle has no room for mismatch or passives
     - medium
     - the converter's self-biased and second stages in low-Vt devices of one ratio, so the trip point sits near VDD/2 at ss (doc/failures.md, slow-corner duty cycle)
     - ``tuning`` at ss: duty 49.61 to 51.66 % (sign-off run, extracted core; the landing read 45.90 %); 30 mismatch samples at ss, codes 0 and 7, 0.8 V, once outside CI: 47.24 to 52.88 % (sigma 0.87 and 0.60 points); the crossings (doc/crossings.md): duty 48.24 to 52.18 % at ss with low passives; fixed
   * - SR-6
     - small repairs
     - low
     - the noise fixture reads the node load and the tail load from the netlists (ring_core, lugsail_ring); no file names where a requirement came from or who ran what; docs/ became doc/ with this table; requirements.txt lists gdstk and matplotlib
     - tests/test_measure.py reads both loads from the netlists (schematic and a flat extracted core); ``grep`` of the tree for the words; fixed
   * - C-3
     - the enable bench took a moving value as final
     - high
     - ``bias_enable`` ran 24 ns and took 23 to 24 ns as final while NC, IOFS and VP still moved (NC read 1.7 to 2.2 ns against an honest 2.0 to 22.1, IOFS 2.0 to 2.7 against 70 to 77, VP 17 to 22 against 43 to 255); it now runs 400 ns, takes 390 to 400 ns as final and reads 400 (a fail) when that final still moves by 0.2 % (doc/failures.md note 79); NC and IOFS then fixed in tailbias (note 81)
     - ``bias_enable`` at every corner and at the four crossings. Sign-off run: NC 2.52 ns, IOFS 2.32 ns, VP 252.4 ns worst; crossings (doc/crossings.md): IOFS 27.7 and 6.45 ns at ss_hv_cold and ff_lv_hot, pending; VP pending everywhere
   * - C-4
     - the NB filter's premise: NB moves at enable
     - medium
     - the plan held that NB never moves at enable, so an RC filter on it would cost no settling; the tails' bottoms leave triode when NC rises and bump NB by 49 to 90 mV (9 mV on a 10.8 pF filter node), so any long filter holds an error after every enable; the filter was not landed (SR-3)
     - dev runs of the filter with the tails' real loads (doc/failures.md notes 82, 83); the plain and the switched filter are recorded with their figures
   * - C-5
     - the tuning curve is flat at both ends
     - medium
     - the model shows the loads' triode device conducting only above Vsg of about 1.1 V (the top third of I_v), so f is flat below about 0.6 V and, with vtoi's clamp, above about 1.1 V; three vtoi variants screened through the model's fitted core law kept the smallest local Kvco under 0.25 of the mean (doc/failures.md note 92); a linear curve needs the loads to conduct from the slow end, a change of the drawn core's load against vtoi's diode
     - the model bench's ``kvco_max_over_mean`` and ``kvco_min_over_mean`` (rows ``kvco_linearity_high`` and ``_low``, factor 2 of the mean). Sign-off run (model): largest local Kvco 2.38 to 2.59 times the mean, smallest 0.023 to 0.120 of it (every corner, over the grid); unmet, pending
   * - TR-1
     - steeper slope hidden at 1.62 V
     - high
     - 20 mV supply steps, second-window check; wider NC diode on a resistor keeps the hot cascode's Vds
     - ``carrier``, every corner: 111.85 MHz/V worst (ss, 85 C), limit 120; met
   * - C-6
     - ff, high passives, -40 C: carrier unreachable, swing 0.472 Vpp
     - high
     - not mended: tails' current follows the resistor corner; listed at the crossing
     - ``tuning`` and ``carrier`` at ff_rc_high over temperature (doc/crossings.md); unmet, pending
   * - TR-4
     - IREF's needs at power-up and enable unstated
     - medium
     - datasheet: IREF flows whenever VDD is up and settles before EN; the power-up figure assumes it
     - datasheet, ports and enable; the IREF-pin current and a start-up with IREF switched are not printed yet; open
