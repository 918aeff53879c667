* bias_enable: tailbias and vtoi from EN low to settled bias
*
* Fixtures: EN through 1 kOhm with a 100 ps edge at 1 ns; IREF 20 uA || 1 MOhm ||
* 1 pF; VCTRL 0.4 V through 10 kOhm with 10 pF to VSS (the slow end, the least
* current into VP). Loads: one delay cell's tail on NB/NC (drain at 1.0 V)
* and the ring's six triode-load gates on VP (pfet_01v8 L=0.15 W=4).
* nc_settle_ns, iofs_settle_ns, vp_settle_ns: EN at VDD/2 to NC, the IOFS current and
* VDD - VP staying within 2 % of their final values: the mean over 390 to 400 ns
* of a 400 ns run. (The former 24 ns run took its last nanosecond as final while
* VP and IOFS were still moving there, and read 17 to 22 ns for VP and 2 to 3 ns
* for IOFS; see the failure notes.) Each final must itself be settled: the mean
* over 380 to 390 ns within 0.2 % of it (a tenth of the band), or the figure
* reads the run's length, 400, which fails.
* ibias_ma: tailbias + vtoi VDD current, settled (the same mean); ioff_ua: the same
* current with EN low (0.5 to 0.9 ns, before the edge).
vdd vdd 0 dc {vdd}
vip vdd vddi dc 0
ven enx 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
ren enx en 1k
iref 0 iref dc 20u
rref iref 0 1meg
cref iref 0 1p
vcs vcs 0 dc 0.4
rcs vcs vctrl 10k
ccs vctrl 0 10p
xtb vddi 0 en iref nb nc iofst tailbias
* IOFS current sensed between the two pins
vio iofsv iofst dc 0
xv vddi 0 en vctrl iofsv vp vtoi
* the six load gates of the ring on VP
xg1 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg2 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg3 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg4 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg5 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xg6 vdd vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* one delay cell's tail as drawn in delay_cell (bottom L=0.5 W=112 nf=28 on NB,
* cascode L=0.15 W=32 nf=8 on NC), drain at 1.0 V
vtl dt 0 dc 1.0
xlb m nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=128.03 ps=137.31
xlc dt nc m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.80 pd=38.32 ps=47.90
.control
save v(en) v(nc) v(vp) v(vdd) i(vio) i(vip)
* largest step 50 ps: the edge at 1 ns sets the fine steps, the rest is slow
tran 5p 400n 0 50p
meas tran ten when v(en)=0.5*v(vdd) rise=1
meas tran ncf avg v(nc) from=390n to=400n
meas tran iof avg i(vio) from=390n to=400n
let vsg = v(vdd) - v(vp)
meas tran vsgf avg vsg from=390n to=400n
meas tran ion avg i(vip) from=390n to=400n
meas tran ncp avg v(nc) from=380n to=390n
meas tran iop avg i(vio) from=380n to=390n
meas tran vsgp avg vsg from=380n to=390n
meas tran ioff avg i(vip) from=0.5n to=0.9n
let enc = abs(v(nc) - ncf)
meas tran tnc when enc=0.02*ncf fall=last
let eio = abs(i(vio) - iof)
meas tran tio when eio=0.02*iof fall=last
let evp = abs(vsg - vsgf)
meas tran tvp when evp=0.02*vsgf fall=last
let nc_settle_ns = (tnc - ten)*1e9
let iofs_settle_ns = (tio - ten)*1e9
let vp_settle_ns = (tvp - ten)*1e9
* a final that still moves is no final: the run's length
if abs(ncp - ncf) gt 0.002*abs(ncf)
  let nc_settle_ns = 400
  echo "# NC still moving at 380 to 400 ns"
end
if abs(iop - iof) gt 0.002*abs(iof)
  let iofs_settle_ns = 400
  echo "# IOFS still moving at 380 to 400 ns"
end
if abs(vsgp - vsgf) gt 0.002*abs(vsgf)
  let vp_settle_ns = 400
  echo "# VP still moving at 380 to 400 ns"
end
let ibias_ma = ion*1e3
let ioff_ua = ioff*1e6
echo "nc_settle_ns = $&nc_settle_ns"
echo "iofs_settle_ns = $&iofs_settle_ns"
echo "vp_settle_ns = $&vp_settle_ns"
echo "ibias_ma = $&ibias_ma"
echo "ioff_ua = $&ioff_ua"
.endc
.end
