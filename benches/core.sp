* core: the drawn ring core alone, at both ends of the band bank
*
* Two copies of ring_core (band code 0, the least capacitance, and code 7,
* the most) run from one bias fixture made of kit devices:
*  NB: 20 uA || 1 MOhm || 1 pF into one diode unit of the tails' mirror (nfet_01v8
*      L=0.5 W=4; tailbias sets NB by a tapped reference instead), so each
*      tail copies 28 units of 20 uA;
*  NC: 35 uA into a diode nfet_01v8 L=1 W=1.1: 1.17 V at tt, 1.21 V at ss,
*      1.13 V at ff, within 0.05 V of tailbias's NC (dev op runs);
*  VP: 90 uA out of a diode pfet_01v8 L=0.15 W=2 (the vtoi output device),
*      near vtoi's VP at 0.8 V control (0.61 V at tt, 0.53 V at ss, 0.69 V
*      at ff, dev op runs; the fixture's device gives 0.69 V at 70 uA and
*      0.72 V at 60 uA at tt), the middle of the control range.
* B pins through 1 kOhm from the supply or VSS. Each tail T1..T3 carries the
* isolated p-well's junction (circuit/pwell_junction.spice), as in the IP.
* The ring does not start from its balanced point in a transient: a seeded
* trrandom current (0.83 uA sigma every 10 ps, as the IP's benches) kicks
* X3P/X3N of each copy.
* swing_vpp: the smaller of the two copies' differential swing at X3 (peak to
* peak, the smaller of 8-12 ns and 12-16 ns, so a ring still growing or dying
* reads low), 0 for a copy without 11 rising zero crossings after 8 ns;
* f0_mhz, f7_mhz: ten periods of the differential X3 from 8 ns.
.include ../circuit/pwell_junction.spice
vdd vdd 0 dc {vdd}
iref 0 nb dc 20u
rref nb 0 1meg
cref nb 0 1p
xref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
inc 0 nc dc 35u
xnc nc nc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.1 as=0.319 ad=0.319 ps=3.2 pd=3.2
ivp vp 0 dc 90u
xvp vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
rlo 0 blo 1k
rhi vdd bhi 1k
* code 0
xc0 vdd 0 vp nb nc blo blo blo a3p a3n a1 a2 a3 ring_core
xja1 a1 vdd pwell_junction
xja2 a2 vdd pwell_junction
xja3 a3 vdd pwell_junction
ika a3p a3n dc 0 trrandom(2 10p 0 0.83u 0)
* code 7
xc7 vdd 0 vp nb nc bhi bhi bhi b3p b3n b1 b2 b3 ring_core
xjb1 b1 vdd pwell_junction
xjb2 b2 vdd pwell_junction
xjb3 b3 vdd pwell_junction
ikb b3p b3n dc 0 trrandom(2 10p 0 0.83u 0)
.control
set num_threads=1
save v(a3p) v(a3n) v(b3p) v(b3n)
tran 2p 16n 0 2p
let da = v(a3p) - v(a3n)
let db = v(b3p) - v(b3n)
* a failed meas keeps the old value: start the crossing times at 0, so a ring
* that does not make 11 rising zero crossings after 8 ns reads 0 swing
let ta0 = 0
let ta1 = 0
let tb0 = 0
let tb1 = 0
meas tran a1x max da from=8n to=12n
meas tran a1n min da from=8n to=12n
meas tran a2x max da from=12n to=16n
meas tran a2n min da from=12n to=16n
meas tran b1x max db from=8n to=12n
meas tran b1n min db from=8n to=12n
meas tran b2x max db from=12n to=16n
meas tran b2n min db from=12n to=16n
meas tran ta0 when da=0 rise=1 td=8n
meas tran ta1 when da=0 rise=11 td=8n
meas tran tb0 when db=0 rise=1 td=8n
meas tran tb1 when db=0 rise=11 td=8n
let osca = (ta0 gt 8e-9) * (ta1 gt ta0)
let oscb = (tb0 gt 8e-9) * (tb1 gt tb0)
let swa = osca * min(a1x - a1n, a2x - a2n)
let swb = oscb * min(b1x - b1n, b2x - b2n)
let swing_vpp = min(swa, swb)
let f0_mhz = 10/(ta1 - ta0)*1e-6
let f7_mhz = 10/(tb1 - tb0)*1e-6
echo "swing_vpp = $&swing_vpp"
echo "f0_mhz = $&f0_mhz"
echo "f7_mhz = $&f7_mhz"
.endc
.end
