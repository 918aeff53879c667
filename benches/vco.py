"""The whole-IP bench of lugsail-ring, shared by the command benches.

One ngspice process (libngspice) a bench run: the deck is written once into
$SIGNOFF_DIR, sourced once (models load once), and every transient after it
changes only parameters (alterparam + reset) and the temperature.

The fixture is the plan's (architecture, "Benches and figures"):
- VCTRL through 10 kOhm with 10 pF to VSS (the loop filter's source);
- EN and B2..B0 through 1 kOhm, EN with 100 ps edges (B is static here);
- IREF as 20 uA in parallel with 1 MOhm and 1 pF;
- the outputs into the driver-stage load (benches/txload.spice), which has a
  supply of its own so that the IP's current is read alone;
- the ring kicked by seeded trrandom current noise between X3P and X3N:
  gaussian, one value per KICK_TS, sigma from the loads' thermal noise
  current (see KICK_SIGMA), since ngspice's devices are silent in transient.

Every figure a bench prints comes from a transient run here; a failed
simulation raises SpiceError and the bench exits non-zero.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools.spice import Ngspice, SpiceError  # noqa: E402
from tools import measure as M  # noqa: E402
from tools import trim as T  # noqa: E402

# Kick: a load resistor of about 1.2 kOhm at the fast end has a thermal
# noise current of sqrt(4kT/R) = 3.7 pA/rtHz at 27 C (the noise bench reads
# the same loads' noise from .noise). Held for KICK_TS, white up to
# 1/(2 KICK_TS) = 50 GHz: sigma = 3.7 pA/rtHz * sqrt(50 GHz) = 0.83 uA.
KICK_TS = "10p"
KICK_SIGMA = "0.83u"

NODES_RING = ["xdut.xcore.x1p", "xdut.xcore.x1n", "xdut.xcore.x2p", "xdut.xcore.x2n",
              "xdut.x3p", "xdut.x3n"]


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    """The corner signoff runs this bench at: name, process, vdd, temp."""
    return (env("SIGNOFF_CORNER"), env("SIGNOFF_PROCESS"),
            float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")))


FIXTURE = """\
* supplies: the IP alone on VDD, the load on a supply of its own
* vdd0 = 1: a steady supply; vdd0 = 0: a ramp from 0 over tramp, starting at ten
VDD vdd 0 PWL(0 {vdd0*vdd} {ten} {vdd0*vdd} {ten+tramp} {vdd})
VLD vdd_load 0 {vdd}
* control: loop-filter source
VCT vct_src 0 {vctrl}
RCT vct_src vctrl 10k
CCT vctrl 0 10p
* reference: 20 uA || 1 MOhm || 1 pF
IREF 0 iref 20u
RREF iref 0 1Meg
CREF iref 0 1p
* enable: en0 = 1 holds EN high from the operating point; en0 = 0 raises it
* at ten with an edge of tedge (100 ps); with vdd0 = 0 and tedge = tramp it
* follows the supply ramp, as an EN pin tied to VDD would
VEN en_src 0 PULSE({en0*vdd} {vdd} {ten} {tedge} 100p 1 2)
REN en_src en 1k
* band code, static, through 1 kOhm
VB2 b2_src 0 {vdd*floor(code/4)}
VB1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB0 b0_src 0 {vdd*(code-2*floor(code/2))}
RB2 b2_src b2 1k
RB1 b1_src b1 1k
RB0 b0_src b0 1k
XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring
XLOAD outp outn vdd_load 0 txload
IKICK xdut.x3p xdut.x3n DC 0 TRRANDOM(2 {kick_ts} 0 {kick_sigma} 0)
"""


class Vco:
    """The IP in its fixture, in one ngspice process."""

    def __init__(self, name, save_ring=False, extra=""):
        self.dir = env("SIGNOFF_DIR")
        header = env("SIGNOFF_HEADER")
        netlist = env("SIGNOFF_NETLIST")
        self.name = name
        deck = os.path.join(self.dir, f"{name}.sp")
        lines = [f"* lugsail-ring {name} bench (written by benches/vco.py)",
                 f".include {header}",
                 f".include {netlist}",
                 f".include {os.path.join(ROOT, 'circuit', 'lugsail_ring.spice')}",
                 f".include {os.path.join(ROOT, 'benches', 'txload.spice')}",
                 f".param vctrl=0.8 code=0 en0=1 ten=1n tedge=100p vdd0=1 tramp=1n "
                 f"kick_ts={KICK_TS} kick_sigma={KICK_SIGMA}",
                 FIXTURE, extra, ".end", ""]
        with open(deck, "w") as f:
            f.write("\n".join(lines))
        self.ng = Ngspice(os.path.join(self.dir, f"{name}.ngspice.log"))
        self.ng.source(deck)
        self.save = ["time", "v(outp)", "v(outn)", "v(en)", "i(vdd)", "v(xdut.x3p)", "v(xdut.x3n)"]
        if save_ring:
            self.save += [f"v({n})" for n in NODES_RING if f"v({n})" not in self.save]
        self.runs = 0

    def tran(self, tstop_ns, vctrl, code, vdd, temp, en0=1, ten_ns=1.0, step_ps=5.0,
             ramp_ns=None):
        """One transient; returns a dict of NumPy arrays by vector name.
        en0 = 0 raises EN at ten_ns; ramp_ns ramps VDD from 0 at ten_ns with
        EN following it (EN tied to VDD).
        step_ps is the largest time step. 5 ps against the former 2 ps, on
        the extracted core (ss devices, 1.98 V, -40 C, code 2, 0.8 V, 16 ns):
        ring 2171.00 MHz both, swing 0.5965 Vpp both, duty 50.419 / 50.439
        against 50.419 / 50.443 %, 11.3 s against 15.8 s (dev run); the
        kicks' 10 ps breakpoints and the truncation error set most steps."""
        ramp = ramp_ns is not None
        params = (("vctrl", vctrl), ("code", code), ("vdd", vdd), ("en0", 0 if ramp else en0),
                  ("ten", f"{ten_ns}n"), ("vdd0", 0 if ramp else 1),
                  ("tramp", f"{ramp_ns if ramp else 1.0}n"),
                  ("tedge", f"{ramp_ns}n" if ramp else "100p"))
        for k, v in params:
            self.ng.cmd(f"alterparam {k}={v}")
        self.ng.cmd("reset")
        self.ng.cmd(f"option temp={temp}")
        self.ng.cmd("save " + " ".join(self.save))
        self.ng.cmd(f"tran {step_ps}p {tstop_ns}n 0 {step_ps}p")
        self.runs += 1
        out = {"time": self.ng.vec("time")}
        for s in self.save[1:]:
            out[s] = self.ng.vec(s)
        return out


