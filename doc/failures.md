# Design failures

Each failure met while building lugsail-ring: what failed, its cause, its fix.
Figures name the run that made them; all are schematic simulations (ngspice-45,
sky130A combined models) unless said otherwise. Dev runs are scratch decks
outside the repository; sign-off runs are `signoff sim signoff/lugsail_ring.toml
BENCH --corner C`.

## Ring core and delay cell

1. **Load resistance too high: swing clipped, corners far apart.** First ring
   (dev sweep, ideal bias, res_high_po w=0.69 l=3.5, about 2.3 kOhm): at ss the
   differential swing reached 2.1 Vpp and the output low fell to 0.27 V, and
   f_ff/f_ss was near 1.7 at one code. Cause: I*R of 1.45 V, far above the
   0.5 to 0.85 V the plan sets, so the pair went into triode and the ring ran
   bandwidth-limited. Fix: l = 2.2 (1.43 kOhm at tt), I*R 0.91 V at the slow end.
2. **Triode loads too strong: swing collapse at the fast end.** With the
   triode load 4x the vtoi diode (W=8) and the diode at 110 uA, the ring's swing
   fell to zero at tt and ff (dev sweep, ideal bias). Cause: the load
   conductance at the fast end exceeded the poly's, so stage gain fell below
   the ring's need. Fix: W = 4 (2x the diode); the fast-end swing at tt is
   0.68 Vpp (tuning bench, tt 27 C, code 2).
3. **Band switch in a bad model bin.** An nfet_01v8 L=0.15 W=6 nf=2 (3 um
   fingers) stopped ngspice at ff 85 C: "u0 at current temperature is not
   positive" (dev ring run, ff). Cause: that finger width falls in a bin whose
   mobility goes negative at 85 C. Fix: 4.5 um fingers for every switch.
4. **Band span too small.** With 8 fF units the span f(code 0)/f(code 7) was
   1.48 against f_ff/f_ss = 1.61 at code 0, 27 C, 1.8 V (dev ring run, ideal
   bias), so ff could not be trimmed below 2.38 GHz at 0.4 V. Fix: 11.5 fF
   units (span 1.68).
5. **Supply pushing of the ring itself, 200 to 870 MHz/V.** With ideal bias
   (fixed NB, NC, I_v), the ring at code 2 moved 750 MHz/V from 1.62 to 1.80 V
   and 194 MHz/V from 1.80 to 1.98 V at tt, 867 MHz/V at ss -40 C (dev ring
   runs). With an ideal tail current it moved 11 to 20 MHz/V. Cause: the tail
   stack. The tail node rides VDD one pair Vgs under the inputs, and (a) the
   long cascode (L=0.5 W=128) put its large drain capacitance there and left
   saturation at 1.62 V, (b) the pair's body effect grew its Vt with the tail
   voltage. Fix: the pair's body on its common source (own p-well over deep
   n-well) and a short cascode (L=0.15 W=32): 28 MHz/V at tt, 100 / 61 MHz/V at
   ss -40 C (dev ring runs, ideal bias).

6. **Supply pushing of the whole IP, 103 to 266 MHz/V** (`signoff run`, carrier,
   with 1.75 kOhm loads; worst ss -40 C). A dev run of the whole IP with VP, NB
   and NC in turn held by ideal sources split the 1.62 -> 1.80 V slope: at ss
   -40 C the ring alone 160 MHz/V, vtoi 28, NB/NC 41; at tt the ring 36, vtoi
   67, NC 22; at ff 85 C the ring -16, vtoi 107. Causes: (a) vtoi's PMOS copies
   had outputs whose Vsd moved 1:1 with VDD (I_v +6.6 % over 1.62 to 1.98 V at
   tt, 0.75 V); (b) at ss -40 C, 1.62 V the regular-Vt pair (Vgs about 0.8 V)
   left the tail node at 0.37 V (0.29 V at its lowest) and MID at 0.12 V, so
   the cascode and the bottom device were both near triode; the larger loads
   (more swing) made this worse than the 61 to 100 MHz/V of note 5. Fix: the
   pair in nfet_01v8_lvt and NC 0.1 V higher (ring alone at ss -40 C: 77 MHz/V,
   same dev run), and cascoded vtoi copies (note 30): 17.5 MHz/V at tt,
   68.9 at ss -40 C, 2.4 at ff 85 C (carrier tt, ss at -40 C, ff; dev runs).
7. **NC raised with the regular pair.** NC +0.08 V with the nfet_01v8 pair
   made the ring alone push 259 MHz/V at ss -40 C (dev run, ideal bias), worse
   than 160: MID rose, but the tail node did not, so the cascode went into
   triode at 1.62 V. Fix: the lvt pair first (note 6).
8. **Supply current with the lvt pair.** The faster ring drew 4.18 mA at tt,
   1.2 V, code 0 (startup tt, dev run) against the 4.0 mA row, and 32 tails
   with the higher NC carry 2 to 3 % more. Fix: 28 tail units with loads
   1/0.875 larger (l = 3.09), the same I*R: 3.75 mA (startup tt, dev run).
9. **ss trimmed too fast.** With the fixed MIM at 4.1 x 4.1 and the new pair,
   ss trimmed to code 0 and its slow end at -40 C, 1.98 V read 2394.6 MHz
   against the 2380 MHz row (tuning ss, dev run). Fix: MIM 4.2 x 4.2 (1.7 %
   more node capacitance).
10. **Temperature drift after the lvt pair.** Frequency fell with temperature
   at every control: 8.43 % at tt (0.4 V) and 12.0 % at ss (0.4 V, 1.62 V)
   against the 8 % row (tuning tt and ss, dev runs). Cause: the load poly
   (+6.5 % from -40 to 85 C) and the triode pfet's mobility both slow the ring
   when hot; the regular pair offset part of it (6.6 % at tt, 0.4 V in the same
   dev run with the regular pair), the lvt pair does not, and the regular pair
   cannot come back (note 7). Fix: tail currents that rise with temperature
   (note 33): 4.28 % at tt, 6.58 % at ss, 2.63 % at ff (tuning, dev runs).

## Tail bias and V-to-I converter

11. **Plain-diode IREF reference.** Tail units at Vds 0.25 V carried 17.4 to
   18.4 uA against the diode's 20 uA (dev operating point). Cause: output
   conductance at L = 0.5. Fix: a wide-swing reference with its own cascode.
12. **Resistor-fed NC branch.** At 30 to 46 uA it settled in 4.3 to 7.9 ns; at
   80 to 130 uA NC followed VDD (0.957 to 1.039 V over 1.62 to 1.98 V, +4% tail
   current) and the bottom device's margin was 24 mV at ss 85 C. Fix: a
   VDD-independent mirror for the NC branch plus an enable boost.
