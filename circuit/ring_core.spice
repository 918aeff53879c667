* ring_core: three delay cells, crossed feedback, a band bank on each of the
* six ring nodes, and the local B inverters. Drawn by layout/ring_core.py;
* every bench of the IP runs its extracted netlist (Magic), whose wiring
* stands for the wire loads, so this schematic carries none
* Ports: VDD VSS VP NB NC B2 B1 B0 X3P X3N T1 T2 T3
* T1..T3 are the three tails (each pair's common source and p-well): the
* level above hangs each isolated p-well's junction to the deep n-well on
* them, because Magic does not extract that junction (see lugsail_ring)
.include delay_cell.spice
.include band_bank.spice
.subckt ring_core VDD VSS VP NB NC B2 B1 B0 X3P X3N T1 T2 T3
XD1 VDD VSS X3N X3P X1P X1N NB NC VP T1 delay_cell
XD2 VDD VSS X1P X1N X2P X2N NB NC VP T2 delay_cell
XD3 VDD VSS X2P X2N X3P X3N NB NC VP T3 delay_cell
* band banks, one a node
XB1P X1P VSS B2 B1 B0 B2B B1B B0B band_bank
XB1N X1N VSS B2 B1 B0 B2B B1B B0B band_bank
XB2P X2P VSS B2 B1 B0 B2B B1B B0B band_bank
XB2N X2N VSS B2 B1 B0 B2B B1B B0B band_bank
XB3P X3P VSS B2 B1 B0 B2B B1B B0B band_bank
XB3N X3N VSS B2 B1 B0 B2B B1B B0B band_bank
* fixed node capacitance: MIM 2.5 x 2.5 um, 12.5 fF (2.0 fF/um2); with the
* drawn wiring (17.0 to 17.7 fF a node, Magic extraction of the drawn core) it
* sets C0 and so the band centre. The schematic landing had 4.2 x 4.2 um (35
* fF) and 3 to 6 fF of estimated wire; the first drawn core, with 31 to 32 fF
* of wiring and a 3.0 um MIM, ran ss at code 0 too slow for the band (failure
* notes). With 2.5 um and the bank's units grown against it (band_bank) the
* trims are tt code 2, ss code 1, ff code 5, a code to spare at both ends, and
* the span f(code 0)/f(code 7) is 1.817, 1.954 and 1.686 at tt, ss and ff
* against 1.05 f_ff/f_ss = 1.608 (plan and tuning, extracted core)
XF1P X1P VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XF1N X1N VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XF2P X2P VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XF2N X2N VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XF3P X3P VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XF3N X3N VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
* local B inverters (B-bar lines for the pull-ups), minimum devices
XIN0 B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
