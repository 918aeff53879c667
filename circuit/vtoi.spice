* vtoi: control voltage to load bias of the lugsail-ring delay cells
*
* VP is the gate of a diode pfet_01v8 (L=0.15 W=2) at VDD; the ring's triode loads
* (pfet_01v8 L=0.15 W=4 = 2x the diode, gate VP) copy its Vsg, so their conductance
* follows I_v and not VDD. I_v is a folded copy of a small input current I_b:
*   I_v = K * I_b,   I_b = min(I_f(VCTRL, T), I_fc) + min((VCTRL - Vgs(Mn)) / Rs, I_cl)
* K = 16 by device ratio (about 18 measured).
* - I_f: a wide nfet_01v8_lvt in weak inversion at 0.4 V, strongly PTAT, capped at
*   I_fc (2.3 uA): it holds the slow end's temperature drift (I_v at 0.4 V: 1.2 /
*   14 / 34 uA at ss -40 C, tt 27 C, ff 85 C; dev op runs).
* - Mn + Rs: the linear part, clamped at I_cl (4.6 uA) by a sink copied from IOFS, so
*   the fast end is set by IREF and not by process: I_v(1.2 V) 117 to 126 uA over
*   ss/tt/ff at -40 and 85 C (dev op runs), where the unclamped, unfolded cut gave 97
*   (ss, 1.62 V) to 166 uA (ff).
* - Folding: VP needs only the output cascode's few hundred mV, so the V-to-I branch
*   keeps its headroom at 1.62 V, and the wide floor device sits on the small node A,
*   not on VP.
* - Every mirror is a pair of self-cascoded devices (a bottom device under a wider or
*   lower-Vt top device, both gates on the input node): input and output bottoms sit
*   at the same small Vds whatever their region, so the copy is exact to the device
*   ratio and its output's drain (VP, which moves 1:1 with VDD) does not enter.
* - Reference: IOFS (tailbias, a cascoded quarter unit, 4.4 uA) out of a PMOS diode,
*   copied 1:1 into an NMOS diode D whose copies are the floor cap and the clamp.
* EN low: tailbias cuts IOFS, so D, the cap and the clamp fall and every branch
* stops; a keeper of a few uA then holds VP near VDD - |Vt|.
* Junction areas: fingers of width W/nf with 0.29 um diffusions; shared diffusions
* counted once (drains nf/2, sources nf/2 + 1 for even nf).
*
.subckt vtoi VDD VSS EN VCTRL IOFS VP
* the diode: kept at L=0.15 W=2, the ring's loads are sized against it
xmp  VP VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
*
* --- output: NMOS mirror 1:16 into VP --------------------------------------------------
* top device, lvt L=0.35 (the lowest Vt), gate on G: holds Mo's drain at G - Vgs, 0.1
* to 0.14 V, whatever VP is; W=32 so that VP can fall to 0.25 V (ss, 1.62 V, fast end)
* before it leaves saturation
xmoc VP G y VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=32 nf=8 as=5.8 ad=4.64 ps=47.9 pd=38.32
* bottom: 16 x the diode's bottom (L=0.5, 8 fingers of 4 um), near triode at Vds 0.1 V
* as the diode's bottom, so the ratio holds
xmo  y G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 as=5.8 ad=4.64 ps=47.9 pd=38.32
* the input pair: bottom W=2 L=0.5, top lvt W=2 L=0.35 (1/16 of the output pair)
xmg  yg G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmgc G G yg VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
*
* --- PMOS mirror 1:1 from A into G --------------------------------------------------------
* pfet_01v8_lvt: the pair needs Vsg 0.5 to 0.9 V at 1 to 7 uA, so A sits 0.75 V or more
* above VSS at 1.62 V and Mn stays saturated up to VCTRL 1.2 V (a pfet_01v8 L=0.5 diode
* needs 1.2 V at ss -40 C). Bottoms L=0.5 W=2; tops L=0.35 W=8 (4x wider, shorter: a
* lower Vsg, so the bottoms keep a few tenths of a volt of Vsd)
xmp1 x1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp1c A A x1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xmp2 x2 A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp2c G A x2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
*
* --- input branches into A -------------------------------------------------------------------
* V-to-I device: lvt L=0.5 (output conductance against the diode), W=1 at a few uA
xmn  A VCTRL ns VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Rs: 42 um of 0.35 um res_high_po, about 45 kOhm: the slope, so that the branch
* reaches the clamp near VCTRL 1.0 to 1.1 V at every corner; its +6.5 % from -40 to
* 85 C is met by Vgs(Mn) falling
xrs  ns nk VSS sky130_fd_pr__res_high_po_0p35 L=42
* clamp: the reference's size (W=4, 2 fingers of 2 um as Md), 4.6 uA: I_v stops at
* about 120 uA (K x (I_cl + I_fc)) at every corner
xmcl nk D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
* Mf, the PTAT floor: lvt at L=0.35 (the shortest lvt, the lowest Vt), W=20 in 2
* fingers of 10 um: in weak inversion at 0.4 V up to 85 C; its current rises about
* twelvefold from -40 to 85 C at tt as Vt falls and the thermal voltage grows
xmf  A VCTRL nfl VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
* floor cap: half the reference (one 2 um finger), 2.3 uA of I_b, about 40 uA of I_v
* above VCTRL 0.55 V; at the slow end it sits in triode under a few mV
xmfc nfl D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
*
* --- reference: IOFS into a PMOS pair, copied 1:1 into the NMOS diode D --------------
* lvt bottoms L=0.5 W=1 and tops L=0.35 W=2: 4.4 uA, small gates so that the IOFS pin
* slews quickly at enable
xmq  x1q IOFS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmqc IOFS IOFS x1q VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmq2 xq IOFS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmq2c D IOFS xq VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NMOS diode D: nfet_01v8 L=0.5, 2 fingers of 2 um, the finger of every sink on D
* (unequal finger widths gave copies 9 % apart between ss and ff, dev op runs)
xmd  D D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
*
* --- keeper (EN low only) ---------------------------------------------------------------------
* rest level: EN low stops every branch; a keeper of a few uA then holds VP near VDD -
* |Vt| so enable slews only the overdrive instead of the 0.7 V from the leakage level
xkip enbv EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkin enbv EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* keeper: L=8, half the current of the former L=4. L=20 (the end of the model bins)
* gave a false state at ss (192 uA with its gate at 0 V)
xmk  VP enbv VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends vtoi
