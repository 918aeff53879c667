* ring_core: three delay cells, crossed feedback, a band bank on each of the
* six ring nodes, and the local B inverters (first cut, schematic with
* estimated wire loads; the drawn core replaces them)
* Ports: VDD VSS VP NB NC B2 B1 B0 X3P X3N
.include delay_cell.spice
.include band_bank.spice
.subckt ring_core VDD VSS VP NB NC B2 B1 B0 X3P X3N
XD1 VDD VSS X3N X3P X1P X1N NB NC VP delay_cell
XD2 VDD VSS X1P X1N X2P X2N NB NC VP delay_cell
XD3 VDD VSS X2P X2N X3P X3N NB NC VP delay_cell
* band banks, one a node
XB1P X1P VSS B2 B1 B0 B2B B1B B0B band_bank
XB1N X1N VSS B2 B1 B0 B2B B1B B0B band_bank
XB2P X2P VSS B2 B1 B0 B2B B1B B0B band_bank
XB2N X2N VSS B2 B1 B0 B2B B1B B0B band_bank
XB3P X3P VSS B2 B1 B0 B2B B1B B0B band_bank
XB3N X3N VSS B2 B1 B0 B2B B1B B0B band_bank
* fixed node capacitance: MIM 4.2 x 4.2 um = 35 fF (2.0 fF/um2), sets C0 and
* so the band centre. 4.1 x 4.1 with the lvt pair and 2.0 kohm loads trimmed ss
* to code 0 with f_lo 2394.6 MHz (ss, -40 C, 1.98 V, 0.4 V), over the 2380 MHz
* row (tuning ss, dev run); with 1.7 % more node capacitance (and the later tail
* bias) ss's code 0 gives f_lo 2226.4 and f_hi 2590.6 MHz (tuning ss, sign-off run)
XF1P X1P VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XF1N X1N VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XF2P X2P VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XF2N X2N VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XF3P X3P VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XF3N X3N VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
* local B inverters (B-bar lines for the pull-ups), minimum devices
XIN0 B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* estimated wire loads (0.1 fF/um of minimum metal to substrate):
* forward wires 30 um a node, the crossed feedback wire 60 um
CW1P X1P VSS 3f
CW1N X1N VSS 3f
CW2P X2P VSS 3f
CW2N X2N VSS 3f
CW3P X3P VSS 6f
CW3N X3N VSS 6f
* bias lines across the core, 80 um each
CWNB NB VSS 8f
CWNC NC VSS 8f
CWVP VP VSS 8f
.ends
