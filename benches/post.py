"""Figures of the plain whole-IP decks, from the waveforms they write.

    python3 benches/post.py startup | duty | disabled | powerup

signoff runs this after each run of the deck (the bench's `post`), in the
project's root, with the run folder in $SIGNOFF_DIR and the corner's supply
in $SIGNOFF_VDD. Each deck (benches/BENCH.sp) writes one wrdata file a
transient there; the figures come from tools/measure.py and the output
checks of benches/vco.py, with the definitions, run lengths and windows of
each deck's own header. A missing or garbled file, a run of another length
than the deck's, or a measurement that cannot be made makes this script
exit non-zero; a circuit that does not do its job gets the failing value
that the bench defines (the run's length for a start-up, 0 and 100 for a
duty cycle), never a passing one.
"""
import sys

import vco
from vco import M

# the vectors every deck writes, in wrdata's column names
NAMES = ["v(outp)", "v(outn)", "v(en)", "i(vdd)", "v(xdut.x3p)", "v(xdut.x3n)"]


def waves(name, tstop_ns):
    """The waveforms of one transient, written by the deck as NAME.txt; its
    run must end at tstop_ns, the length the figures below are made for."""
    path = f"{vco.env('SIGNOFF_DIR')}/{name}.txt"
    w = M.read_wrdata(path, NAMES)
    if abs(w["time"][-1] - tstop_ns * 1e-9) > 1e-12:
        raise M.MeasureError(f"{path}: the run ends at {w['time'][-1] * 1e9:.4f} ns, "
                             f"not at {tstop_ns:g} ns")
    return w


def startup(vdd):
    """startup.sp: codes 7 and 0, 40 ns, EN rising at 1 ns."""
    tstop, final = 40.0, 10.0
    for code in (7, 0):
        w = waves(f"startup_code{code}", tstop)
        t, vp, vn = w["time"], w["v(outp)"], w["v(outn)"]
        ts = M.startup_time(t, vp - vn, vp, vn, w["v(en)"], vdd, final_ns=final) * 1e9
        # Over the last 10 ns the outputs must follow the ring cycle by cycle
        # (no skipped cycle, no glitch: each output cycle one ring cycle within
        # 10 %), and the mean is held to the same 10 %, not to 0.5 %: at 1.2 V
        # control the ring is still speeding up there (tt, 27 C: 20 % over the
        # last 10 ns while VP settles), and the buffer's delay drifts by about
        # 0.1 cycle meanwhile, which reads as 0.33 % on 31 cycles (code 0)
        off = vco.outputs_at_ring(w, vdd, (tstop - final) * 1e-9, tol=M.CYCLE_TOL)
        if off is not None:
            # outputs that skip cycles or glitch have not started: the run's length
            print(f"# code {code}: outputs not at the ring's frequency over the last "
                  f"{final:g} ns: {off}")
            ts = tstop
        print(f"# code {code}: start-up {ts:.2f} ns")
        print(f"t_start_ns = {ts:.3f}")
        idd = -w["i(vdd)"]
        try:
            # the IP's VDD current over whole output periods of the last 10 ns
            i_ma = 1e3 * M.mean_over_periods(t, idd, vp - vn, (tstop - 10.0) * 1e-9)
        except M.MeasureError:
            # no whole output period: the mean over the last 10 ns as it is
            i_ma = 1e3 * M.window_mean(t, idd, (tstop - 10.0) * 1e-9)
            print(f"# code {code}: outputs not toggling; current averaged over the last 10 ns")
        print(f"# code {code}: IP current {i_ma:.3f} mA")
        print(f"idd_ma = {i_ma:.4f}")


def duty(vdd):
    """duty.sp: codes 0 and 7, VCTRL 0.8 V, 20 ns, figures after 8 ns. A point
    whose outputs do not run at the ring's frequency within 0.5 % gives 0 and
    100 (benches/vco.py, out_figures)."""
    tstop, settle = 20.0, 8.0
    duties = []
    for code in (0, 7):
        w = waves(f"duty_code{code}", tstop)
        o = vco.out_figures(w, vdd, settle * 1e-9)
        print(f"# code {code}: duty {o['duty'][0]:.2f} / {o['duty'][1]:.2f} %"
              + ("" if o["ok"] else f", outputs fail: {o['why']}"))
        duties += o["duty"]
    print(f"duty_min_pct = {M.worst_min(duties):.3f}")
    print(f"duty_max_pct = {M.worst_max(duties):.3f}")


def disabled(vdd):
    """disabled.sp: EN low throughout, 20 ns; the IP's mean VDD current and
    the highest level of either output over the last 10 ns."""
    w = waves("disabled", 20.0)
    t = w["time"]
    idd = M.window_mean(t, -w["i(vdd)"], 10e-9)
    hi = max(M.window_levels(t, w["v(outp)"], vdd, 10e-9)[1],
             M.window_levels(t, w["v(outn)"], vdd, 10e-9)[1])
    print(f"idd_ua = {1e6 * idd:.3f}")
    print(f"out_high_pct = {hi:.3f}")


def powerup(vdd):
    """powerup.sp: VDD ramped from 0 in 10 ns with EN tied to it, 40 ns."""
    w = waves("powerup", 40.0)
    t, vp, vn = w["time"], w["v(outp)"], w["v(outn)"]
    ts = M.startup_time(t, vp - vn, vp, vn, w["v(en)"], vdd) * 1e9
    print(f"t_start_ns = {ts:.3f}")


BENCHES = {"startup": startup, "duty": duty, "disabled": disabled, "powerup": powerup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {' | '.join(BENCHES)}")
    BENCHES[argv[1]](float(vco.env("SIGNOFF_VDD")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
