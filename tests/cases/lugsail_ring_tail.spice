* lugsail_ring with a junction on ring_core's first tail (a test input of
* the noise fixture's tail_load; the tail net has a name of its own here)
.subckt lugsail_ring VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
XCORE VDD VSS VP NB NC B2 B1 B0 X3P X3N TA TB TC ring_core
XJW1 TA VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60
+ perim=32
XJW2 TB VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
.ends lugsail_ring
