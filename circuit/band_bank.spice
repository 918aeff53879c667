* band_bank: the switched capacitance of one ring node (first cut)
* Binary-weighted cap_mim_m3_1 units 1:2:4, top plate on the node, each to an
* nfet_01v8 switch to VSS; switch widths 1:2:4. Code 0 (all off) is the least
* capacitance, the fastest band. When a switch is off, a minimum nfet from the
* bit's B-bar line (gate and drain on B-bar) holds the inner node near
* VDD - Vt, so the switch's drain junction is reverse biased and small.
* Ports: N VSS B2 B1 B0 B2B B1B B0B
.subckt band_bank N VSS B2 B1 B0 B2B B1B B0B
* Cu: one 2.5 x 2.5 um MIM, 12.5 fF at tt (2.000 fF/um2, sizing passives table),
* bits 2.5 x 5.0 and 5.0 x 5.0 um; grown from 2.17 x 2.17 (9.4 fF) against the
* smaller fixed node MIM of the drawn core (ring_core), so that the span
* f(code 0)/f(code 7) is at least 1.05 f_ff/f_ss at one code, 27 C (frequency
* plan): 1.817, 1.954, 1.686 at tt, ss, ff against 1.608 (plan, extracted core);
* the first step s = Cu/C0 is 9.96, 11.64 and 8.36 %
XC0 N S0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC1 N S1 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=5.0
XC2 N S2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
* switches: Ron x C about 4 ps for each bit (Ron about 1.5 kohm um at 1.8 V gate,
* 4.5 um for 12.5 fF; sized for the former 9.4 fF unit and kept); fingers of 4.5 um (a 3 um finger of a W=6 nf=2 device
* falls in a bin whose u0 goes negative at ff 85 C)
XS0 S0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
XS1 S1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.31 as=2.61 pd=9.58 ps=19.16
XS2 S2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74
* weak pull-ups: minimum device, diode from B-bar, sub-nA once settled
XP0 B0B B0B S0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 B1B B1B S1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 B2B B2B S2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
