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
* All chain inverters have L = 0.15 and Wp/Wn = 3 (the pfet_01v8 to nfet_01v8
* drive ratio at Vds = VDD/2 is 3.0 at tt, 2.8 at ff, 3.9 at ss: op runs), so each
* stage's trip point is the self-biased one and the duty cycle is kept; the pin
* stage has 3.25, for its pull-up at ss (see there).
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
* times the inverter input (gates and Miller part), so about 75% of the CML
* swing reaches xp; 80 fF (first cut) with 60 kOhm gave a 6 ns recovery after
* enable at ss, 1.62 V, -40 C (tran runs)
xccp dp xp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* self-bias resistor: res_high_po_0p35 L = 40, 40.5 kOhm (717 ohm head + 995
* ohm/um * (L + 0.247)); Rf * (C + Cin) near 4 ns with the 76 fF cap, so xp
* comes back from VDD within about 5 to 6 ns of enable at ss (tran runs; the
* input stage is settled long before the ring has grown from noise); 25 kOhm
* came back faster but moved the ss duty 1.5 points further from 50% (its
* large-signal current ripple on xp), so 40 kOhm is kept;
* loop peaking 0.05 dB tt, 0.06 dB ss, 0.07 dB ff, mid-band 613, 242, 785 MHz
* (stability deck)
xrfp ap xp VSS sky130_fd_pr__res_high_po_0p35 l=40
* self-biased inverter: n 2.4, p 7.2 (regular devices, the chain's ratio, so its
* trip point is the chain's): at ss, 1.62 V, -40 C it sits near subthreshold and
* works large-signal; class-A bias about 110 uA at tt. Its fanout into the
* next stage sets where the chain's average goes at ss when the signals there are
* not yet full swing: with 1.8 / 5.4 here, 0.8 / 2.4 next let it drift up and
* 1.2 / 3.6 drift down (outputs stuck at 3.1 GHz, tran runs); 2.4 / 7.2 into
* 1.2 / 3.6 holds it. Its footer (n 7.2, gate ENI) cuts it when disabled and
* drops only mV at the bias
xm3p ap xp fp VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm4p ap xp VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xm5p fp eni VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
* pull-up: ap to VDD when disabled (so OUTP low); minimum size, off when enabled
xm6p ap eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* chain: 1.2 / 3.6 at half the converter's size (see above), 2 / 6, then the
* pin stage into about 66 fF. Pin stage: n 4, p 13: with a 60 ps square at its
* input it reaches 91% of VDD at ss, 3.1 GHz for n 4 / p 12 and 99% for 5 / 15,
* and the low side has margin at every size (the pfet is the weak device at ss,
* so p is 3.25 times n here); 4 / 13 takes 0.06 mA less than 5 / 15 at tt,
* 3.4 GHz, where the whole IP has under 0.1 mA left (tran runs)
xm7p bp ap VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm8p bp ap VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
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
xm3n an xn fn VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm4n an xn VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xm5n fn eni VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xm6n an eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7n bn an VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm8n bn an VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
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
