* delay_cell: one source-coupled CML delay stage of the ring (first cut)
* Ports: VDD VSS INP INN OUTP OUTN NB NC VP
* Junction areas: fingers of width W/nf with 0.29 um diffusions; shared
* diffusions counted once (drains nf/2, sources nf/2 + 1 for even nf).
.subckt delay_cell VDD VSS INP INN OUTP OUTN NB NC VP
* input pair: nfet_01v8 L=0.15, W=16 (4 fingers of 4 um): 0.32 mA a device
* at the crossing gives ID/W = 20 uA/um, gm/ID = 10.25 at ff 85 C (sizing gmid
* table), so (gm/ID)(I*R)/2 >= 2.5 needs I*R >= 0.49 V at the fast end (DR-2).
* Body on the common source (the pair in its own p-well over deep n-well in
* the drawn core): no body effect, so the tail node rides VDD one Vgs under
* the inputs without Vt growing with it; halves the ring's supply pushing at
* 1.8 to 1.98 V (dev ring run, ideal bias, tt: 194 -> 83 MHz/V)
XM1 OUTN INP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 OUTP INN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* tail: 32 units of the bias current (20 uA a unit) = 0.64 mA.
* Bottom: 32 units of nfet_01v8 L=0.5 W=4 (gate NB), one device of 32 fingers,
* so it copies the reference's unit.
* Cascode (gate NC): nfet_01v8 L=0.15 W=32 (8 fingers of 4 um) in place of 32
* long units: its drain carries the tail node, whose capacitance and
* compliance set most of the supply pushing (dev ring runs, ideal bias, ss
* -40 C, 1.62 -> 1.80 V: 867 MHz/V with L=0.5 W=128, 100 MHz/V with this
* device; tt 28 MHz/V). Its source sits NC - Vgs above VSS, 0.09 V over the
* bottom device's Vdsat at tt (dev operating point)
XM3 TAIL NC MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.80 pd=38.32 ps=47.90
XM4 MID NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=128.03 ps=137.31
* loads: res_high_po w=0.69 l=2.7 = 1.75 kohm at tt 27 C (18 ohm + 640 ohm/um,
* dev run of the kit's scalable model): I*R about 1.0 V at the slow end of tt;
* l=2.2 left the ring's swing at ff 85 C, VCTRL 1.2 V at 0.41 Vpp (tuning ff),
* l=2.7 with less node capacitance gives 0.51 Vpp (tuning ff, schematic);
* body on VSS (the substrate under the poly)
XR1 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=3.09
XR2 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=3.09
* triode loads, gate VP: pfet_01v8 L=0.15 W=4 = 2x the vtoi diode (W=2), so the
* load conductance follows the V-to-I current; at 110 uA it adds about 30% of
* the poly conductance at tt (ring dev sweep, ideal bias)
XM5 OUTP VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUTN VP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
