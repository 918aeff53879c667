* duty: output duty cycle, codes 0 and 7, over fixed-seed mismatch samples
*
* signoff runs this deck once a sample (mismatch models on, its seed set);
* the draw holds across alterparam and reset, so both codes see one part.
* No trim (DR-8): band codes 0 and 7, the ends of what any trim picks, at
* VCTRL 0.8 V, the corner's supply and temperature, EN high from the
* operating point. 20 ns a code, figures after 8 ns: 12 ns after settling,
* because at code 7, ss, -40 C, 1.62 V a 16 ns run held only 9 whole ring
* periods after 8 ns against the 10 the output figures need. Largest time
* step 5 ps, as in the startup deck.
*
* Each run writes its waveforms to duty_codeN.txt in the run folder;
* benches/post.py duty prints duty_min_pct and duty_max_pct over both sides
* and both codes. A point whose outputs do not run at the ring's frequency
* (X3P - X3N) within 0.5 %, cycle by cycle, gives 0 and 100.
.include ../circuit/lugsail_ring.spice
.param vctrl=0.8 code=0 en0=1 ten=1n tedge=100p vdd0=1 tramp=1n
* the IP first, then its fixture (benches/fixture.spice says why)
XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring
.include fixture.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach code 0 7
  alterparam code=$code
  reset
  save time v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
  tran 5p 20n 0 5p
  wrdata duty_code{$code}.txt v(outp) v(outn) v(en) i(vdd) v(xdut.x3p) v(xdut.x3n)
end
.endc
.end