13. **Boost sense replica too narrow.** A 1:8 replica (W = 0.5) had a
   narrow-width threshold, drew less than its 8 uA pull-up at the final NC, so
   the boost regulated NC and hunted. Fix: a 1:2 replica.
14. **NB bump reached NC.** The +48 mV bump on NB at enable passed through the
   sink mirror 2.7 times larger: 1.12 V overshoot on NC, over 10 ns to settle.
   Fix: the sink gates take NB through an RC filter, with a charge-cancelling
   device.
15. **pfet_01v8 L = 0.5 too weak.** |Vt| about 0.98 V at tt, so its diode needed
   1.44 V at ss and starved the sink. Fix: L = 0.35.
16. **IOFS left floating inside vtoi.** VP floated; its bandwidth read 6 MHz.
    Fix: a metal wire from IOFS to VP inside vtoi.
17. **VP rested at the leakage level.** With EN low VP sat at VDD - 0.3 V and
    slewed 0.74 V at enable; IOFS took 4.0 ns, VP 4.4 ns. Fix: a weak keeper
    holding VP near VDD - |Vt|.
18. **Keeper of two L = 20 devices in series** failed the ss -40 C operating
    point ("timestep too small"); L = 40 is beyond the model bins. Fix: one
    L = 20 device.
19. **IOFS gated from NB** took 6.4 to 8.9 ns to settle. Fix: gate it from the
    filtered NB.

20. **Temperature drift of 8.4 to 9.5% at fixed control** (tuning bench, all
    corners, first-cut vtoi): the ring slows with temperature (poly +6.5% over
    -40..85 C, mobility), and I_v at 0.4 V rose only 8.2 to 10.7 uA. A wide
    degenerated lvt V-to-I device as the temperature source did not help
    (spread 10.6 -> 10.1%, TR down to 12..18%): the degeneration cancels the
    weak-inversion rise. Fix: an undegenerated lvt floor device in weak
    inversion at 0.4 V, capped by the IOFS sink (40 uA): spread 6.6 to 7.9%
    at every corner and supply, TR 26 to 36% at tt and ff (a core
    bench dev run, schematic).
21. **False state of an L=20 keeper at ss.** After a transient operating point
    the nfet_01v8 L=20 W=0.42 keeper carried 192 uA with its gate at 0 V and
    pulled VP to 0.11 V (3669 MHz at ss 1.8 V -40 C, 0.8 V; "Transient op"
    failure at 1.4 V); the kit bin has a negative Pclm at ss. Fix: L=4.
22. **The wide floor device slows enable (open).** Its 480 um of width loads VP
    and IOFS: VP settles 7 to 12 ns after EN (budget 4 ns) and the VCTRL-to-VP
    bandwidth has no -3 dB point (bias_enable, vtoi_sweep dev runs).

23. **Fast end followed process.** I_v at 1.2 V was 166 uA at ff, 140 at tt,
    97 at ss 1.62 V; with the stronger ff pfet the ring's swing at ff 85 C fell
    to 0.22 Vpp (`signoff run`, tuning ff). Fix: I_v = 16 x a small folded
    current I_b whose linear part is clamped by a copy of IOFS (IREF-based):
    117 to 126 uA at 1.2 V over corners and temperatures (dev op runs); ff
    swing 0.41 Vpp, still under the row (tuning ff, dev run).
24. **Dev operating points without hsa.** Mirror and clamp currents read 15
    to 25% off from what the sign-off sees (I_v at 1.2 V: 131 against 107 uA).
    Fix: a .spiceinit in every run folder.
25. **A single W=1 L=0.5 quarter-unit IOFS** gave 3.4 uA at ss, 4.3 at ff. Fix:
    four unit devices in series, 4.19 to 4.34 uA everywhere.
26. **PMOS copy with a self-cascode against a plain diode** sat in triode: 75 to
    88% of the reference. Fix: self-cascoded pairs on both sides.
27. **Unequal finger widths** (2.8 um diode against 2 um sink fingers) put the
    copies 9% apart between ss and ff. Fix: one 2 um finger everywhere.
28. **Slow enable at the slow end (open).** The folded chain at 1/16 current
    recharges its nodes from 0.1 to 3 uA: VP settles 17 to 22 ns after EN at
    0.4 V (budget 4 ns), and the VCTRL-to-VP bandwidth is 33 to 44 MHz
    (budget 50 MHz) (bias_enable, vtoi_sweep dev runs).

29. **NC followed VDD, and a self-cascoded NC copy was too slow.** NC moved
    +36 to +46 mV/V (dev op runs over 1.62 to 1.98 V, every corner), from the
    x2 PMOS copy's Vsd = VDD - NC. Self-cascoded copies (pfet_01v8 bottom under
    a pfet_01v8_lvt top) cut that to 10 to 22 mV/V, but their gate area slowed
    gp at enable: NC settled in 3.4 to 3.5 ns against 3 ns (bias_enable tt, ss,
    ff). lvt-only cascodes moved 4 to 13 %/V (DIBL), and a PMOS cascode gated
    from NB left saturation as VDD rose. Kept: the plain copy, with the NC diode
    narrowed (W 3.2 -> 2.2, replica 1.6 -> 1.1) for NC 0.1 V higher; NC still
    follows VDD (about 54 mV/V), which the pushing figures of note 6 include.
30. **vtoi's PMOS copies followed VDD.** I_v moved +7 to +17 % over 1.62 to
    1.98 V (dev op runs, tt/ss/ff, 0.4 to 1.2 V): the A -> G copy and the IOFS
    -> D copy had self-cascoded outputs whose Vsd moved 1:1 with VDD. Fix: real
    cascodes: a low-voltage cascode IOFS -> D copy (bottom Vsd set by a
    resistor), the A -> G copy's tops gated from the IOFS pin, an input
    cascode holding node a2 under xmn and xmf, and the output self-cascode's
    top gates lifted by a resistor: I_v within +0.9 to +1.6 % everywhere but ss
    at 1.2 V (+5.3 %), and IOFS now settles in 2.2 to 2.7 ns (bias_enable).
31. **Attempts on vtoi that failed** (dev op and ac runs, tt unless said):
    a true output cascode gated from D (+3.5 % and 33 MHz of VP bandwidth: it
    took VP's headroom); a longer or wider output cascode (10 and 27 MHz of
    bandwidth: its gate charge sits on G); an input cascode gated from VCTRL
    (+7.8 % at 0.4 V: the floor device in triode); reference bottoms at L=2
    W=2 (in triode, +0.7 % at ss); A -> G cascodes at L=1 W=16 (36 MHz at ff);
    an input cascode bias too low (I_v at 1.2 V fell to 111 uA at ff).
