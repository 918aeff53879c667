* lugsail_ring: the top level of the IP. It only wires the blocks; decks
* include the leaf cells (tailbias, vtoi, ring_core, outbuf) before it.
*
*  IREF -> tailbias -> NB, NC (every tail), IOFS (floor current of vtoi)
*  VCTRL -> vtoi -> VP (gates of the ring's triode loads)
*  ring_core (three delay cells, band banks on B2..B0) -> X3P/X3N
*  outbuf (CML pair + CML-to-CMOS) -> OUTP, OUTN
*
* Ports: VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
.include pwell_junction.spice
.subckt lugsail_ring VDD VSS VCTRL IREF EN B2 B1 B0 OUTP OUTN
XBIAS VDD VSS EN IREF NB NC IOFS tailbias
XVTOI VDD VSS EN VCTRL IOFS VP vtoi
XCORE VDD VSS VP NB NC B2 B1 B0 X3P X3N T1 T2 T3 ring_core
* each delay cell's isolated p-well against the deep n-well (on VDD): the
* junction that Magic does not extract, with the drawn well's area (um2) and
* perimeter (um) (circuit/pwell_junction.spice says how it is modelled)
XJW1 T1 VDD pwell_junction area=28.88 perim=21.70
XJW2 T2 VDD pwell_junction area=28.88 perim=21.70
XJW3 T3 VDD pwell_junction area=28.88 perim=21.70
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
