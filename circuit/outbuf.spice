* outbuf: the output buffer of lugsail-ring (architecture, "Blocks", outbuf row).
* A CML pair on the ring's last stage, then per side a CML-to-CMOS converter:
* a MIM coupling cap into an inverter self-biased at its own trip point by a
* res_high_po from its output to its input, then a tapered inverter chain to the
* pin. Weak cross-coupled inverters on the third chain node keep the sides
* complementary. EN low (through a local EN buffer) cuts the self-biased
* inverters and the latch, and pulls both converter outputs high, so OUTP = OUTN
* = 0 and no branch of the converter conducts; the pair's tail is cut by
* tailbias, which pulls NC to VSS.
*
* Ports: VDD VSS; EN (CMOS level); INP INN from ring stage 3 (common mode about
* VDD - 0.33 V, 0.65 to 1.1 Vpp differential); NB NC the tail mirror and cascode
* gates from tailbias (20 uA a unit); OUTP OUTN rail-to-rail into the driver-stage
* load (txload, about 66 fF a side). OUTP is in phase with INP.
*
* Polarity of the side P chain: dp (drain of the INN device, in phase with INP)
* -> xp -> ap (inverted) -> bp -> cp (inverted) -> OUTP (in phase with INP).
* Trip point: the self-biased stage and the second stage are low-Vt inverters
* (nfet_01v8_lvt L = 0.15, pfet_01v8_lvt L = 0.35, the shortest lvt pfet) of one
* ratio, Wp/Wn = 3.25, so the second stage's trip point is the first one's at
* every corner, and that trip point sits within 25 mV of VDD/2 at tt, ss and ff
* (op runs of the stability deck: 0.913 V at tt, 0.833 V at ss, 0.991 V at ff).
* Regular devices there left it 76 mV under VDD/2 at ss, 1.62 V, -40 C, where
* Vtn + |Vtp| is near VDD: a pfet_01v8 L = 0.15 at Vsg = Vds = VDD/2 carries
* 0.07 uA/um there (12 at tt), a pfet_01v8_lvt L = 0.35 6.6 uA/um, an
* nfet_01v8 2.3 and an nfet_01v8_lvt 14 (op runs of single devices). The
* regular stage rested at 3.3 uA, its output was a 0.9 Vpp sine at 2.7 GHz, every
* stage after it sliced a slow edge, and the output duty cycle was 45.9 % at ss
* against 52.5 % at tt (tuning ss, tt). The second stage swings rail to rail at
* every corner (0.01 to 1.66 V at ss, 1.62 V, -40 C, 2.72 GHz), so the third and
* pin stages, regular devices with L = 0.15 and Wp/Wn = 3 and 3.25 (the pfet_01v8
* to nfet_01v8 drive ratio at Vds = VDD/2 is 3.0 at tt, 2.8 at ff, 3.9 at ss: op
* runs), slice fast edges and their lower trip point at ss costs little duty.
* Diffusion: 0.29 um contacted strips; for nf fingers of W/nf, drain strips
* floor((nf+1)/2), source strips floor((nf+2)/2).

.subckt outbuf VDD VSS EN INP INN NB NC OUTP OUTN

* ---- local EN buffer: EN drives two small gates only; ENI drives the switches
xmen1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ENI loads: 2 footers of 7.2 um, the latch footer of 1 um, 2 pull-ups of 0.42 um,
* about 28 fF: 1 um / 3 um is an edge near 100 ps
xmen2 eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep2 eni enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire: EN buffer to the two converters, 40 um
cweni eni VSS 4f

* ---- CML pair
* W = 4 (2 fingers) at L = 0.15: gate capacitance under 14 fF a side (10% of a
* ring node); gm/ID near 10 at 100 uA a side switches the tail fully at the
* smallest ring swing, 0.65 Vpp differential
xm1 dn INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 dp INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* loads: res_high_po_0p69, L = 7.37 is 4.0 kOhm (409 ohm of heads + 471.7 ohm/um
* * (L + 0.247)); 240 uA * 4 kOhm = 0.96 V a side when the tail is fully switched.
* At ss, 1.62 V, -40 C the self-biased inverter rests at 5 uA (Vtn + |Vtp| is
* near VDD) and only switches large-signal, so its drive is set by the swing on
* xp; with about 20 fF on each drain the load pole is near 1.8 GHz there, and at
* 3.1 GHz 200 uA gave 0.70 Vpp on dp and the chain stuck (tran runs); 240 uA
* gives 0.75 Vpp there and, with the chain below, the outputs switch
xrl1 VDD dn VSS sky130_fd_pr__res_high_po_0p69 l=7.37
xrl2 VDD dp VSS sky130_fd_pr__res_high_po_0p69 l=7.37
* tail: 12 units of the stack (nfet_01v8 L = 0.5 W = 4, gate NB, under nfet_01v8
* L = 0.5 W = 4, gate NC), 20 uA a unit = 240 uA
xmt1 tail NC tailm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xmt2 tailm NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
* wires: pair drains to the coupling caps, 15 um each; tail node 10 um
cwdn dn VSS 1.5f
cwdp dp VSS 1.5f
cwtail tail VSS 1f

