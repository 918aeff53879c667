* startup: enable to a settled output, untrimmed, and the supply current
*
* VCTRL 1.2 V (least stage gain, most current) at band code 7 (slowest
* growth) and code 0 (most current): one 40 ns transient each (DR-7), EN
* rising at 1 ns through 1 kOhm with a 100 ps edge, the ring kicked only by
* the fixture's seeded noise current. Largest time step 5 ps: against 2 ps on
* the extracted core the ring's frequency, swing and duty agree to 0.01 MHz,
* 0.1 mV and 0.005 % (benches/vco.py, tran), and the kicks' 10 ps breakpoints
* set most steps.
*
* Each run writes its waveforms to startup_codeN.txt in the run folder;
* benches/post.py startup computes, for each code in the order run:
* - t_start_ns: EN at VDD/2 to the moment after which the differential
*   output's cycle amplitude stays at or above 90 % of its final amplitude
*   (the mean over the last 10 ns); a run that does not end in sustained
*   rail-to-rail oscillation of both sides (below 10 % and above 90 % of
*   VDD), or whose outputs do not follow the ring cycle by cycle over the
*   last 10 ns, gives the run's length, 40;
* - idd_ma: the IP's VDD current over whole output periods in the last 10 ns.
.include ../circuit/lugsail_ring.spice
.param vctrl=1.2 code=7 en0=0 ten=1n tedge=100p vdd0=1 tramp=1n
* the IP first, then its fixture (benches/fixture.spice says why)
XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring
.include fixture.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach code 7 0
  alterparam code=$code
  reset
  save time v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
  tran 5p 40n 0 5p
  wrdata startup_code{$code}.txt v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
end
.endc
.end