32. **Disabled current at ff.** A single L=8 keeper took 8.5 uA at ff 85 C,
    1.98 V; the IP drew 10.05 uA with EN low against the 10 uA row (bias_enable
    and disabled ff, dev runs). Fix: two L=8 devices in series: 5.9 uA
    (disabled ff, dev run).

33. **Tail current flat with temperature.** With IREF flat, a unit carried
    21.1 / 20.6 / 20.3 uA at -40 / 27 / 85 C (tt, dev op runs), and the ring
    slowed 8 to 12 % when hot (note 10). Fix: the reference resistor split
    (11.5 + 2.5 um) with the reference bottom's gate on the tap, about 65 mV
    above NB, so the units run nearer weak inversion than the reference and
    their share of IREF grows with the thermal voltage: 18.5 / 20.1 / 20.8 uA
    (+11 %), with the reference bottom at 0.55 of a unit to keep 20 uA at 27 C.
    R0b of 1, 1.5, 2 and 2.5 um gave +3.3, +6.0, +8.7 and +11.2 % (tt, dev op
    runs); ss needed the most. No current was added.
34. **Reference width scaled by the current ratio overshot.** W = 2.4 from
    the ratio measured at W = 4 gave 700 uA a ring tail instead of 577 (tt,
    dev op run): the NC branch copies the same ratio, raises NC and the tails'
    Vds. Fix: the width searched with the whole bias loop in place (W = 2.2).
35. **IOFS settling at ff after the split.** iofs_settle read 11.9 ns at ff
    (bias_enable ff, dev run; 3 ns row): NB reaches the reference gate only
    through the divider and the smaller reference has less gm, so the tails'
    80 mV enable bump on NB decays more slowly and the 30 ns filter on nbf
    keeps more of it. A capacitor across R0b (0.3 or 1 pF, scratch deck) did
    not help. Fix: the charge-cancelling device xmdm at W = 2.4 (2.0 to
    2.6 ns at tt, ss, ff).

## Output buffer

36. **Minimum self-biased inverter** at ss 1.62 V -40 C had 0.7 uA of bias and
    a gain below 1: outputs stuck at every frequency. Cause: Vtn + |Vtp| near
    VDD. Fix: a 4 kOhm CML load (0.8 V a side) and a 3x wider inverter.
37. **Low-Vt, L = 0.35 converter** did not work: its trip point missed the
    regular chain's by 40 to 55 mV at ss, and L = 0.35 was slow. Fix: regular
    devices everywhere with one Wp/Wn ratio.
38. **Strong cross-coupled inverters** held the latch when the chain's drive was
    weak (ss, 3.3 GHz): the outputs froze. Fix: a weak latch, a fifth of the
    third stage.
39. **Common duty error** (48.2% both sides with 0.5 V CML swing at tt). Cause:
    even-order distortion from the tail node and uneven chain edges. Fix: the
    larger swing and the wider converter (51.2%).

40. **Output buffer current at 3.4 GHz.** The first-cut buffer made the whole
    IP draw 4.029 mA at tt, 1.2 V, code 0 against the 4.0 mA row (`signoff sim
    ... startup --corner tt`). Cause: its last stage's C*V*f into the load
    (0.98 mA of 1.84 mA at 3.4 GHz). Not yet fixed in the buffer: with the
    short ring cascode the tails carry 0.585 mA, which brought the IP to
    3.82 mA; the buffer still takes 1.84 mA at 3.4 GHz against its 1.6 mA budget.
41. **Three inverters instead of four** in the converter chain gave 1.63 mA at
    tt but stuck at ss 2.45 GHz: the larger second stage loaded the self-biased
    stage, whose output fell to 0.6 to 0.9 Vpp. Fix: four inverters, light
    second stage.
42. **Two AC-coupled self-biased stages in series**: at ss 1.9 GHz the output
    reached 66% of VDD, duty 34%. Dropped.
43. **Last stage Wp/Wn of 2 to 2.5**: duty 43 to 47% at tt and ff, ss reached
    only 88% of VDD: its trip point sat below the self-biased stage's. Fix:
    Wp/Wn = 3 in every stage.
44. **Chain downsized** (1.77 mA at tt) gave 44.5 to 46.7% duty at ss 2.45 GHz.
    Reverted.
45. **Rf of 25 kOhm**: ss start-up 2 ns but ss duty at 1.1 Vpp 45.95%: the
    rail-to-rail output drives current ripple through Rf onto the input.
    Fix: 40.5 kOhm.
46. **Converter recovery at enable**: 6.1 ns from EN to toggling at ss 2.45 GHz
    with 80 fF and 60 kOhm (the input recovers from VDD through Rf*C). Fix:
    53 fF and 40.5 kOhm, about 3 ns.
47. **Buffer stuck at ss above 2.8 GHz** (still open): at ss, -40 C, Vtn + |Vtp|
    is about VDD, the chain's signals are sine-like and their average drifts,
    so the last stage stops switching (dev buffer bench, sine input).

48. **Buffer stuck at ss at 3.0 to 3.1 GHz**: the self-biased inverter rests at
    5 uA at ss (85 uA at tt, 245 uA at ff), so it switches only large-signal
    and needs swing on its input; the CML load pole (about 4.5 kOhm, 20 fF,
    near 1.8 GHz) cut that swing to 0.70 Vpp at 3.1 GHz. Fix: 240 uA CML tail.
49. **Chain average drifting at ss, 3.1 GHz**: duty 66 to 90% (low level stuck)
    with the 1.8/5.4 self-biased stage into 0.8/2.4, 16 to 29% with 1.2/3.6
    next: the self-biased stage's fanout with the weak ss pfet. Fix: 2.4/7.2
    into 1.2/3.6.
50. **Pin stage pull-up at ss**: with an ideal 60 ps square input, 4/12
    reached 91% of VDD at 3.1 GHz and 3/9 only 77%. Fix: 4/13.
51. **Separately biased n and p gates** (two caps, replica bias): rails at ss
    but duty 28 to 42% at ss, 55 to 68% at tt; nothing holds the stage's
    output average. Rejected.
52. **lvt self-biased stage**: trip point off the regular chain's, 31 to 37%
    duty at tt and ff. Rejected.
53. **A second AC-coupled self-biased stage, or a latch on its output**: the
    chain stuck or latched at ss. Rejected.

## Measurement

54. **Noise taken for oscillation.** A ring whose tails were off (a first dev
    run from `uic`) read 11 GHz: numerical noise about zero crossed zero.
    Fix: `frequency` requires 20 mV peak to peak and counts edges with
    hysteresis; a test holds noise about zero to an error.
