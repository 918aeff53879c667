"""The whole-IP bench of lugsail-ring, shared by the command benches.

One ngspice process (libngspice) a bench run: the deck is written once into
$SIGNOFF_DIR, sourced once (models load once), and every transient after it
changes only parameters (alterparam + reset) and the temperature.

The fixture is benches/fixture.spice, the same file that the plain decks
(startup, duty, disabled, powerup) include: supplies, the loop-filter
source on VCTRL, IREF, EN and the band pins through 1 kOhm, the driver-stage
load, and the seeded trrandom kick between X3P and X3N (its size is worked
out there). The IP is instanced before the fixture, as in the decks.

Every figure a bench prints comes from a transient run here; a failed
simulation raises SpiceError and the bench exits non-zero. The output
checks below (out_figures, outputs_at_ring) also serve benches/post.py,
which reads the decks' waveforms under the same vector names.
"""
import os
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools.spice import Ngspice, SpiceError  # noqa: E402
from tools import measure as M  # noqa: E402
from tools import trim as T  # noqa: E402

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
                 ".param vctrl=0.8 code=0 en0=1 ten=1n tedge=100p vdd0=1 tramp=1n",
                 "XDUT vdd 0 vctrl iref en b2 b1 b0 outp outn lugsail_ring",
                 f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
                 extra, ".end", ""]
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
