* vtoi: control voltage to load bias of the lugsail-ring delay cells
*
* VP is the gate of a diode pfet_01v8 (L=0.15 W=2) at VDD; the ring's triode loads
* (pfet_01v8 L=0.15 W=4 = 2x the diode, gate VP) copy its Vsg, so their conductance
* follows I_v and not VDD. I_v is a folded copy of a small input current I_b:
*   I_v = K * I_b,   I_b = min(I_f(VCTRL, T), I_fc) + min((VCTRL - Vgs(Mn)) / Rs, I_cl)
* K = 16 by device ratio (about 18 to 21 measured).
* - I_f: a wide nfet_01v8_lvt in weak inversion at 0.4 V, strongly PTAT, capped at
*   I_fc (2.3 uA): it holds the slow end's temperature drift (I_v at 0.4 V, 1.8 V:
*   1.2 / 14.2 / 35.7 uA at ss -40 C, tt 27 C, ff 85 C with the former W=26 floor
*   device; dev op runs, schematic, not rerun at W=60). vtoi's whole current at
*   0.4 V (vtoi_sweep iv_lo_ua, schematic): 9.3 / 29.8 / 54.1 uA at ss, tt, ff
*   with W=60, 8.5 / 22.8 / 46.8 with W=26; and the VCTRL-to-VP bandwidth at 0.6
*   and 0.8 V rose with the floor's current: 52.8 / 62.2 / 62.0 MHz against
*   31.3 / 39.8 / 44.9 (vtoi_sweep vp_bw_mhz).
* - Mn + Rs: the linear part, clamped at I_cl by a sink copied from IOFS (4.3 uA at
*   tt 27 C, rising with the tails' unit current, about 11 % from -40 to 85 C), so
*   the fast end is set by IREF and the tails' temperature slope, not by process:
*   I_v(1.2 V, 1.8 V) 127 / 120 / 115 uA at ff 85 C, tt 27 C, ss -40 C (dev op runs,
*   schematic; 117 / 122 / 136 with the former temperature-flat IOFS).
* - Folding: VP needs only the output cascode's few hundred mV, so the V-to-I branch
*   keeps its headroom at 1.62 V, and the wide floor device sits on the small node A,
*   not on VP.
* Supply pushing: every node whose voltage moves with VDD is the drain of a cascode,
* so no copy sees its Vds move:
* - the input devices Mn and Mf drain into a2, held by an NMOS cascode (gate Dt,
*   VSS-referenced) at 0.4 to 0.6 V: their drain no longer follows A;
* - both PMOS mirrors are low-voltage cascode mirrors whose cascode gates sit on the
*   IOFS pin, VDD - Vsg(Mq) - I*Rq at the IOFS current: input and output bottoms sit
*   at the same Vsd, 0.27 to 0.51 V, in saturation, whatever VDD is;
* - the output NMOS mirror's self-cascode gets its cascode gate I_G*Rg above G, so
*   its bottoms leave near-triode at the currents of the carrier.
*   I_v over VDD 1.62..1.98 V at VCTRL 0.59 / 0.68 V: +1.0 / +1.0 % at tt 27 C,
*   +1.1 / +1.1 % at ss -40 C, +1.0 / +1.1 % at ff 85 C, where the plain self-cascode
*   mirrors gave +7.5 / +7.2, +8.9 / +7.9 and +7.0 / +6.8 % (dev op runs, schematic).
* - Reference: IOFS (tailbias, a cascoded quarter unit, 4.3 uA) into the PMOS
*   cascode mirror, copied 1:1 into the NMOS diode D (through Rd, whose top Dt biases
*   the input cascode); D's copies are the floor cap and the clamp.
* EN low: tailbias cuts IOFS, so D, Dt, the cap, the clamp and the input cascode
* fall and every branch stops; a keeper of a few uA then holds VP near VDD - |Vt|.
* No branch is added: the three resistors carry branch currents that already flow.
* Junction areas: fingers of width W/nf with 0.29 um diffusions; shared diffusions
* counted once (drains nf/2, sources nf/2 + 1 for even nf).
*
.subckt vtoi VDD VSS EN VCTRL IOFS VP
* the diode: kept at L=0.15 W=2, the ring's loads are sized against it
xmp  VP VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
*
* --- output: NMOS mirror 1:16 into VP --------------------------------------------------
* top device, lvt L=0.35 (the lowest Vt), gate on Gc: holds Mo's drain at Gc - Vgs,
* 0.09 to 0.22 V, whatever VP is; W=32 so that VP can fall to 0.25 V before it
* leaves saturation (at ss -40 C, 1.62 V, VCTRL 1.2 V VP is 0.19 V and it is in
* triode: I_v moves +5 % over 1.62..1.98 V there, dev op run). A longer (L=1 W=128)
* or wider (L=0.35 W=64) top gave a flatter copy but put its gate charge on the
* signal path: vp_bw 10 and 27 MHz against 39 (vtoi_sweep, tt, schematic)
xmoc VP Gc y VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=32 nf=8 as=5.8 ad=4.64 ps=47.9 pd=38.32
* bottom: 16 x the diode's bottom (L=0.5, 8 fingers of 4 um), at the same Vds as the
* diode's bottom, so the ratio holds
xmo  y G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 as=5.8 ad=4.64 ps=47.9 pd=38.32
* the input pair: bottom W=2 L=0.5, top lvt W=2 L=0.35 (1/16 of the output pair)
xmg  yg G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmgc G Gc yg VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Rg: 20 um of 0.35 um res_high_po, about 21 kOhm: I_G * Rg lifts the tops' gates
* 0.07 to 0.09 V above G at the carrier's currents (3 to 4 uA), 0.14 V at the fast
* end, so both bottoms sit deeper in saturation and the copy moves 0.7 % less over
* 1.62..1.98 V; G is still driven by a current, so vp_bw loses only 1 MHz; 40 um
* flattened 0.1 % more but lost 3 MHz of vp_bw and moved the ss fast end +7.4 %
* instead of +5.1 % (dev op runs, vtoi_sweep tt, schematic)
xrg  Gc G VSS sky130_fd_pr__res_high_po_0p35 L=20
*
* --- PMOS mirror 1:1 from A into Gc: low-voltage cascode -------------------------------
* bottoms pfet_01v8_lvt L=0.5 W=2: the pair needs Vsg 0.5 to 0.9 V at 1 to 7 uA, so A
* sits 0.75 V or more above VSS at 1.62 V (a pfet_01v8 L=0.5 diode needs 1.2 V at ss
* -40 C); the input bottom's gate is A, the input cascode's drain
xmp1 x1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp2 x2 A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* cascodes, gates on the IOFS pin (VDD - 0.85 to 1.2 V, VDD-referenced at a fixed
* current): the bottoms' drains sit at IOFS + Vsg(cascode), Vsd 0.27 to 0.51 V at every
* current and VDD; lvt L=1 for the gain that holds x2 within a few mV while Gc's Vsd
* moves 0.36 V (the self-cascode, gates on A, let x2 move 18 mV: +3.0 %, dev op run
* tt, VCTRL 0.75 V). W=4: its source (x1, x2) is on the signal path, and W=16 put
* its gate charge there (vp_bw at ff 85 C 36 MHz against 46 for the self-cascode;
* W=4: 45; dev ac runs of the vtoi_sweep deck); W=4 costs 0.1 % of flatness
xmp1c A IOFS x1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2c Gc IOFS x2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
*
* --- input branches into A, through the cascode ----------------------------------------
* input cascode: lvt L=0.5 W=8 (2 fingers of 4 um), gate Dt (0.94 to 1.11 V over the
* corners): holds a2 at 0.41 to 0.59 V whatever A is, so the drains of Mn and Mf no
* longer follow VDD (Mf in weak inversion moved +8.5 % over 1.62..1.98 V with its
* drain on A, dev op run tt). L=0.5 for the gain; W=8: W=32 raised a2 by 0.05 V but
* cost 5 MHz of vp_bw; gate on VCTRL instead left Mf in triode and the cascode's DIBL
* moved a2 (+7.8 % at 0.4 V, tt); at 1.62 V, ss -40 C, 1.2 V it keeps 0.34 V of Vds
* (A at 0.79 V)
xcn  A Dt a2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* V-to-I device: lvt L=0.5 (output conductance against the diode), W=1 at a few uA
xmn  a2 VCTRL ns VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Rs: 42 um of 0.35 um res_high_po, about 45 kOhm: the slope, so that the branch
* reaches the clamp near VCTRL 1.0 to 1.1 V at every corner; its +6.5 % from -40 to
* 85 C is met by Vgs(Mn) falling. Above that, a2 (0.41 to 0.45 V) leaves Mn at the
* edge of triode, and Mn and the clamp share the limit: I_v(1.2 V) 115 to 127 uA
xrs  ns nk VSS sky130_fd_pr__res_high_po_0p35 L=42
* clamp: the reference's size (W=4, 2 fingers of 2 um as Md), the IOFS current
xmcl nk D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
* Mf, the PTAT floor: lvt at L=0.35 (the shortest lvt, the lowest Vt), W=60 in 4
* fingers of 15 um: in weak inversion at 0.4 V up to 85 C; its current rises about
* twelvefold from -40 to 85 C at tt as Vt falls and the thermal voltage grows, so
* the loads' conductance at the slow end rises when hot. That holds the slow
* end's drift: on the extracted core, whose tail nodes carry the p-well junction
* and wiring, the ring's swing at 0.4 V grows to 1 Vpp at ss 85 C and its
* frequency falls 6 % from 27 C; the drift at 0.4 V (ss, tuning, with the 3.5 um
* R0b of tailbias) read 8.75 % at W=26, 7.74 % at W=40 and 6.93 % at W=60, while
* the drift at 0.8 and 1.2 V stayed 3.0 and 3.4 %. Its cap (below) holds the fast
* corners. W=26 (was 20) had made up most of the DIBL current lost with its drain
* at a2 (0.5 V) instead of A (1.2 to 1.5 V) (dev op runs)
xmf  a2 VCTRL nfl VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=4 as=13.05 ad=8.7 ps=91.74 pd=61.16
* floor cap: half the reference (one 2 um finger), 2.3 uA of I_b, about 40 uA of I_v
* above VCTRL 0.55 V; at the slow end it sits in triode under a few mV
xmfc nfl D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
*
* --- reference: IOFS into a PMOS cascode mirror, copied 1:1 into the NMOS diode D ------
* bottoms lvt L=2 W=4: saturated at the 0.33 to 0.37 V of Vsd that Rq leaves (L=2
* W=2, at twice the current density, sat in triode at 0.28 V and the copy moved
* +0.7 % over 1.62..1.98 V); L=2 for a low output conductance
xmq  x1q nq VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmq2 xq nq VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* cascodes lvt L=1 W=8 (2 fingers of 4 um), gates on the IOFS pin: L=1 for the gain
* that holds xq within 9 mV over 1.62..1.98 V; W=8 for a low Vsg
xmqc nq IOFS x1q VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xmq2c Dt IOFS xq VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* Rq: 60 um of 0.35 um res_high_po, about 61 kOhm: 0.22 to 0.29 V at 3.7 to 4.7 uA
* (the IOFS current over corners and temperature, dev op runs) below the
* bottoms' gate nq sets the cascode gates (the IOFS pin) and so the bottoms' Vsd;
* the pin then sits at 0.42 V (ss -40 C, 1.62 V), where the tailbias sink still copies
* within 0.15 % over 1.62..1.98 V
xrq  nq IOFS VSS sky130_fd_pr__res_high_po_0p35 L=60
* Rd: 80 um of 0.35 um res_high_po, about 80 kOhm: Dt = D + 0.32 to 0.38 V, the input
* cascode's gate; it leaves the output cascode 0.17 V of Vsd at ss -40 C, 1.62 V
xrd  Dt D VSS sky130_fd_pr__res_high_po_0p35 L=80
* NMOS diode D: nfet_01v8 L=0.5, 2 fingers of 2 um, the finger of every sink on D
* (unequal finger widths gave copies 9 % apart between ss and ff, dev op runs)
xmd  D D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
*
* --- keeper (EN low only) ---------------------------------------------------------------------
* rest level: EN low stops every branch; a keeper of a few uA then holds VP near VDD -
* |Vt| so enable slews only the overdrive instead of the 0.7 V from the leakage level
xkip enbv EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkin enbv EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* keeper: two L=8 devices in series, half the current of one (a single L=8 device
* took 8.5 uA at ff 85 C, 1.98 V, and the IP's disabled current was 10.05 uA against
* its 10 uA row; bias_enable ff). L=20 (the end of the model bins) gave a false state
* at ss (192 uA with its gate at 0 V)
xmk  VP enbv nk2 VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmk2 nk2 enbv VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends vtoi
