* fixture: the bench around the whole IP (architecture, "Benches and figures").
* Not IP. The including deck instantiates the IP as XDUT on the nets below,
* before it includes this file (mismatch draws follow the instance order, so
* the IP's devices draw first and a sample is the same part whatever the
* fixture holds),
*   XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring
* and sets these parameters with .param (the corner gives vdd):
*   vctrl  control voltage at the loop filter's source (V)
*   code   band code 0..7, static (0 = least capacitance = fastest)
*   en0    1: EN high from the operating point on; 0: EN rises at ten
*   ten    the time EN rises, or the supply ramp starts (s)
*   tedge  EN's edge (100 ps; with vdd0 = 0, tramp: EN follows the ramp)
*   vdd0   1: a steady supply; 0: a ramp from 0 over tramp from ten
*   tramp  the supply ramp's length (s)
*
* Kick: ngspice's devices are silent in transient, and a ring at its balanced
* operating point never starts by itself, so a seeded trrandom current
* (gaussian, one value a kick_ts, repeatable with the run's seed) flows
* between X3P and X3N. A load resistor of about 1.2 kOhm at the fast end has a
* thermal noise current of sqrt(4kT/R) = 3.7 pA/rtHz at 27 C (the noise bench
* reads the same loads' noise from .noise). Held for kick_ts = 10 ps, white up
* to 1/(2 kick_ts) = 50 GHz: sigma = 3.7 pA/rtHz * sqrt(50 GHz) = 0.83 uA.
.param kick_ts=10p kick_sigma=0.83u
.include txload.spice
* supplies: the IP alone on VDD, the load on a supply of its own, so that
* i(VDD) is the IP's current
VDD vdd 0 PWL(0 {vdd0*vdd} {ten} {vdd0*vdd} {ten+tramp} {vdd})
VLD vdd_load 0 {vdd}
* control: the loop filter's source, 10 kOhm with 10 pF to VSS
VCT vct_src 0 {vctrl}
RCT vct_src vctrl 10k
CCT vctrl 0 10p
* reference: 20 uA || 1 MOhm || 1 pF
IREF 0 iref 20u
RREF iref 0 1Meg
CREF iref 0 1p
* enable through 1 kOhm: en0 = 1 holds EN high from the operating point;
* en0 = 0 raises it at ten with an edge of tedge; with vdd0 = 0 and
* tedge = tramp it follows the supply ramp, as an EN pin tied to VDD would
VEN en_src 0 PULSE({en0*vdd} {vdd} {ten} {tedge} 100p 1 2)
REN en_src en 1k
* band code, static, each pin through 1 kOhm
VB2 b2_src 0 {vdd*floor(code/4)}
VB1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB0 b0_src 0 {vdd*(code-2*floor(code/2))}
RB2 b2_src b2 1k
RB1 b1_src b1 1k
RB0 b0_src b0 1k
* the outputs into the driver-stage load
XLOAD outp outn vdd_load 0 txload
* the kick between the ring's last stage outputs
IKICK xdut.x3p xdut.x3n DC 0 TRRANDOM(2 {kick_ts} 0 {kick_sigma} 0)
