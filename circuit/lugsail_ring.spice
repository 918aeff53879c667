* lugsail_ring: the top level of the IP. It only wires the blocks; decks
* include the leaf cells (tailbias, vtoi, ring_core, outbuf) before it.
*
*  IREF -> tailbias -> NB, NC (every tail), IOFS (floor current of vtoi)
*  VCTRL -> vtoi -> VP (gates of the ring's triode loads)
*  ring_core (three delay cells, band banks on B2..B0) -> X3P/X3N
*  outbuf (CML pair + CML-to-CMOS) -> OUTP, OUTN
*
* Ports: VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
.subckt lugsail_ring VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
XBIAS VDD VSS EN IREF NB NC IOFS tailbias
XVTOI VDD VSS EN VCTRL IOFS VP vtoi
XCORE VDD VSS VP NB NC B2 B1 B0 X3P X3N ring_core
XBUF VDD VSS EN X3P X3N NB NC OUTP OUTN outbuf
* estimated wire loads between the blocks (0.1 fF/um of minimum metal):
* NB and NC 60 um from tailbias to the core and the buffer, VP 40 um,
* X3P/X3N 30 um from the core to the buffer
CWNB NB VSS 6f
CWNC NC VSS 6f
CWVP VP VSS 4f
CWXP X3P VSS 3f
CWXN X3N VSS 3f
.ends lugsail_ring
