* pwell_junction: one delay cell's isolated p-well (the input pair's body, on
* its tail) against the deep n-well and its n-well ring on VDD.
* Ports: T (the p-well) VDD
*
* Magic extracts only an area overlap between p-well and deep n-well, no
* sidewall, so this junction stands beside the drawn core in every run: one
* level up in the IP (lugsail_ring) and in the core's own bench, with the
* drawn well's area (um2) and perimeter (um) from layout/ring_core.py.
*
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn cannot be simulated
* here: its series resistance scales to 15 pOhm for a 60 um2 well, and the
* whole-IP transient at ss, 1.8 V stopped with "timestep too small" (carrier
* ss, dev run; abstol 1e-9 failed too, 1e-10 passed: not a cure to trust).
* So a capacitor of the junction's value at its operating bias stands in: a
* stand-in for the kit diode, not a designed capacitor. Its value is the kit
* model's own formula (level 3, tlevc 1, tref 30 C) with the corner's p-well
* to deep n-well parameters, at the run's temperature (temper):
*   C = A cj (1 + Vr/pb)^-mj + P cjsw (1 + Vr/php)^-mjsw
*   cj   = sw_pw_dnw_cj 1e-12 F/um2 (1 + 0.0016157 dT), mj 0.33982,
*   pb   = 0.58758 - 0.0025003 dT,
*   cjsw = 3.743e-16 sw_func_pw_dnw_cj F/um (1 + 0.0008 dT), mjsw 0.23357,
*   php  = 0.5348 - 0.001675 dT,   dT = T - 30 C.
* Vr, the reverse bias VDD - V(tail), is 1.03 V at both 1.62 and 1.98 V (ss,
* -40 C, 0.8 V control, dev run): the tail rides one Vgs under the ring's
* common mode, which follows VDD, so a fixed value holds at every supply.
* At 1.03 V this is 14.1 fF at tt 27 C for the drawn well; with its
* temperature terms 4.6 % less at -40 C and 2.1 % more at 85 C (ac runs of
* the subcircuit alone at tt).
* In the extracted core Magic's 0.12 fF/um2 area overlap of p-well and deep
* n-well (3.5 fF a well) is already there between the tail and VDD; it is not
* taken off here, so the extracted runs carry that part twice (on the safe
* side for speed and drift).
.subckt pwell_junction T VDD area=28.88 perim=21.70 vr=1.03
.param dt='temper-30'
CJ T VDD {area*1e-12*sw_pw_dnw_cj*(1+0.0016157*dt)*pwr(1+vr/(0.58758-0.0025003*dt),-0.33982)
+ + perim*3.743e-16*sw_func_pw_dnw_cj*(1+0.0008*dt)*pwr(1+vr/(0.5348-0.001675*dt),-0.23357)}
.ends
