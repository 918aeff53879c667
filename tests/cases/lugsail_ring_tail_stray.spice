* lugsail_ring with an element from ring_core's first tail to NB, a net the
* noise fixture's tail does not have (a test input: tail_load must refuse it)
.subckt lugsail_ring VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
XCORE VDD VSS VP NB NC B2 B1 B0 X3P X3N TA TB TC ring_core
CX TA NB 1f
.ends lugsail_ring