55. **fT overstated in the sizing tables.** BSIM4's cgg leaves out the overlap
    capacitances, so fT read 1.7x high. Fix: add cgso + cgdo + cgbo, checked
    against an AC gate-current probe (4.90 fF against 4.92 fF at tt, 0.8 V).
56. **Swing overstated in the delay table.** Max - min of the output included
    overshoot (0.654 V against 0.608 V settled at ff). Fix: the mean level
    over the last 150 ps before each edge, with a 2% settling check.
57. **ngspice -b exits 0 on errors.** An invalid saved vector still gave exit
    code 0. Fix: the sizing scripts scan the log for error lines and read
    wrdata strictly.
58. **libngspice ran without the sign-off's settings.** Command benches drive
    ngspice through libngspice from the project's root, where no .spiceinit is
    read: no ngbehavior=hsa, no num_threads=1, and the model check stopped ss
    runs on a kit bin with a negative Pclm (vtoi keeper, L=20 W=0.42). Fix:
    tools/spice.py sets the same five options before any deck is read.
59. **Noise input source not found.** `.noise` with "VCT" only warned ("not in
    circuit"): ngspice names sources in lower case. Fix: lower-case names and
    the noise bench fails on any "not in circuit", "aborted" or "without
    convergence" line.
60. **Device noise shares missed the MOS devices**, whose vectors are named
    onoise.m...; fix: totals by name prefix.
61. **Carrier search did not close.** Plain regula falsi kept one end and
    stopped 2.2 MHz from 2450 MHz after 6 steps at ff -40 C (`signoff run`).
    Fix: the Illinois variant, 8 steps, 2 MHz.


## Drawn core

62. **The kit's p-well junction stops the transient.** With the kit's
    `sky130_fd_pr__model__parasitic__diode_pw2dn` on each tail, the whole-IP
    transient at ss stopped with "timestep too small" at 0.18 to 0.56 ns
    (carrier ss dev run at 1.8 V; batch decks at code 4 and 0.4 V). Cause: the
    model's series resistance is 900e-12 ohm over the area in um2, about 15
    pOhm for a 30 to 60 um2 well, so the junction's inner node has a
    conductance near 1e11 S and its current cannot meet the current tolerance.
    abstol 1e-9 still failed, 1e-10 passed, 1e-9 with vntol 1e-5 passed: no
    setting to trust. Fix: a capacitor of the junction's value at its
    operating bias stands in (circuit/pwell_junction.spice), with the kit
    model's own formula and the corner's parameters; the reverse bias is 1.03 V
    at both 1.62 and 1.98 V (ss, -40 C), so a fixed value holds over supply.
    Its temperature terms (about -11 % at -40 C, +9 % at 85 C) are left out.
63. **Pushing with the junction.** With that junction (drawn well 60 um2, 32
    um, the first guess) on each tail, carrier at ss -40 C read 82.7 MHz/V
    against 66.6 without it (carrier ss dev run, schematic, 4.2 um node MIM).
    Still inside the 120 MHz/V row, so the pair keeps its body on its tail: on
    VSS the review's trial run read 130.1 MHz/V. The drawn well is 28.9 um2 and
    21.7 um a cell, half the first guess.
64. **The first drawn core was 20 % too slow.** Extraction put 31.2 to 32.4
    fF of wiring on each ring node, against the 3 to 6 fF estimated, and with
    a 3.0 x 3.0 um node MIM ss at code 0 ran at 2251 MHz at 0.8 V, 27 C (plan
    ss, extracted): the trim could not reach 2.45 GHz with a code to spare.
    Causes: a shielded met4 track for every node over the whole row (11 fF),
    long input stubs and output spines, full met4 straps over the MIM top
    plates, complementary wires 1.4 um apart. Fix: unshielded tracks 2 um
    apart in phase order (each side three tracks from its other side) over
    the pair band, cell 1 placed mirrored so the feedback lands on its near
    side, via pads at the plate edges with short jumpers: 17.0 to 17.7 fF a
    node (extraction of the second cut).
65. **A 1.0 um node MIM left its plate floating.** Bottom-aligning the upper
    plates put the bottom plate's via above a plate that short; the extracted
    ring node had only the MIM on it and ngspice stopped on a singular matrix.
    LVS would have failed too. Fix: the via stays on the plate's margin with a
    jog to the switch wire; the script was checked clean with node MIMs of
    1.0 to 4.2 um and bank units of 1.5 to 3.0 um.
66. **Layout DRC and LVS, first cut.** A bank unit's VSS bar stopped short of
    the guard ring (LVS: VSS lacked six switch terminals); switch and pull-up
    n+ implants 0.2 um apart (nsdm.1); two rings sharing a side with cut rows
    out of phase (licon.2, mcon.2); fixed MIM plates 1.0 um apart across the
    axis (capm.2b, capm.11); a met4 riser 0.02 um from a top plate (met4.2);
    0.33 um met3 landings on 0.3 um spines (via3.5, 168 errors); the bit-2
    lines touching the inverter block's B1 piece (LVS short). Each fixed as
    the rule asks: one implant over both devices, one ring's cuts on the
    shared side, 1.4 um between plates, risers on a strip's line or 0.3 um
    clear, 0.38 um met3 landings, the block's line pieces moved.
67. **Side imbalance in the core's wiring.** The VP line under the pair
    coupled 0.34 fF to OUTP and 0.07 fF to OUTN; with the B pads first, the
    upper gate row took 0.33 fF more than the lower. Fix: one VP riser a side,
    the A pads first (0.12 fF left).

## Slow-corner duty cycle

68. **The converter's trip point sat 76 mV under VDD/2 at ss.** With regular
    devices in the self-biased stage, at ss, 1.62 V, -40 C (where Vtn + |Vtp|
    is near VDD) the stage rested at 3.3 uA, its output was a 0.9 Vpp sine at
    2.7 GHz, every stage after it sliced a slow edge, and the output duty was
    45.9 % at ss against 52.5 % at tt (`tuning` ss and tt, schematic). Fix: the
    self-biased stage and the second stage in low-Vt devices (nfet_01v8_lvt L
    = 0.15, pfet_01v8_lvt L = 0.35) of one ratio, Wp/Wn = 3.25: trip points
    0.913, 0.833 and 0.991 V at tt, ss and ff (op runs of the stability deck),
    the second stage rail to rail at every corner.
69. **A regular second stage after the low-Vt stage** missed its trip point by
    40 to 55 mV (the same cause as note 37, one stage later). Fix: the second
    stage in the same low-Vt devices and ratio, at half the size.
70. **A heavier second stage** (1.6 / 4.8 after the low-Vt 2.4 / 7.2 first
    cut) let the chain's average drift: 35 % duty at ss, 1.62 V, -40 C, 2.72
    GHz (whole-IP tran run). Fix: half the self-biased stage's size, as the
    regular chain had (note 49); the self-biased stage 1.6 / 5.2.

## Output figures

71. **The output figures could pass a broken buffer.** The output frequency
    was never compared with the ring's, and a side that raised a measurement
    error fell back to the window's levels and time share, which read about
    50 % for a side that glitches but reaches both rails. Fix
    (tools/measure.py): a point whose outputs do not run at the ring's
    frequency within 0.5 % prints failing figures; the time-share fallback
    applies only to a side that never crosses VDD/2. tests/test_measure.py
    holds a cycle-skipping (f/2) output and a glitching one.

## Temperature drift on the extracted core

72. **The ss drift missed its row on the extracted core.** `tuning` at ss
    read drift_pct 9.91 % (row: 8 %) with the drawn core, the p-well junction
    on each tail and the former 2.5 um R0b and W = 26 floor device (tuning ss,
    extracted), against 6.58 % on the schematic. The worst is the slow end:
    at 0.4 V, 1.62 V the ring ran 2173.3 / 2090.8 / 1965.8 MHz at -40 / 27 /
    85 C, while 0.8 and 1.2 V moved about 3 %. Cause: at 0.4 V the loads are
    nearly the poly alone, the swing grows to 1.0 Vpp at 85 C, and the tail
    node's capacitance (14 fF of well junction, 16 fF of wiring, the cascode's
    drain) moves with it; in batch decks at ss, code 1, 0.4 V the drift read
    9.4 % in full, 8.3 % without the junction and 5.7 % with no capacitance
    on the tail at all. Three recorded attempts, each a `tuning` run at ss on
    the extracted core:
    1. More temperature slope in the tails (tailbias R0b 2.5 -> 3.5 um, the
       reference bottom 2.2 -> 1.88 um to keep 20 uA at 27 C; unit current
       +20.6 % over -40..85 C at ss): 8.75 %. Swing at ss -40 C, 1.2 V 0.529
       Vpp.
    2. Still more (R0b 4.5 um, W 1.62): 8.25 %, but the swing at ss -40 C,
       1.2 V fell to 0.512 Vpp (row: 0.5). With more current as well (W 1.50)
       the drift rose to 18 %: at the slow end more tail current makes the
       hot ring slower (1.3 Vpp of swing at 85 C), so the tail slope cannot
       close it alone.
    3. A stronger PTAT floor in vtoi (Mf, weak inversion at 0.4 V, W 26 -> 40
       and 60 um), which raises the loads' conductance at the slow end when
       hot: W = 40 alone 8.97 %, W = 40 with attempt 1 7.74 %, W = 60 with
       attempt 1 6.93 % (f at 0.4 V 2146.2 / 2108.8 / 2000.0 MHz). Kept:
       attempt 1 with W = 60. tt read 3.36 % and ff 2.28 % (tuning tt, ff,
       extracted), and pushing at ss -40 C 83.2 MHz/V (carrier ss). The
       floor's larger current at the slow end also lifted vtoi's bandwidth
       from VCTRL to VP above its 50 MHz budget (vtoi_sweep: 62.2, 52.8 and
       62.0 MHz at tt, ss, ff, schematic). The cost is pushing at ss, 85 C:
       113.5 MHz/V against 120 (sign-off run, extracted core), the tightest
       row now, where the hotter tails' larger swing leaves less headroom
       at 1.62 V.

