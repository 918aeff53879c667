* vtoi_sweep: V-to-I current at the tuning ends and the VCTRL-to-VP bandwidth
*
* vtoi with its IOFS from tailbias (both listed cells) and, on VP, the six triode
* load gates of the ring (pfet_01v8 L=0.15 W=4, source and drain at VDD).
* Fixtures: VCTRL from the loop-filter source (10 kOhm, 10 pF to VSS), EN through
* 1 kOhm, IREF 20 uA || 1 MOhm || 1 pF; NB/NC carry one delay cell's tail
* with their drains at 1.0 V.
* iv_lo_ua, iv_hi_ua: the vtoi VDD current (I_v, its folded input branches and its
* reference) at 0.4 and 1.2 V.
* vp_bw_mhz: -3 dB frequency of v(VP)/v(VCTRL pin), the lower of 0.6 and 0.8 V.
vdd vdd 0 dc {vdd}
vvi vdd vddv dc 0
ven enx 0 dc {vdd}
ren enx en 1k
iref 0 iref dc 20u
rref iref 0 1meg
cref iref 0 1p
vcs vcs 0 dc 0.4 ac 1
rcs vcs vctrl 10k
ccs vctrl 0 10p
xtb vdd 0 en iref nb nc iofs tailbias
xv vddv 0 en vctrl iofs vp vtoi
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
* each analysis opens a new plot: carry the figures over as variables
op
let ivl = i(vvi)*1e6
set ivlo = $&ivl
alter vcs dc=1.2
op
let ivh = i(vvi)*1e6
set ivhi = $&ivh
* bandwidth at 0.6 and 0.8 V, the middle of the control range; at 0.4 V the floor
* device is in weak inversion and from about 1.1 V the clamp holds I_v, so the DC
* gain there is small and a -3 dB point says little
set bwmin = 1e12
set bwok = 1
foreach vc 0.6 0.8
  alter vcs dc=$vc
  op
  ac dec 40 1e5 1e11
  let g = abs(v(vp)/v(vctrl))
  let g3 = g[0]/sqrt(2)
  * a failed meas keeps the old value: -1 marks "no -3 dB point"
  let bwx = -1
  meas ac bwx when g=g3 fall=1
  if bwx < 0
    set bwok = 0
  else
    let bwm = min(bwx, $bwmin)
    set bwmin = $&bwm
  end
end
echo "iv_lo_ua = $ivlo"
echo "iv_hi_ua = $ivhi"
* the figure is printed only when both points have a -3 dB frequency, so a
* missing point fails the row instead of reading as a number
if $bwok = 1
  let bw = $bwmin/1e6
  echo "vp_bw_mhz = $&bw"
else
  echo "vtoi_sweep: no -3 dB point at VCTRL 0.6 or 0.8 V, vp_bw_mhz not measured"
end
.endc
.end
