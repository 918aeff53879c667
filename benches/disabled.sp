* disabled: the IP with EN held low
*
* EN low from the operating point on (it would rise only at 1 ms, after the
* 20 ns run), VCTRL 1.2 V, band code 0, the corner's supply and temperature.
* The run writes its waveforms to disabled.txt in the run folder;
* benches/post.py disabled prints idd_ua, the IP's mean VDD current over the
* last 10 ns, and out_high_pct, the highest level of either output over that
* time as a share of VDD (both must sit low).
.include ../circuit/lugsail_ring.spice
.param vctrl=1.2 code=0 en0=0 ten=1m tedge=100p vdd0=1 tramp=1n
* the IP first, then its fixture (benches/fixture.spice says why)
XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring
.include fixture.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* reset before the run, as benches/vco.py does before each: the kick's
* trrandom sequence runs on from the draws made at each reset
reset
save time v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
tran 5p 20n 0 5p
wrdata disabled.txt v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
.endc
.end
