* powerup: start-up with EN tied high through a VDD ramp
*
* VDD ramps from 0 to the corner's supply over 10 ns from 1 ns; EN follows it
* through 1 kOhm (tedge = tramp), as a pin tied to VDD would; VCTRL 0.8 V,
* band code 7 (slowest growth); one 40 ns run, largest time step 5 ps. The
* run writes its waveforms to powerup.txt in the run folder;
* benches/post.py powerup prints t_start_ns, measured as in the startup
* deck from EN (here the supply) crossing half the final VDD; a run that does
* not end in sustained rail-to-rail oscillation gives the run's length, 40.
.include ../circuit/lugsail_ring.spice
.param vctrl=0.8 code=7 en0=0 ten=1n tedge=10n vdd0=0 tramp=10n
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
tran 5p 40n 0 5p
wrdata powerup.txt v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
.endc
.end
