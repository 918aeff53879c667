* tailbias: tail and cascode bias of the lugsail-ring delay cells and output buffer
*
* NB: gate of every tail's bottom device (nfet_01v8 W=4 L=0.5, 20 uA a unit).
* NC: gate of every tail's cascode (nfet_01v8 W=4 L=0.5); EN low pulls it to VSS,
*     which cuts every tail and IOFS.
* IOFS: cascoded quarter-unit sink (about 4.4 uA): the reference current of vtoi,
*     which copies it into its floor cap and fast-end clamp.
* IREF: 20 uA into the pin. The reference stack always conducts, so the pin and NB
*     never move with EN (design review DR-1).
*
* Reference: a wide-swing cascode pair. IREF drops I*R0 = 0.28 V across R0, which
* puts the reference's bottom device at the same Vds as a tail's bottom device when
* NC equals the pin voltage P = NB + 0.28 V; the units then copy the reference
* current 1:1 (a plain diode at Vds = Vgs gives units at Vds = 0.25 V 8 to 12 % less).
* NC branch: a VDD-independent copy of IREF (2 units sunk from a PMOS diode,
* mirrored x2 = 80 uA) into a diode that sits near P, so NC does not follow VDD.
* Slew: a PMOS boost charges NC at enable until a 1:2 replica of the NC diode
* draws the 8 uA of a 0.2x mirror copy, then lets go.
*
.subckt tailbias VDD VSS EN IREF NB NC IOFS
* --- reference, always on -----------------------------------------------------
* R0: 14 um of 0.35 um res_high_po, about 15 kOhm: 0.28 V at 19 uA (the fixture's
* 1 MOhm takes 1 uA), tails' bottom Vds 0.26 V, 60 mV over Vdsat at ff 85 C
xr0  IREF NB VSS sky130_fd_pr__res_high_po_0p35 L=14
* cascode of the reference, gate at the pin: the unit cascode's size
xmc0 NB IREF ns0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bottom of the reference: the unit's size, so a unit copies IREF 1:1
xmb0 ns0 NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
*
* --- enable ---------------------------------------------------------------------
* local inverter for EN-bar; minimum devices, it drives three small gates
xinp enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinn enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
*
* --- NC branch: 40 uA sink, PMOS diode, x2 mirror --------------------------------
* the sink's gate is NB through a 30 ns low-pass: NB is constant while EN is low
* (DR-1), so nbf is already right at enable, and the 50 mV bump that 32 tail
* bottoms put on NB when their cascodes turn on (triode to saturation) never
* reaches the NC branch, which would copy it onto NC 2.7 times larger
xrf  NB nbf VSS sky130_fd_pr__res_high_po_0p35 L=93
* 0.3 pF (150 um2): holds nbf against the sink's own gate-charge step at enable
xcf  nbf VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12.5
* sink: two units (W=8) of bottom and cascode, cascode gate at the pin (always on),
* so the sink does not follow VDD - Vsg(PMOS diode); the PMOS diode (Vsg 1.24 V at
* ss, 1.62 V, -40 C) leaves 0.35 V, where the cascode is at the edge of triode and
* the pair keeps 98 % of its current (as a tail with its drain at 0.3 V)
xmsb ns1 nbf VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsc ns2 IREF ns1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* enable brings the sink bottom from deep triode to saturation, which gives up gate
* charge onto nbf (+13 mV); this device, off while EN is low and on after, takes
* that charge back
xmdm enb nbf enb VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 as=0.464 ad=0.464 ps=3.78 pd=3.78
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
* NC diode: at 80 uA its Vgs is near the pin voltage P (Vov about 0.38 V), NC
* 0.99 to 1.07 V over the corners; L=1 keeps that Vov with a small area; its 1/gm
* sets the final settling
xmd  NC NC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2.2 as=0.638 ad=0.638 ps=4.98 pd=4.98
* EN low pulls NC to VSS
xmpdn NC enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
*
* --- slew boost ------------------------------------------------------------------
* sense: 1:2 replica of the NC diode (40 uA at the final NC) against the 8 uA copy;
* nh1 falls when NC is about 0.15 V below its final value, which leaves for the
* hand-over delay (0.1 ns at 1 V/ns) and keeps nh1 firmly low once settled
xmi  nh1 NC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.1 as=0.319 ad=0.319 ps=3.2 pd=3.2
* EN low holds nh1 high (the 8 uA copy is off then)
xmhp nh1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* nh = NAND(EN, nh1): low only while enabled and NC below its target
xna1 nh EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xna2 nh nh1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xna3 nh nh1 nna VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
xna4 nna EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
* boost PMOS: with 32 unit tails on NC, NC settles 1.3 to 2.8 ns after EN (bias_enable)
xmbst NC nh VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 as=0.348 ad=0.348 ps=3.78 pd=3.78
*
* --- IOFS: a quarter unit, cascoded: the reference current of vtoi ------------------
* vtoi turns this sink into its own NMOS bias (the floor cap and the fast-end clamp),
* so its value sets the fast end of the tuning curve. A quarter unit (about 4.3 uA)
* keeps that reference branch small; made of four unit devices in series (W=4 L=0.5
* each, gates on nbf), it copies IREF/4 within 2 % at every corner and temperature,
* where a single narrow W=1 device gave 3.4 (ss) to 4.3 uA (ff) (dev op runs).
* Bottom gates on nbf, not NB: NB carries the tails' 50 mV enable bump for about
* 8 ns (to 2 %), which would reach IOFS and VP.
xmo1 nos nbf no2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo2 no2 nbf no3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo3 no3 nbf no4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo4 no4 nbf VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* cascode, gate NC: holds the stack's drain near the reference's, and EN low (NC at
* VSS) cuts IOFS with every tail
xmoc IOFS NC nos VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends tailbias
