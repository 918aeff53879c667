* band_bank: the switched capacitance of one ring node (first cut)
* Binary-weighted cap_mim_m3_1 units 1:2:4, top plate on the node, each to an
* nfet_01v8 switch to VSS; switch widths 1:2:4. Code 0 (all off) is the least
* capacitance, the fastest band. When a switch is off, a minimum nfet from the
* bit's B-bar line (gate and drain on B-bar) holds the inner node near
* VDD - Vt, so the switch's drain junction is reverse biased and small.
* Ports: N VSS B2 B1 B0 B2B B1B B0B
.subckt band_bank N VSS B2 B1 B0 B2B B1B B0B
* Cu: 2.17 x 2.17 um MIM = 9.4 fF at tt (2.000 fF/um2, sizing passives table),
* scaled with the node capacitance when the loads went to 1.75 kohm, aimed at a
* span f(code 0)/f(code 7) >= 1.05 x f_ff/f_ss at one code, 27 C (frequency
* plan); the measured span (1.57 to 1.77) falls short of that at tt and ff, but
* the trim still lands inside the bank at every corner (README, frequency plan)
XC0 N S0 sky130_fd_pr__cap_mim_m3_1 W=2.17 L=2.17
XC1 N S1 sky130_fd_pr__cap_mim_m3_1 W=2.17 L=4.34
XC2 N S2 sky130_fd_pr__cap_mim_m3_1 W=4.34 L=4.34
* switches: Ron x C about 12 ps for each bit (Ron about 1.5 kohm um at 1.8 V gate,
* 4.5 um for 11.5 fF); fingers of 4.5 um (a 3 um finger of a W=6 nf=2 device
* falls in a bin whose u0 goes negative at ff 85 C)
XS0 S0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
XS1 S1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.31 as=2.61 pd=9.58 ps=19.16
XS2 S2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74
* weak pull-ups: minimum device, diode from B-bar, sub-nA once settled
XP0 B0B B0B S0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 B1B B1B S1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 B2B B2B S2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
