* tailbias: tail and cascode bias of the lugsail-ring delay cells and output buffer
*
* NB: gate of every tail's bottom device, in units of nfet_01v8 W=4 L=0.5 (20 uA a
*     unit at 27 C, rising with temperature, see the reference below): 28 units in
*     each ring tail (one L=0.5 W=112 device), 12 in the output buffer's.
* NC: gate of every tail's cascode (ring: nfet_01v8 L=0.15 W=32; output buffer: 12
*     units of nfet_01v8 L=0.5 W=4); EN low pulls it to VSS, which cuts every tail.
* IOFS: cascoded quarter-unit sink (about 4.3 uA at tt 27 C): the reference current of
*     vtoi, which copies it into its floor cap and fast-end clamp; EN low opens its
*     own series switch.
* IREF: 20 uA into the pin. The reference stack always conducts, so the pin and NB
*     never move with EN (design review DR-1).
*
* Reference: a wide-swing cascode pair whose bottom's gate (ng) sits V_x = I*R0b
* (84 mV at tt 27 C) above NB. The units on NB therefore run at a lower current density
* than the reference, nearer weak inversion, where a fixed step of gate voltage
* costs a share of current that shrinks as the thermal voltage grows: the unit
* current rises with temperature while IREF is flat. That slope offsets the ring's
* own fall of frequency with temperature at the middle and fast end of the control
* range. The reference bottom is 0.47 of a unit, so a unit still carries 20 uA
* at 27 C. Unit current over -40 / 27 / 85 C (one delay cell's tail, drain at 1.0 V,
* dev op runs of this subcircuit with the sign-off's corner files): tt 1.8 V 17.8 /
* 20.0 / 21.1 uA (+18.6 %), ss 1.62 V 16.7 / 19.0 / 20.1 (+20.6 %), ff 1.98 V 19.5 /
* 21.6 / 22.6 (+16.0 %); the former 2.5 um R0b gave +11.2, +12.4 and +9.9 %, the
* plain reference -3.8 % at tt. V_x is an absolute I*R: the res corners move it,
* so a unit carries less at ss and more at ff than at tt; the band trim takes that
* up.
* The drop across R0 (0.30 V at tt with the 2.5 um R0b, 0.32 V now) puts the reference's bottom at the Vds of a
* tail's bottom (0.24 to 0.26 V against 0.22 to 0.35 V over temperature at tt) when
* NC sits near the pin voltage P (op runs with the 2.5 um R0b, not rerun).
* Everything else copies NB (through nbf): the NC branch and IOFS carry the same
* temperature slope as the tails, so vtoi's clamp and floor cap rise with it too.
* NC branch: a copy of the unit (2 units sunk from a PMOS diode, mirrored x2 = 80 uA)
* into a wide diode on a resistor (NC 1.07 V at ss -40 C, 1.12 V at ss 85 C, 1.62 V;
* dev whole-IP transients). The x2 PMOS copy's Vsd is VDD - NC, so NC still moves
* with VDD (8 mV from 1.62 to 1.71 V at ss 85 C, same runs); the pushing rows
* include it.
* Slew: a PMOS boost charges NC at enable until a 1:2 replica of the NC diode
* draws the 8 uA of a 0.2x mirror copy, then lets go.
* Enable: NC settles in 2.06 / 2.52 / 1.79 ns and the IOFS current in 1.96 / 2.32 /
* 1.68 ns at tt / ss / ff (bias_enable, 2 % of the mean over 390 to 400 ns,
* schematic). What had held them for 10 to 80 ns, and what mends it:
* - NB's enable bump (the tails' bottoms leaving triode when their cascodes turn
*   on; 182 / 248 mV*ns over NB's final at tt / ff in the bench, with one ring
*   tail, more in the IP) leaked through the 30 ns filter and lifted nbf by 6.8 /
*   9.3 mV, which decayed with the filter: NC and IOFS follow nbf (about 3.5 mV of
*   NC and 1 % of IOFS a mV). nbf is now held, not filtered, while NB bumps: it is
*   cut from NB at enable and joined again 19 to 34 ns later (sample and hold below),
*   and stays within 0.6 mV of its final value from 3 ns after EN;
* - IOFS's cascode had NC on its gate, so the boost's overshoot and dip (1.27 then
*   0.97 V at ff) reached the stack's drain; its gate is now the IREF pin, which
*   never moves with EN, and EN opens a series switch at the pin;
* - vtoi's IOFS pin slews 0.5 to 1 V over 30 to 40 ns after EN (its cascode gates,
*   about 85 to 170 fF by its slew, charged by the IOFS current itself); the sink's
*   own capacitance on the pin (the cascode's drain, 2.4 fF in an ac run at ff)
*   takes C dV/dt out of the pin current: about 1 % low at ss while the pin slews,
*   inside the 2 % band but the largest part left (a pre-bias of vtoi's pin would
*   remove it; not done).
*
.subckt tailbias VDD VSS EN IREF NB NC IOFS
* --- reference, always on -----------------------------------------------------
* R0a: 11.5 um of 0.35 um res_high_po: 0.235 V at 19 uA (the fixture's 1 MOhm takes
* 1 uA); with R0b the pin sits 0.32 V above NB at tt 27 C (dev op run)
xr0  IREF ng VSS sky130_fd_pr__res_high_po_0p35 L=11.5
* R0b: 3.5 um, about 4.4 kOhm with its head: V_x 82 to 87 mV over -40..85 C at
* tt (dev op runs), the tails' gate below the reference's. 1 um gave +3.3 % of unit current over -40..85 C,
* 1.5 um +6.0, 2 um +8.7, 2.5 um +11.2, 3.5 um +18.6 (tt, dev op runs). On the
* extracted core the ss drift at the slow end (0.4 V) read 9.9 % with 2.5 um
* and 8.75 % with 3.5 um (tuning ss); 4.5 um (W 1.62 below) read 8.25 % but
* left the ring swing 0.512 Vpp at ss -40 C, 1.2 V (row: 0.5), and the rest of
* the slow-end drift is the loads' (vtoi's floor device takes it)
xr0b ng NB VSS sky130_fd_pr__res_high_po_0p35 L=3.5
* cascode of the reference, gate at the pin: the unit cascode's size
xmc0 NB IREF ns0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bottom of the reference, gate on ng: W=1.88 (0.47 of a unit) sets a unit at
* 20.0 uA at tt 27 C with the 3.5 um R0b (W=2.2 with 2.5 um); the NC branch copies
* the same ratio and lifts the tails' Vds, so the unit current moves 1.5 % per %
* of this width (dev op runs)
xmb0 ns0 ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.88 as=0.545 ad=0.545 ps=4.34 pd=4.34
*
* --- enable ---------------------------------------------------------------------
* local inverter for EN-bar; minimum devices, it drives one small gate and the
* channel of xmdm
xinp enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinn enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
*
* --- NC branch: 40 uA sink, PMOS diode, x2 mirror --------------------------------
* the sink's gate is NB through a sample and hold and a 30 ns low-pass: NB is
* constant while EN is low (DR-1), so nbf is already right at enable; the hold
* then keeps the 50 to 90 mV bump that the tails put on NB for 10 to 30 ns (one
* ring tail in the bench; three and the buffer's in the IP) out of nbf, where
* the 30 ns filter alone let 4 to 9 mV of it in, and NC and IOFS followed it for
* 10 to 80 ns (bias_enable at tt / ss / ff, schematic).
* Track switch while EN is low (NB still): a minimum lvt PMOS, gate EN, body on NB
* (its own n-well), so it also conducts with VDD at 0, where IREF alone already
* holds NB: at power-up with EN tied high nbf then starts at NB. An NMOS gated by
* EN-bar (first cut) was off at VDD = 0, the operating point left nbf at 0.06 V,
* and the powerup row read 40 ns at tt, ss and ff (nbf charging through the
* 30 ns filter after the hold let go); now 4.02 / 5.22 / 4.15 ns (powerup).
* Its turn-off charge is part of the enable balance (xmdm below)
xsw1 nbr EN NB NB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* track switch once edn is low: edn is at VDD while EN is low and, after EN rises,
* ramps down and joins nbf to NB again; the same PMOS as xsw1 (body on NB);
* minimum width, because edn's ramp couples through its overlap into nbf
* (with NMOS switches of W=1 and W=0.42, nbf crept 0.3 and 0.2 mV by 50 ns after
* EN at tt; bias_enable probes, schematic)
xsw2 nbr edn NB NB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* edn preset to VDD while EN is low
xedp edn EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* edn ramp: a small copy of the unit from NB itself (W/L 1/19 of a unit's), on only
* while EN is high (xeds), into 25 fF: edn passes NB - 0.45 V about 19 / 26 / 34 ns
* after EN at ff / tt / ss, when NB is within 0.8 / 0.2 / 0.1 mV of its final
* value. Gated from NB, which the reference holds with or without VDD and EN, the
* hold has one operating point. The first cut charged an NMOS-switch gate from a
* copy of the NC branch's PMOS diode: with EN high, that diode needs nbf and nbf
* needed the gate, so the operating point had a second, floating solution (nbf
* near 0): ngspice failed its gmin stepping at every carrier transient, fell back
* to a transient operating point at some, and one of those (ss -40 C, 1.62 V)
* started from nbf held low and read 151 MHz/V of pushing (carrier ss, against
* 82.6 with the former circuit); the op now converges as before.
xedn edn NB eds VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* series switch: no current while EN is low (without it the disabled current
* rose 1.3 to 2.2 uA; bias_enable ioff_ua)
xeds eds EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 25 fF to VSS: with EN tied high, edn stays low while VDD comes up, so nbf tracks
* NB at power-up
xced edn VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
xrf  nbr nbf VSS sky130_fd_pr__res_high_po_0p35 L=93
* 0.3 pF (150 um2): holds nbf against the sink's own gate-charge step at enable
xcf  nbf VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12.5
* sink: two units (W=8) of bottom and cascode, cascode gate at the pin (always on),
* so the sink does not follow VDD - Vsg(PMOS diode); the PMOS diode (Vsg 1.24 V at
* ss, 1.62 V, -40 C) leaves 0.35 V, where the cascode is at the edge of triode and
* the pair keeps 98 % of its current (as a tail with its drain at 0.3 V)
xmsb ns1 nbf VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsc ns2 IREF ns1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* enable brings the sink bottom and the IOFS stack from deep triode to their
* operating points, which gives up gate charge onto nbf; this device, off while EN
* is low and on after, takes that charge back, together with xsw1's turn-off.
* With nbf held, nothing else moves it: W=3.3 leaves nbf +0.47 / +0.14 / +0.51 mV
* off its final value 3 ns after EN at tt / ss / ff, and no further off after;
* 3.1 left iofs_settle at 22 ns at tt and ss (nbf high), 3.5 at 24 ns at ss (nbf
* 0.5 mV low) (bias_enable and its probes, schematic; with the NMOS track switch
* of the first cut 3.1 had balanced). W=2.4 had been sized against the former
* 24 ns window.
xmdm enb nbf enb VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3.3 as=0.957 ad=0.957 ps=7.18 pd=7.18
* series switch: EN low opens the sink, 20 mV drop at 40 uA
xmss gp EN ns2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* EN low lifts the PMOS gates to VDD, so the mirror is off and draws nothing
xmpu gp EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* PMOS diode, 40 uA. L=0.35: at L=0.5 |Vt| is near 1 V and the diode would need
* Vsg 1.44 V at ss -40 C; at 0.35 it needs 1.24 V; the x2 copy moves 25 %/V with
* its Vsd (VDD - NC), a quarter of what a resistor feed from VDD would
xmpd gp gp VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
* x2 copy into the NC diode: 80 uA, the branch current
xmpm NC gp VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=24 as=6.96 ad=6.96 ps=48.58 pd=48.58
* 0.2x copy: 8 uA pull-up of the boost's sense node (fast enough to hand over
* within about 0.1 ns)
xmpc nh1 gp VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2.4 as=0.696 ad=0.696 ps=5.38 pd=5.38
* NC diode on a resistor: NC = Vgs(xmd) + I*R(xrnc) sets MID, the ring cascodes'
* source. W=8 at L=1 sits near weak inversion, so NC rises little with the tails'
* PTAT current and the hot cascode keeps its Vds; the resistor sets the level so
* the cold bottom keeps its own: MID 0.174 / 0.248 V at ss -40 / 85 C, 1.62 V (dev
* whole-IP transients, extracted core). Pushing 91.8 / 111.9 MHz/V at ss -40 /
* 85 C (carrier, sign-off run; the former diode: doc/failures.md note 96)
xmd  NC NC ncs VSS sky130_fd_pr__nfet_01v8 L=1 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 2.65 kohm at tt (409 ohm of heads + 471.7 ohm/um * (L + 0.247)): 0.21 V at 80 uA
xrnc ncs VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.5
* EN low pulls NC to VSS
xmpdn NC enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
*
* --- slew boost ------------------------------------------------------------------
* sense: 1:2 replica of the NC diode and its resistor (W=4 against 8, 5.3 kohm
* against 2.65; 40 uA at the final NC) against the 8 uA copy;
* nh1 falls when NC is about 0.15 V below its final value, which leaves for the
* hand-over delay (0.1 ns at 1 V/ns) and keeps nh1 firmly low once settled
xmi  nh1 NC nis VSS sky130_fd_pr__nfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 5.3 kohm at tt (the same head and body law as xrnc), twice xrnc's
xrni nis VSS VSS sky130_fd_pr__res_high_po_0p69 l=10.1
* EN low holds nh1 high (the 8 uA copy is off then)
xmhp nh1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* nh = NAND(EN, nh1): low only while enabled and NC below its target
xna1 nh EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xna2 nh nh1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xna3 nh nh1 nna VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
xna4 nna EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
* boost PMOS: NC settles 1.7 to 2.2 ns after EN (bias_enable, one ring tail on NC)
xmbst NC nh VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 as=0.348 ad=0.348 ps=3.78 pd=3.78
*
* --- IOFS: a quarter unit, cascoded: the reference current of vtoi ------------------
* vtoi turns this sink into its own NMOS bias (the floor cap and the fast-end clamp),
* so its value sets the fast end of the tuning curve. A quarter unit keeps that
* reference branch small; made of four unit devices in series (W=4 L=0.5 each, gates
* on nbf), it copies a unit / 4 and so the unit's temperature slope: 3.95 / 4.28 /
* 4.42 uA at tt 1.8 V, -40 / 27 / 85 C; 3.70 at ss -40 C 1.62 V, 4.73 at ff 85 C
* 1.98 V (dev op runs, schematic). A single narrow W=1 device gave 3.4 (ss) to
* 4.3 uA (ff) where the stack gave 4.4 throughout (former reference, dev op runs).
* Bottom gates on nbf, not NB: NB carries the tails' 50 mV enable bump for about
* 8 ns (to 2 %), which would reach IOFS and VP.
* IOFS current 4.247 / 3.507 / 4.828 uA at tt / ss / ff (bias_enable final,
* schematic) against 4.260 / 3.494 / 4.868 with the cascode's gate on NC: the
* stack's drain now sits at 0.34 to 0.35 V at every corner (0.29 to 0.48 V before).
xmo1 nos nbf no2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo2 no2 nbf no3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo3 no3 nbf no4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo4 no4 nbf VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* cascode, gate at the IREF pin (always on, like the NC sink's cascode): holds the
* stack's drain at 0.34 to 0.35 V; on NC it copied NC's enable overshoot and dip
* into the stack's drain, and IOFS settled only after NC had (3.1 to 3.5 ns at ss
* with a 0.2 to 0.4 ns filter between NC and its gate; bias_enable, schematic)
xmoc nox IREF nos VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* series switch, EN low opens IOFS (minimum: in triode it adds little to the
* cascode's drain on the pin); a cascode here instead would need headroom that
* the pin, 0.42 to 0.5 V at ss (vtoi), does not have
xmos IOFS enf nox VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* its gate through 14 um of res_high_po and an 18 fF MIM, about 0.3 ns: with the
* bare EN edge the pin current rang at the transient's 50 ps step (about 2 % at ff,
* decaying over 20 ns, a trapezoidal-integration artefact that the bench reads),
* and with 0.1 ns (10 um, 8 fF) too; 0.3 ns keeps it under 0.4 % 3 ns after EN, and
* 0.4 ns (20 um) made ss settle in 2.85 ns against 2.32 (bias_enable, schematic)
xref EN enf VSS sky130_fd_pr__res_high_po_0p35 L=14
xcef enf VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends tailbias
