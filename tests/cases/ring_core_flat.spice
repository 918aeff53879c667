* ring_core in the form of a flat extracted netlist (a test input of the noise
* fixture's load reader): devices and capacitors only, band-bank MIMs to
* their switch nodes, a fixed node MIM and wiring on X1P, wiring on T1
.subckt ring_core VDD VSS VP NB NC B2 B1 B0 X3P X3N T1 T2 T3
X0 X1N X3N T1 T1 sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=17.16 as=3.48 ps=25.74 w=16 l=0.15 nf=4
X1 X1P X3P T1 T1 sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=17.16 as=3.48 ps=25.74 w=16 l=0.15 nf=4
X2 X1P a_120_340# sky130_fd_pr__cap_mim_m3_1 l=2.17 w=2.17
X3 X1P a_120_560# sky130_fd_pr__cap_mim_m3_1 l=4.34 w=2.17
X4 X1P VSS sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
X5 X1N VSS sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
X6 VDD X1P VSS sky130_fd_pr__res_high_po w=0.69 l=3.09
Cw0 VSS X1P 2.5e-15
Cw1 X1N X1P 0.4e-15
Cw2 T1 VSS 1.1e-15
Cw3 X1N VSS 2.5e-15
.ends ring_core