## Crossings

73. **The buffer stops at 4 GHz with ss devices and low passives.** At the
    ss_rc_low crossing (ss, 1.62 V, -40 C, res and cap low) the untrimmed
    band code 0 at 1.2 V runs the ring at 4.0 GHz, and the outputs reach
    only 68.6 % of VDD there (85.1 % at code 1, 3.74 GHz): `startup` prints
    40 ns at code 0 (crossings, startup ss_rc_low, extracted core). Likely
    cause, not traced stage by stage: the regular third and pin stages at
    ss, -40 C, 1.62 V cannot slew a full swing in 125 ps (the limit of note
    47, higher now with the low-Vt front stages). Not mended: that part's trim picks code 5, where it runs
    near 2.45 GHz and starts in 2.87 ns at 1.2 V (dev run of the startup
    transient at code 5); a buffer for 4 GHz at ss cold would take more of
    the 0.12 mA left under the supply-current row at tt. Listed in
    signoff/pending with its figure.
74. **IOFS leaves its window late at ss_rc_low.** bias_enable read
    iofs_settle_ns 18.65 (budget 3): IOFS holds within 1 % from 4 ns, then
    a +3.5 % bump near 19.4 ns, when VP's slow settling ends, carries it out
    once. The bump falls where VP's slow settling ends, and IOFS is also the
    gate of vtoi's PMOS cascodes, so the likely cause is that of
    bias_vp_settle (notes 17, 22, 28); the path was not traced further.
    Listed in signoff/pending.
75. **Duty samples at ss read 0 and 100 %.** The first 30-sample duty run at
    ss failed every sample at code 7: 16 ns with 8 ns of settling held only
    9 whole periods of the ring (under 1.25 GHz there), against the 10 the
    output figures need. Fix: the duty bench runs 20 ns (benches/duty.py then; benches/duty.sp now).

## Checks and CI

76. **The planted buffer fault stopped applying.** After the converter's
    stages went to low-Vt devices, `signoff run` reported the fault as an
    error ("1 out of 1 hunk FAILED"): its patch still carried the old
    comment lines around xrfp. Fix: the patch remade against the new
    outbuf.spice; caught again at all 9 corner-temperatures (sign-off run).
77. **CI over its 30 minutes with the extracted core.** The first sign-off
    run with the extracted core in every IP bench took 1625 s for spec
    alone (26 s a transient against 10 on the schematic; the extracted core
    has every finger as its own device). Fix: the benches' largest time step
    from 2 to 5 ps (benches/vco.py; the same figures to 0.01 MHz on a check
    transient); spec 849 s in the sign-off run, and the whole CI 963 to 1004 s
    on a clean clone.
78. **The core's swing could read a latched ring.** `benches/core.sp` took
    max - min of the differential X3 over two windows, which reads any
    large move of the differential in a window as swing, oscillating or not. Fix: a copy
    without 11 rising zero crossings after 8 ns reads 0 (and its frequency
    measure fails the run); a ring with its tails off read 1.1 mV (dev run).

## The bias at enable