* ---- CML-to-CMOS converter, side P (OUTP), from dp
* coupling cap: cap_mim_m3_1 W = L = 6, 2.0 fF/um^2 * 6.15^2 = 76 fF, near 3
* times the inverter input (gates and Miller part), so about 90% of the CML
* swing reaches xp (0.52 of 0.58 Vpp at ss, 1.62 V, -40 C, 2.72 GHz, tran run);
* 80 fF (first cut) with 60 kOhm gave a 6 ns recovery after enable at ss,
* 1.62 V, -40 C (tran runs)
xccp dp xp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* self-bias resistor: res_high_po_0p35 L = 40, 40.5 kOhm (717 ohm head + 995
* ohm/um * (L + 0.247)); Rf * (C + Cin) near 4 ns with the 76 fF cap, so xp
* comes back from VDD within about 5 to 6 ns of enable at ss (tran runs; the
* input stage is settled long before the ring has grown from noise); 25 kOhm
* came back faster but moved the ss duty 1.5 points further from 50% (its
* large-signal current ripple on xp), so 40 kOhm is kept;
* loop peaking 0.078 dB tt, 0.070 dB ss, 0.075 dB ff, mid-band 584, 489,
* 676 MHz, mid-band gain 17.2, 18.9, 14.7 dB with the lvt stage below
* (stability deck)
xrfp ap xp VSS sky130_fd_pr__res_high_po_0p35 l=40
* self-biased inverter: nfet_01v8_lvt n 1.6 (L 0.15), pfet_01v8_lvt p 5.2
* (L 0.35), Wp/Wn 3.25 (see the trip point above). Class-A bias 39 uA at ss,
* 133 at tt, 245 at ff, trip point 0.833, 0.913, 0.991 V (op runs of the
* stability deck; the regular 2.4 / 7.2 stage it replaces rested at 3.3, 79
* and 243 uA, at 0.734, 0.881 and 1.029 V). Ratio: with the ring at 2.72 GHz
* (ss, 1.62 V, -40 C, VCTRL 1.2 V, code 0) the output duty was 45.6 % at 2.5,
* 48.4 % at 3.0 and 49.4 % at 3.25, and at tt, 2.5 GHz, 48.9, 50.1 and 50.5 %
* (whole-IP tran runs). Size: its input is about the regular stage's (the
* L = 0.35 pfet has twice the gate capacitance a um), so the coupling cap keeps
* its share. Its footer (n 7.2, gate ENI) cuts it when disabled and drops only
* mV at the bias
xm3p ap xp fp VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4p ap xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xm5p fp eni VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
* pull-up: ap to VDD when disabled (so OUTP low); minimum size, off when enabled
xm6p ap eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: the same lvt devices and ratio at half the size, n 0.8, p 2.6,
* so its trip point is the self-biased stage's at every corner (a regular
* second stage after an lvt self-biased one missed it by 40 to 55 mV: failure
* notes). The self-biased stage's fanout sets where the chain's average goes
* at ss: half its size here, as with the former regular 2.4 / 7.2 into
* 1.2 / 3.6 (1.6 / 4.8 after 2.4 / 7.2 gave 35 % duty at ss, 1.62 V, -40 C,
* 2.72 GHz, tran run). It swings rail to rail at every corner, so the regular
* stages after it slice fast edges. Disabled, ap sits at VDD and bp at VSS:
* the lvt pfet's off current raised the IP's disabled current at ff from 5.9 to
* 7.5 uA (row: 10 uA; disabled ff, schematic). Then 2 / 6 and the pin stage
* into about 66 fF.
* Pin stage: n 4, p 13: with a 60 ps square at its input it reaches 91% of
* VDD at ss, 3.1 GHz for n 4 / p 12 and 99% for 5 / 15,
* and the low side has margin at every size (the pfet is the weak device at ss,
* so p is 3.25 times n here); 4 / 13 takes 0.06 mA less than 5 / 15 at tt,
* 3.4 GHz, where the whole IP has under 0.1 mA left (tran runs)
xm7p bp ap VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm8p bp ap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xm9p cp bp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10p cp bp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm11p OUTP cp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm12p OUTP cp VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.828 pd=14.16 ps=21.24
* wires: xp 8 um, ap 5 um, bp 8 um, cp 10 um, OUTP to the pin 30 um
cwxp xp VSS 0.8f
cwap ap VSS 0.5f
cwbp bp VSS 0.8f
cwcp cp VSS 1f
cwop OUTP VSS 3f

* ---- CML-to-CMOS converter, side N (OUTN), from dn: the mirror of side P
xccn dn xn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfn an xn VSS sky130_fd_pr__res_high_po_0p35 l=40
xm3n an xn fn VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4n an xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xm5n fn eni VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xm6n an eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7n bn an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm8n bn an VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xm9n cn bn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10n cn bn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm11n OUTN cn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm12n OUTN cn VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.828 pd=14.16 ps=21.24
cwxn xn VSS 0.8f
cwan an VSS 0.5f
cwbn bn VSS 0.8f
cwcn cn VSS 1f
cwon OUTN VSS 3f

* ---- weak cross-coupled inverters on cp/cn: a fifth of the third stage's drive,
* they pull a lagging side into step without slowing the chain; cp and cn are
* both high when disabled, so the shared footer (gate ENI) leaves them no path
xm13 cn cp lf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 cn cp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm15 cp cn lf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 cp cn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm17 lf eni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends outbuf
