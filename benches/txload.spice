* txload: the transmitter driver-stage input that the IP's outputs drive.
* A bench fixture, not IP (architecture, "Blocks", the load of the IP).
* Per side: the driver's input transistor (nfet_01v8 W = 8, nf = 4, L = 0.15,
* source at VSS) with 2 kOhm of res_high_po from its drain to VDD, and 50 fF of
* cap_mim_m3_1 from its gate to VSS.
*
* Diffusion of the 4-finger device (2 um fingers, 0.29 um contacted diffusion):
* drain 2 strips (ad = 2 * 2 * 0.29 = 1.16, pd = 2 * 2 * (2 + 0.29) = 9.16),
* source 3 strips (as = 3 * 2 * 0.29 = 1.74, ps = 3 * 2 * (2 + 0.29) = 13.74).
* Load resistor: res_high_po_0p69, R = 409 ohm (heads) + 471.7 ohm/um * (L + 0.247),
* so L = 3.13 gives 2.00 kOhm at the typical corner, 27 C (op run, tt).
* MIM: C = 2.0 fF/um^2 * (W + 0.15) * (L + 0.15), the kit's area figure with its
* 0.15 um edge growth (the perimeter part); W = L = 4.85 gives 5.0 * 5.0 * 2.0
* = 50.0 fF at the typical corner (ac run, tt: 50.0 fF).

.subckt txload INP INN VDD VSS
* side P
xmp dp INP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrp VDD dp VSS sky130_fd_pr__res_high_po_0p69 l=3.13
xcp INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* side N
xmn dn INN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrn VDD dn VSS sky130_fd_pr__res_high_po_0p69 l=3.13
xcn INN VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends txload