79. **The enable bench took a moving value as final.** `bias_enable` ran 24
    ns and took the mean over 23 to 24 ns as each figure's final value, while
    VP, IOFS and NC were still moving there: it read NC 1.7 to 2.2 ns, IOFS
    2.0 to 2.7 ns and VP 17 to 22 ns. Against the mean over 390 to 400 ns of
    a 400 ns run (within 2 mV of a DC operating point with EN high, dev op
    runs), the same circuits settle in NC 10.7 / 2.04 / 22.1 ns, IOFS 77 / 70
    / 76 ns and VP 82 / 255 / 43 ns at tt / ss / ff (bias_enable, schematic
    tailbias and vtoi). Fix: the bench runs 400 ns, its EN pulse lasts 1 us
    (it had fallen at 101 ns), and a final that moves by more than 0.2 %
    between 380-390 and 390-400 ns makes the figure read 400, which fails.
    The rows bias_nc_settle and bias_iofs_settle, reported met before, were
    unmet until note 81's fix; bias_vp_settle was unmet and is far worse
    than it read.
80. **Why VP settles late.** With EN low no current flows in vtoi, and its
    IOFS pin (the PMOS mirror's cascode gates, about 81 fF, and the mirror's
    gate nq through Rq, about 87 fF) rests near VDD. At enable the 4.3 uA
    IOFS current pulls it down by about 1 V: 30 to 40 ns. Behind it, the
    fold's gate node (G and Gc, about 125 fF) charges on the fold's input
    current alone: 1.05 / 0.107 / 2.33 uA at tt / ss / ff at 0.4 V, time
    constants 6 / 37 / 3.5 ns (dev op runs and probes of the bench's deck,
    schematic). With the reference nodes forced to their finals by ideal
    switches (a test-only run) VP still took 55.7 ns at tt; with the fold's
    nodes forced too, 1.55 ns. At ss, 0.4 V, VP's own diode carries 2.1 uA,
    a time constant of 2 to 2.7 ns, so 4 ns needs the fold to start within
    about 13 mV of its final value. Attempts (long dev runs, schematic, VCTRL
    0.4 V; VP settle at tt / ss / ff against the final of a 400 ns run):
    (a) a 1:4 fold in place of 1:16 (input mirror W=8, Rs 10.5 um, Mf W=240):
    bandwidth 174 to 231 MHz, VP noise at 1 MHz -3 dB, settling unchanged
    (19.4 / 17.8 / 17.4 ns on the 24 ns bench), vtoi 177 uA at 1.2 V at ff
    (budget 150); (b) the floor cap and clamp copied straight from NB and NC,
    without D: 21.2 to 22.3 ns on the 24 ns bench, worse; (c) a latched boost
    pulling nq and the IOFS pin down at enable, off until EN falls: 52.6 /
    224 / 21.3 ns, and it dragged the pin to 0.25 V (final 0.78), so IOFS
    took 12.4 to 15.9 ns; (d) the fold's devices at L=0.15 (input W=0.5,
    output 16 fingers of 0.5 um) with an nq-only boost: 26.1 / 88.7 / 16.6
    ns, with the tuning law moved (Vsg at 0.4 V 0.877 / 0.944 / 0.750 V against
    0.891 / 0.913 / 0.835). Not mended: 4 ns at the slow end needs about 30
    times the fold's current there, or the slow end's current bypassing the
    fold, which the supply-current margin (0.116 mA at tt) and vtoi's budget
    (147.2 of 150 uA at ff, 1.2 V) do not hold. Listed in signoff/pending.
81. **NC and IOFS drifted for 10 to 80 ns after enable.** After its 3 ns
    step NC drifted by 3 % (1.215 to 1.180 V at ff) and the IOFS current by
    7 % (5.2 to 4.86 uA) over about 100 ns (probe of the 400 ns bench at ff,
    schematic). Causes, found one under the other (probes of the bench's
    deck): (a) the tails' bottoms leave triode at enable and bump NB by 49
    to 90 mV, and through the 30 ns low-pass nbf that lifted nbf by 6.8 mV
    (tt) and 9.3 mV (ff), decaying at the filter's rate; NC moves about 3.5
    mV and IOFS about 1 % for each mV of nbf. With nbf held ideally, NC
    settled in 1.8 to 2.1 ns but IOFS still took 18 to 24 ns: (b) the IOFS
    cascode's gate sat on NC and copied the NC boost's overshoot and dip
    (1.27 V, then 0.97 V); (c) the cascode's 2.4 fF of drain on vtoi's
    slewing IOFS pin takes C dV/dt from the pin current (2 to 4 %); (d) the
    pin current rang at the transient's step (trapezoidal integration
    started by the bare EN edge and the boost), by 1.5 to 2.7 %. Attempts
    that failed: nbf's resistor from 93 to 20 um (NC 14.5 / 10.0 / 16.9 ns,
    IOFS 35 / 30 / 36 ns at tt / ss / ff) and to 5 um (NC 11.1 / 9.3 / 12.4,
    IOFS 24 / 24 / 27 ns), which let the bump itself through; charge
    cancellation driven by the boost's sense node (nbf moved -6.5 to +12 mV,
    the dummy loads that node); a hold of 12 ns (NB still 1.5 mV high when it
    rejoined) and one over 100 ns (nbf crept 0.5 mV); the IOFS cascode at
    W=1 on NC (ringing up to 3.8 % at ff). Fix (tailbias): nbf is sampled and
    held: two track switches (lvt pfets, body on NB, on while EN is low and
    at VDD = 0) join it to NB, open at enable and close again 19 / 26 / 34
    ns later (ff / tt / ss; a ramp on 25 fF from a small copy of the unit);
    the dummy xmdm went from W 2.4 to 3.3; the IOFS cascode's gate went to
    the IREF pin and a series switch driven from EN through a 0.3 ns RC
    opens IOFS. NC 1.80 / 2.18 / 1.63 ns and IOFS 1.96 / 2.32 / 1.69 ns at
    tt / ss / ff (bias_enable, 400 ns run, schematic); IOFS's DC level moved
    -0.3 / +0.4 / -0.8 %. About 1 % of IOFS is still lost at ss while vtoi's
    pin slews; at the crossings ss_hv_cold and ff_lv_hot that carries IOFS
    out of its window (27.7 and 6.4 ns; doc/crossings.md): a pre-bias of
    vtoi's IOFS pin is the next step.
    Faults met on the way: the first hold's gate was charged from a copy of
    the NC branch's PMOS diode, which itself needs nbf, so every operating
    point failed gmin stepping and one fell back to a transient operating
    point that read 151 MHz/V of pushing at ss, -40 C; the ramp is now gated
    from NB, which has one solution with or without VDD and EN. An NMOS
    track switch (gate EN-bar) is off at VDD = 0, so nbf started at 0.06 V
    and power-up read 40 ns at every corner; the PMOS switch fixed it (4.0
    to 5.2 ns). The ramp's sink drew 1.3 to 2.2 uA while EN was low; an EN
    series switch removed it.
    With NC settled, the supply current at tt reads 3.779 mA (startup, 30
    to 40 ns) against 3.884: the old figure was read while nbf was still 5.6
    mV high and NC at 1.18 to 1.20 V against 1.128 V settled (probes of the
    whole IP); VP still falls after 40 ns (the IP's current 3.78 mA over 30
    to 40 ns, 3.73 over 50 to 60), so this figure still waits on
    bias_vp_settle.