def ring_swings(w, t_settle):
    """Differential peak-to-peak swing of each of the three cells (V)."""
    t = w["time"]
    pairs = [("xdut.xcore.x1p", "xdut.xcore.x1n"), ("xdut.xcore.x2p", "xdut.xcore.x2n"),
             ("xdut.x3p", "xdut.x3n")]
    return [M.swing_pp(t, w[f"v({p})"] - w[f"v({n})"], t_settle) for p, n in pairs]


def ring_frequency_mhz(w, t_settle):
    """The VCO's frequency (MHz): rising zero crossings of v(X3P) - v(X3N)."""
    return M.frequency(w["time"], w["v(xdut.x3p)"] - w["v(xdut.x3n)"], t_settle) / 1e6


def out_figures(w, vdd, t_settle):
    """The outputs of one transient (tools/measure.py, output_figures): the
    differential output's frequency (MHz, None when it is not measured), the
    highest low and lowest high of either side (% of VDD), each side's duty
    cycle (%), 'ok' and 'why'. The outputs must run at the ring's frequency
    (X3P - X3N) within 0.5 %, cycle by cycle; a point whose outputs do not,
    or whose ring does not run, gets the failing figures (100 % low, 0 % high,
    duty 0 and 100). Only a side that never crosses VDD/2 is measured over the
    window (its levels as they are, its duty as its time share above VDD/2),
    which fails by itself."""
    ring = w["v(xdut.x3p)"] - w["v(xdut.x3n)"]
    o = M.output_figures(w["time"], w["v(outp)"], w["v(outn)"], vdd, ring, t_settle)
    o["f_mhz"] = None if o["f_hz"] is None else o["f_hz"] / 1e6
    return o


def outputs_at_ring(w, vdd, t_from, tol=M.FREQ_TOL):
    """None when both outputs and their difference run at the ring's
    frequency (X3P - X3N) after t_from, within tol on the mean and cycle by
    cycle, else the reason (tools/measure.py, side_at_ring and diff_at_ring)."""
    t = w["time"]
    ring = w["v(xdut.x3p)"] - w["v(xdut.x3n)"]
    try:
        for name in ("outp", "outn"):
            M.side_at_ring(t, w[f"v({name})"], vdd, ring, t_from, what=name.upper(), tol=tol)
        M.diff_at_ring(t, w["v(outp)"] - w["v(outn)"], ring, t_from, tol=tol)
    except M.MeasureError as exc:
        return str(exc)
    return None


def ip_current_ma(w, t_settle):
    """The IP's mean VDD current over whole output periods (mA)."""
    t = w["time"]
    idd = -w["i(vdd)"]
    return 1e3 * M.mean_over_periods(t, idd, w["v(outp)"] - w["v(outn)"], t_settle)


def trim(vco, process_vdd=1.8, temp=27.0, tstop_ns=16.0, t_settle_ns=8.0, log=print):
    """The band trim at 27 C and 1.8 V (tools/trim.py holds the rule and the
    search); each probe is two transients, at 0.4 and 1.2 V control."""
    def probe(code):
        fl = ring_frequency_mhz(vco.tran(tstop_ns, 0.4, code, process_vdd, temp), t_settle_ns * 1e-9)
        fh = ring_frequency_mhz(vco.tran(tstop_ns, 1.2, code, process_vdd, temp), t_settle_ns * 1e-9)
        log(f"# trim probe code {code}: f(0.4 V) = {fl:.1f} MHz, f(1.2 V) = {fh:.1f} MHz, "
            f"margin {T.margin(fl, fh):.4f}")
        return fl, fh
    return T.search(probe)
