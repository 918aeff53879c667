* vtoi: control voltage to load bias of the lugsail-ring delay cells
*
* VP is the gate of a diode pfet_01v8 (L=0.15 W=2) at VDD; the ring's triode loads
* (pfet_01v8 L=0.15, gate VP) copy its Vsg, so their conductance follows
*   I_v = IOFS + (VCTRL - Vgs(Mn)) / (Rs + Rsw)
* and not VDD. IOFS (10 uA from tailbias, a copy of IREF) is the floor at the slow
* end; Mn and Rs add about 100 uA at 1.2 V.
* Mn is nfet_01v8_lvt: at VCTRL = 0.4 V its subthreshold current (0.5 uA at 27 C,
* 1.5 uA at 85 C) rises with temperature and so works against the ring's slowing
* with temperature at the slow end, where the regular nfet_01v8 (Vt 0.15 V higher)
* is fully off and gives nothing. Above threshold Vgs falls with temperature while
* Rs (res_high_po) rises about 6.5 % from -40 to 85 C; the two nearly cancel at 1.2 V.
* EN low opens the branch at its foot; IOFS is cut by tailbias at the same time,
* and a keeper of a few uA holds VP near VDD - |Vt|.
*
.subckt vtoi VDD VSS EN VCTRL IOFS VP
* the diode: kept at L=0.15 W=2, the ring's loads are sized against it
xmp  VP VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* IOFS joins VP over 10 um of metal1 (about 9 Ohm): the tailbias half-unit sink
* draws its 10 uA through the diode
rwio IOFS VP sky130_fd_pr__res_generic_m1 w=0.14 l=10
* V-to-I device: lvt, L=0.5 (long enough for 1 % of output conductance against the
* diode), W=16 so that Vgs at 100 uA is 0.75 V and the 0.45 V left at 1.2 V falls on Rs
xmn  VP VCTRL ns VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
* Rs: 3.2 um of 0.35 um res_high_po, about 3.5 kOhm
xrs  ns nsw VSS sky130_fd_pr__res_high_po_0p35 L=3.2
* series switch at the foot: 50 Ohm at 110 uA, 1.5 % of Rs; EN low opens the branch
xmsw nsw EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* rest level: EN low opens the branch and tailbias cuts IOFS; a keeper of a few uA then
* holds VP one |Vt| below VDD (about 0.1 V above its 0.4 V level), so enable slews
* only the overdrive instead of the 0.7 V from the leakage level (VDD - 0.3 V)
xkip enbv EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkin enbv EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
* keeper: L=20 (the end of the model bins) limits it to 2.8 to 6.9 uA with its
* gate at VDD; two in series failed the ss -40 C operating point
xmk  VP enbv VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends vtoi