## The quiet tuning path

82. **A plain RC filter on NB held the tails' enable charge.** res_high_po
    3000 um (2.7 MOhm) and six 30 x 30 um MIMs (10.8 pF) between the
    reference node and the NB pin brought NB's part of the phase-noise
    estimate to -100.4 / -100.5 / -98.2 dBc/Hz at tt / ss / ff (noise bench,
    extracted core), 12 to 13 dB under the cell's own. But when NC rises the
    tail bottoms leave deep triode and put about 95 fC on NB, 9 mV on the
    filtered node, which the filter holds for its 30 us; a unit tail sits
    near weak inversion, where 1 mV is 1 to 3 % of its current. A 50 fF MIM
    from EN-bar took back part of it (-3.8 to +4.4 mV left over the corners),
    and a VDD ramp with EN tied high left NB 10 mV high (dev runs,
    schematic). Not landed.
83. **A switched NB filter settled after 150 ns and moved the bias at
    enable.** The same R and C, with NB on the reference through a switch
    while EN is low and for 124 to 151 ns after it (a current-starved delay
    from EN), then on the filter's output through a wide lvt switch (64 um,
    whose noise otherwise reached NB in full) and a charge-cancelling dummy:
    after the change-over NB held within 0.06 to 0.12 mV of the reference,
    after an enable and after a power-up, and NB's part was -100.6 / -98.0 /
    -98.1 dBc/Hz (9.8 dB under the cell's own at ss). But in the first 50
    ns NB was 9 to 14 mV off at 20 ns (against about 1.3 mV without the
    filter), the honest IOFS settling went from 70 to 77 ns to 153 to 162
    ns, the supply current rose 33 uA (3.917 mA at tt), and the noise
    bench's operating point failed ("dynamic gmin stepping failed") for most
    neutral size changes, at one corner or another (dev runs, schematic
    tailbias, extracted core). Not landed: while vtoi's VP part stays 20 dB
    above NB's, the filter moves the total estimate by less than 0.1 dB and
    costs settling at every enable. The circuit and its figures are kept in
    the design review table.
84. **vtoi's noise was not cut at its source.** A 1:4 fold with four times
    the input current brought VP's noise at 1 MHz from 278 to 193 nV/rtHz at
    tt (-3 dB, dev .noise, schematic); with IOFS from a filtered node, 162
    (-4.7 dB). The reference chain (D, Rd, IOFS) then set most of it, and
    that part does not scale with the fold ratio. The aim, VP's part 10 dB
    under the cell's own, needs about 9.5 nV/rtHz at VP, 29 dB under today;
    noise from current sources scales only as the square root of the fold
    ratio times the current. Not landed (it also missed vtoi's current
    budget at ff, note 80 (a)).

## The model

85. **The first fits were 27 % off.** least_squares's finite-difference step
    (about 1.5e-8 times max(1, |x|)) is far larger than a capacitance of
    1e-13 F, so the Jacobian was noise. Fix: every parameter is scaled by its
    starting value (benches/model.py, fit).
86. **The EKV diode law alone missed Vsg by 11 mV.** The short-channel diode
    (L=0.15) loses mobility at the top: a series term r_th I_v brought the
    largest error to 1.6 to 2.2 mV. Below about 1 uA of I_v (VCTRL under 0.3
    V) the diode's slope was 110 mV a decade at -40 C and the law missed by
    up to 69 mV; the loads are off there and the ring runs on its poly, so
    vtoi's laws are fitted above 1 uA (model bench, all corners).
87. **The check point missed at ss.** With fit points at 27 C, at -40 and 85
    C with 1.8 V, and at 1.62 and 1.98 V with 27 C, the model read 3.03 % low
    at ss (1.62 V and -40 C together, code 1, 0.8 V) against the 3 % row.
    Fix: fit points at the corner's own supply and temperature (0.6 and 1.0
    V) and a temperature slope of the supply term: 1.41 %.
88. **The grid's fast end at ss read 2464 MHz.** The transistors give 2537
    MHz at ss, 85 C, 1.62 V, 1.2 V (tuning); the supply term's slope,
    fitted at one temperature, was extrapolated to the hot, low-supply
    corner. Fix: fit points at the grid's four corners (-40 and 85 C, 1.62
    and 1.98 V, at 0.4 and 1.2 V), a supply term on the loads' onset (the
    tails lose headroom at low VDD) and an overdrive exponent a_l for the
    loads (a CML load swings between triode and saturation): 2534 MHz, and
    the fit points within -1.8 to +1.5 % at ss (dev refit of the bench's
    own data).
89. **Code 7 at ss gave only 9 periods.** The fit transients at 16 ns held 9
    periods after 8 ns at ss, 0.6 V, code 7 (under 1.25 GHz). Fix: fit and
    check transients run 20 ns; the trim's probes keep the trim's 16 ns.
90. **The compiled model and the fit's equations differed by 3e-6.** ngspice's
    echo prints 6 digits. Fix: `print` with numdgt 12; they agree within
    1e-6 (the bench fails above 1e-5).

## Plain decks

91. **Duty samples did not match the command bench.** The first duty deck
    read 49.676 / 50.774 % on sample 1 against 50.537 / 51.724. Cause: the
    fixture's load was instantiated before the IP, and the mismatch draws
    follow instance order, so the IP got another draw. Fix: each deck
    instantiates XDUT before it includes benches/fixture.spice, which says
    why; every figure of startup, duty, disabled and powerup then matched the
    command benches to the last printed digit at tt, ss and ff.

## Kvco linearity

