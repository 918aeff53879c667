* delay_cell: one source-coupled CML delay stage of the ring (first cut)
* Ports: VDD VSS INP INN OUTP OUTN NB NC VP TAIL
* TAIL, the pair's common source and body, is a port so that the level above
* can hang the isolated p-well's junction on it (see ring_core).
* Junction areas: fingers of width W/nf with 0.29 um diffusions; shared
* diffusions counted once (drains nf/2, sources nf/2 + 1 for even nf).
.subckt delay_cell VDD VSS INP INN OUTP OUTN NB NC VP TAIL
* input pair: nfet_01v8_lvt L=0.15, W=16 (4 fingers of 4 um): 0.3 mA a device
* at the crossing gives ID/W = 19 uA/um, gm/ID = 11.4 at ff 85 C (sizing gmid
* table, nfet_01v8_lvt L=0.15, Vgs 0.65 V), so (gm/ID)(I*R)/2 >= 2.5 needs
* I*R >= 0.44 V at the fast end (DR-2). lvt rather than nfet_01v8: its Vgs is
* 0.10 to 0.12 V lower (same table, 20 uA/um), which lifts the tail node by as
* much; at ss -40 C, 1.62 V the regular pair left the tail node at 0.37 V
* (0.29 V at its lowest) and the cascode at the edge of triode, and the ring
* alone pushed 160 MHz/V (dev run, NB, NC and VP held by ideal sources); with
* this pair and NC 0.08 V higher, 77 MHz/V (same dev run, 1.75 kohm loads).
* Body on the common source (the pair in its own p-well over deep n-well in
* the drawn core): no body effect, so the tail node rides VDD one Vgs under
* the inputs without Vt growing with it; halves the ring's supply pushing at
* 1.8 to 1.98 V (dev ring run, ideal bias, tt: 194 -> 83 MHz/V)
XM1 OUTN INP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 OUTP INN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail: 28 units of the bias current (20 uA a unit), about 0.6 mA.
* Bottom: 28 units of nfet_01v8 L=0.5 W=4 (gate NB), one device of 28 fingers,
* so it copies the reference's unit. 28 rather than 32: with the lvt pair the
* IP drew 4.18 mA at tt, 1.2 V, code 0 against the 4.0 mA row (startup tt, dev
* run); 28 units with loads 1/0.875 larger keep I*R and the swing, and the
* slower ring draws less in the output buffer: 3.75 mA (startup tt, dev run).
* Cascode (gate NC): nfet_01v8 L=0.15 W=32 (8 fingers of 4 um) in place of 28
* long units: its drain is the tail node, whose capacitance and compliance set
* most of the supply pushing (dev ring runs, ideal bias, ss -40 C, 1.62 -> 1.80 V:
* 867 MHz/V with L=0.5 W=128, 100 MHz/V with this device); a wider or longer
* cascode adds capacitance there and pushes more (doc/failures.md note 96).
* tailbias sets MID (its source) at 0.174 / 0.248 V at ss -40 / 85 C, 1.62 V,
* over the bottom device's Vdsat (dev whole-IP transients, extracted core)
XM3 TAIL NC MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.80 pd=38.32 ps=47.90
XM4 MID NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=128.03 ps=137.31
* loads: res_high_po w=0.69 l=3.09 = 2.0 kohm at tt 27 C (18 ohm + 640 ohm/um,
* dev run of the kit's scalable model): I*R = 28 x 20 uA x 2.0 kohm = 1.1 V, by
* hand (the triode load lowers it at the fast end);
* l=2.2 left the ring's swing at ff 85 C, VCTRL 1.2 V at 0.41 Vpp (tuning ff),
* l=2.7 with 32 tail units gave 0.51 Vpp; l=3.09 goes with the 28 units (same
* I*R): 0.54 Vpp (tuning ff, dev run). Body on VSS (the substrate under the poly)
XR1 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=3.09
XR2 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=3.09
* triode loads, gate VP: pfet_01v8 L=0.15 W=4 = 2x the vtoi diode (W=2), so the
* load conductance follows the V-to-I current; at 110 uA it adds about 30% of
* the poly conductance at tt (ring dev sweep, ideal bias)
XM5 OUTP VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUTN VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
