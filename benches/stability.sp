* stability: gain peaking of the output buffer's self-biased CML-to-CMOS input stage
*
* The stage is the one feedback amplifier of the IP: an inverter (xm3p/xm4p in
* outbuf) with the res_high_po xrfp from its output ap back to its input xp, driven
* from the CML pair through the coupling cap xccp. Its loop gain falls through 1 near
* the coupling high-pass corner; the inverter's output pole and the pair's drain pole
* add lag there, and too little phase margin shows as a gain peak above the band.
*
* Operating point: outbuf enabled at DC, inputs at the ring's common mode VDD - 0.33 V
* through 1 kOhm each (a ring node's impedance), NB and NC from tailbias (IREF 20 uA
* || 1 MOhm || 1 pF, EN through 1 kOhm, IOFS tied to VDD), outputs into txload.
* AC: 1 V differential at the sources (0.5 V a side, opposite signs).
* H(f) = v(xdut.ap): the inner inverter's output, side P.
*
* Mid-band: H is a band-pass (the coupling high-pass below, the inverter and pair
* poles above) that inverts from the differential input to ap; its phase runs from
* -90 deg (lead of the high-pass, on top of 180) through 180 deg to +90 deg (lag).
* The mid-band frequency fmid is the first frequency above 1 MHz where the
* imaginary part of H crosses zero with its real part negative (phase through
* 180 deg); the mid-band gain is |H(fmid)|. The curve has a mid-band only if that
* crossing exists and |H| at 1 MHz and at 100 GHz are both at least 6 dB under
* |H(fmid)|; otherwise no figure is printed and the run stops on an error.
* peaking_db = max over 1 MHz to 100 GHz of |H| in dB minus |H(fmid)| in dB.

vdd vdd 0 dc {vdd}
ven enx 0 dc {vdd}
ren enx en 1k
iref 0 iref dc 20u
rref iref 0 1meg
cref iref 0 1p
xtb vdd 0 en iref nb nc vdd tailbias

vsp sp 0 dc {vdd-0.33} ac 0.5
vsn sn 0 dc {vdd-0.33} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 en inp inn nb nc outp outn outbuf
.include benches/txload.spice
xl outp outn vdd 0 txload

.control
save v(xdut.ap) v(xdut.xp)
ac dec 50 1e6 1e11
let hre = real(v(xdut.ap))
let him = imag(v(xdut.ap))
let hdb = db(v(xdut.ap))
meas ac fmid when him=0 cross=1
meas ac remid find hre at=fmid
meas ac gmid find hdb at=fmid
meas ac glo find hdb at=1e6
meas ac ghi find hdb at=1e11
meas ac gmax max hdb
let midband = 0
if remid < 0
  if gmid - glo >= 6
    if gmid - ghi >= 6
      let midband = 1
    end
  end
end
if midband > 0
  let peaking_db = gmax - gmid
  let fmid_mhz = fmid / 1e6
  let gain_mid_db = gmid
  print fmid_mhz gain_mid_db peaking_db
else
  echo "Error: the transfer to xdut.ap has no mid-band: no peaking figure"
  let peaking_db = no_midband_figure
end
.endc
.end