92. **The tuning curve is flat at both ends of the control range.** The
    model bench reads the largest local Kvco over 0.45 to 1.15 V at 2.38 to
    2.61 times the mean slope and the smallest at 0.02 to 0.12 of it (every
    corner, over -40 to 85 C and 1.62 to 1.98 V). The fit shows why: the
    loads' triode device conducts only above Vsg of about 1.1 V at 27 C
    (about 70 to 80 uA of I_v against 106 to 127 uA at the top), so below
    about 0.6 V the ring runs on its poly alone, and above about 1.1 V vtoi's
    clamp holds I_v. Attempts, each a vtoi variant's DC sweeps (tailbias
    feeding vtoi, the corner's supply and temperature) through the model's
    fitted core law (dev screen, schematic vtoi, core law fitted on the
    extracted core; the present vtoi screens at max/mean 1.97 / 2.53 / 1.74
    and min/mean 0.09 / 0.03 / 0.06 at tt / ss / ff): (a) the floor cap
    doubled (W 2 to 4), the clamp halved (W 4 to 2) and Rs 42 to 247 um, so
    that the floor sits at the loads' onset and the branch reaches the
    clamp at 1.15 V: max/mean 3.25 / 2.55 / 3.15, min/mean 0.13 / 0.07 /
    0.13; (b) the same with Rs 150 um: 2.79 / 2.22 / 2.74 and 0.07 / 0.06 /
    0.09; (c) floor cap and clamp both W=3, Rs 120 um: 1.64 / 1.55 / 1.66 and
    0.25 / 0.05 / 0.21. None reaches 0.5: the loads conduct over only the top
    third of I_v, so a linear curve needs the loads to conduct from the slow
    end, which is a change of the drawn core's load against vtoi's diode
    (and of the swing), or a vtoi current at the slow end that the 0.15 mA
    budget does not hold. Listed in signoff/pending.

## Noise estimate

93. **The NB part at ss rests on a weak measurement (open).** The noise
    bench refers NB's noise to IREF through dNB/dIREF at 1 kHz and back to
    frequency through K_I = df/dIREF from two transients at IREF 19 and 21
    uA. At ss dNB/dIREF reads 0.07 kOhm against 1.09 and 1.88 kOhm at tt and
    ff, and K_I comes from a change of 1.4 to 1.9 MHz on 1950 MHz: the NB
    part read -70.4 dBc/Hz before tailbias's nbf hold and -67.7 after it,
    with the same 46 nV/rtHz on NB (noise ss, sign-off runs). Not traced;
    the phase-noise row is a stretch row and gates nothing. The next step is
    to take df/dNB directly (a transient with NB stepped through the
    fixture) instead of the ratio of two small differences.

## Model, continued

94. **The first model run found no compiled model.** ngspice answered
    "Unable to find definition of model lr": the `[spice] osdi` table had
    not gone into signoff/lugsail_ring.toml (an edit that matched no text;
    `signoff validate` passes without it), so the run's .spiceinit loaded
    no OSDI file. Fix: the table written before `[library]`; the bench's
    own deck and the test load nothing else.

## Pushing at the low supply end

95. **The pushing row hid a steeper slope under a 90 mV chord.** `carrier`
    took the slope between 1.62, 1.71, 1.80, 1.89 and 1.98 V and read 112.9
    MHz/V at ss, 85 C, while the slope over the first 20 mV was 142.5 MHz/V
    (dev whole-IP transients at that point, extracted core: 2432.8, 2435.6,
    2438.1, 2442.9 MHz at 1.62, 1.64, 1.66, 1.71 V), and 338 MHz/V at ss
    with low passives, 85 C. Fix of the bench: 20 mV steps from 1.62 to
    1.72 V, and the first step's difference measured again over a second
    window (0.02 to 0.15 MHz against 0.24 in the sign-off run). The bench
    then read 141.8 MHz/V at ss, 85 C on the former circuit.
96. **Why the hot, slow ring pushed at 1.62 V.** Dev transients at ss,
    85 C, 1.62 to 1.71 V (band 1, 0.887 V, extracted core), each with one
    part held ideal: with the ring tails as ideal currents and VP held at a
    fixed Vsg the slope was 1 to 30 MHz/V, so neither the band bank nor the
    pair has a knee there; VP held alone took 40 MHz/V off at every step
    (142.5 to 103.2, vtoi's I_v rises about 2 mV of Vsg over 90 mV of VDD);
    the tails' cascode made the knee. Its drain, the tail node, rides one
    pair Vgs under the ring's common mode and dips at 2f; at 1.62 V, hot,
    the cascode had 0.31 V across it, and the less Vds it had, the more the
    tail node's capacitance and the cascode's short-channel output
    conductance moved the delay with VDD. NC 50 / 100 / 150 mV lower read
    113 / 103 / 102 MHz/V; a wider cascode (W=64) or a longer one (L=0.25,
    0.35), with more capacitance on the tail node, read 171 to 311; the
    p-well junction at half its value read 120 and without it 87. At ss,
    -40 C, MID is already 0.176 V and the bottom device needs it: NC 50 /
    100 mV lower read 106 / 123 MHz/V and 0.540 / 0.499 Vpp. A VDD-tracking
    NC (ideal, dev) read 100 MHz/V at ss 85 C and 205 at ss -40 C, where the
    bottom's output conductance then moved the tail current with VDD.
    Fix: the NC diode made wider (L=1, W=8, nearer weak inversion, so it
    rises less with temperature) on a 2.65 kohm res_high_po that lifts the
    level back (tailbias): MID 0.174 V at ss -40 C as before and 0.248 V
    at ss 85 C (0.294 before). Pushing: 111.85 MHz/V at ss, 85 C, on the
    first 20 mV step, 91.8 at ss, -40 C, and 77.3 at ss with low passives,
    85 C (sign-off run of 2026-12-26 and the crossing's carrier run). NC
    settles in 2.52 ns at ss (2.18 before; bias_enable, schematic).

## Crossings, continued

97. **At ff devices with high passives, cold, the trimmed VCO misses the
    carrier (open).** tuning at ff_rc_high: with the band trimmed at 27 C,
    1.8 V (code 1, margin 1.003), f(1.2 V) is 2400.5 MHz at -40 C, 1.62 V
    and 2429.7 at 1.98 V (row 2500), and 2493.1 at 27 C, 1.62 V; the ring
    swings 0.472 Vpp at -40 C, 1.62 V, 1.2 V (row 0.5); carrier at -40 C
    cannot reach 2450 MHz (2416.7 MHz at 1.2 V). The crossings had run this
    corner only at 85 C, 1.98 V. Cause: tailbias takes the unit current
    from IREF across R0b (res_high_po), so with the resistors high a ring
    tail carries 0.349 mA at ff, -40 C against 0.532 with them low (dev
    operating points, one tail at 0.6 V, 1.62 V): with the triode loads
    fully on, I*R falls under the swing floor, and the fast end falls 3.5 to 3.7 %
    from 27 to -40 C against the trim's 0.3 % of margin. Code 0 would reach
    the carrier, but its f(0.4 V) at 27 C is 2469.5 MHz (row 2380): one
    code's range, f(1.2 V)/f(0.4 V) near 1.15, cannot hold the window, a
    bank step and this drift. Not mended; listed in signoff/pending at the
    crossing, as the specification allows. A mend would make the tails'
    current hold against the resistor corner (a reference drop that does
    not scale with the poly's sheet resistance), or widen each code's
    control range against the bank step.
