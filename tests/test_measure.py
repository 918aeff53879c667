"""Short tests of tools/measure.py: known answers, swapped edges, bad input."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure as m  # noqa: E402

VDD = 1.8


def sine(f, t_end=10e-9, dt=2e-12, amp=0.4, phase=0.3):
    t = np.arange(0, t_end, dt)
    return t, amp * np.sin(2 * math.pi * f * t + phase)


def square(f, duty, t_end=10e-9, dt=1e-12, delay=0.0):
    t = np.arange(0, t_end, dt)
    ph = ((t - delay) * f) % 1.0
    return t, np.where(ph < duty, VDD, 0.0)


def test_frequency_of_known_sine():
    t, v = sine(2.45e9)
    f = m.frequency(t, v, 1e-9)
    assert abs(f - 2.45e9) / 2.45e9 < 1e-3      # a factor of 2 would be 100%


def test_frequency_is_not_half_or_double():
    t, v = sine(1.2e9, t_end=20e-9)
    f = m.frequency(t, v, 0.0)
    assert 1.19e9 < f < 1.21e9


def test_swapped_edge_gives_complement_duty():
    t, vp = square(2.45e9, 0.40)
    vn = VDD - vp                               # the other side, edges swapped
    assert abs(m.duty_cycle(t, vp, VDD, 0.5e-9) - 40.0) < 0.5
    assert abs(m.duty_cycle(t, vn, VDD, 0.5e-9) - 60.0) < 0.5


def test_differential_sign_does_not_change_frequency():
    t, v = sine(2.0e9)
    assert abs(m.frequency(t, v, 0.5e-9) - m.frequency(t, -v, 0.5e-9)) < 1e6


def test_truncated_waveform_fails():
    t, v = sine(2.45e9, t_end=3e-9)            # about 7 periods: fewer than 10
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 0.0)


def test_static_signal_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros_like(t), 0.0)


def test_garbled_time_axis_fails():
    t, v = sine(2.45e9)
    t[100] = t[99]
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 0.0)
    t2, v2 = sine(2.45e9)
    v2[50] = float("nan")
    with pytest.raises(m.MeasureError):
        m.frequency(t2, v2, 0.0)


def test_swing_and_levels():
    t, v = sine(2.45e9, amp=0.35)
    assert abs(m.swing_pp(t, v, 1e-9) - 0.70) < 0.01
    t, vp = square(2.45e9, 0.5)
    vd = vp - (VDD - vp)
    low, high = m.side_levels(t, vp, vd, VDD, 1e-9)
    assert low == pytest.approx(0.0) and high == pytest.approx(100.0)


def _ring(t, t_en, tau, amp_final, f=2.45e9, grow_until=None):
    """A ring output that grows from enable with time constant tau."""
    env = np.where(t < t_en, 0.0, 1.0 - np.exp(-(t - t_en) / tau))
    if grow_until is not None:      # still growing exponentially at the end
        env = np.where(t < t_en, 0.0, np.exp((t - grow_until) / tau))
    vd = amp_final * env * np.sin(2 * math.pi * f * t)
    vp = np.clip(VDD / 2 + 4 * vd, 0, VDD)
    vn = np.clip(VDD / 2 - 4 * vd, 0, VDD)
    en = np.where(t < t_en, 0.0, VDD)
    return vd, vp, vn, en


def test_startup_time_of_known_growth():
    t = np.arange(0, 40e-9, 2e-12)
    vd, vp, vn, en = _ring(t, 1e-9, 2e-9, 1.8)
    ts = m.startup_time(t, vd, vp, vn, en, VDD)
    # 90% of final at tau*ln(10) = 4.6 ns after enable, within a cycle
    assert 4.2e-9 < ts < 5.2e-9


def test_startup_ring_still_growing_is_late():
    t = np.arange(0, 40e-9, 2e-12)
    vd, vp, vn, en = _ring(t, 1e-9, 10e-9, 1.8, grow_until=40e-9)
    ts = m.startup_time(t, vd, vp, vn, en, VDD)
    assert ts > 20e-9                           # a false early start would be a pass


def test_startup_static_output_is_run_length():
    t = np.arange(0, 40e-9, 2e-12)
    zero = np.zeros_like(t)
    en = np.where(t < 1e-9, 0.0, VDD)
    assert m.startup_time(t, zero, zero, zero, en, VDD) == pytest.approx(40e-9, rel=1e-3)


def test_startup_one_side_stuck_is_run_length():
    t = np.arange(0, 40e-9, 2e-12)
    vd, vp, vn, en = _ring(t, 1e-9, 2e-9, 1.8)
    vn = np.full_like(t, VDD)                   # one side stuck high
    assert m.startup_time(t, vp - vn, vp, vn, en, VDD) == pytest.approx(40e-9, rel=1e-3)


def test_pushing_picks_largest_slope_in_both_orders():
    v = [1.62, 1.71, 1.80, 1.89, 1.98]
    f = [2.40e9, 2.41e9, 2.43e9, 2.435e9, 2.44e9]   # steepest: 1.71 to 1.80
    assert m.pushing(v, f) == pytest.approx(0.02e9 / 0.09)
    assert m.pushing(v[::-1], f[::-1]) == pytest.approx(0.02e9 / 0.09)
    with pytest.raises(m.MeasureError):
        m.pushing(v, f[:-1])


def test_worst_picks_in_both_orders():
    assert m.worst_max([3.0, 7.0]) == 7.0 and m.worst_max([7.0, 3.0]) == 7.0
    assert m.worst_min([3.0, 7.0]) == 3.0 and m.worst_min([7.0, 3.0]) == 3.0
    with pytest.raises(m.MeasureError):
        m.worst_min([])
    with pytest.raises(m.MeasureError):
        m.worst_max([1.0, float("nan")])


def test_mean_over_periods():
    t, v = sine(2.45e9)
    i = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 2.45e9 * t)
    assert m.mean_over_periods(t, i, v, 1e-9) == pytest.approx(1e-3, rel=2e-3)


def test_window_mean_of_a_known_step_and_ramp():
    t = np.linspace(0, 20e-9, 2001)
    # 2 uA, then 6 uA from 10 ns: the mean over the last 10 ns is 6 uA,
    # over the last 15 ns (2 * 5 + 6 * 10) / 15 = 4.667 uA
    i = np.where(t < 10e-9, 2e-6, 6e-6)
    assert m.window_mean(t, i, 10e-9) == pytest.approx(6e-6, rel=1e-9)
    assert m.window_mean(t, i, 5e-9) == pytest.approx(14e-6 / 3, rel=2e-3)
    # a ramp down: the sign and the window's end both count
    assert m.window_mean(t, -1e-3 * t / 20e-9, 10e-9) == pytest.approx(-0.75e-3, rel=1e-9)


def test_window_mean_refuses_a_window_past_the_end():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, np.ones_like(t), 25e-9)
    bad = np.ones_like(t)
    bad[1500] = float("nan")
    with pytest.raises(m.MeasureError):
        m.window_mean(t, bad, 10e-9)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "nothing.txt"), ["v(a)"])
    p = tmp_path / "bad.txt"
    p.write_text("time v(a)\n0 1\n1e-12 2\n2e-12 x\n3e-12 4\n4e-12 5\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), ["v(a)"])
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n" + "".join(f"{k}e-12 {k}\n" for k in range(6)))
    d = m.read_wrdata(str(good), ["v(a)"])
    assert d["v(a)"][3] == 3.0
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(good), ["v(b)"])


def test_noise_about_zero_is_not_oscillation():
    t = np.arange(0, 20e-9, 1e-12)
    rng = np.random.default_rng(1)
    v = 1e-4 * rng.standard_normal(t.size)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 5e-9)


def test_small_ripple_on_edges_is_not_counted_twice():
    t = np.arange(0, 20e-9, 1e-12)
    f0 = 2.45e9
    v = 0.3 * np.sin(2 * np.pi * f0 * t) + 0.004 * np.sin(2 * np.pi * 40 * f0 * t)
    assert abs(m.frequency(t, v, 5e-9) / f0 - 1) < 1e-3


def test_time_share_of_stuck_and_toggling_sides():
    t = np.arange(0, 20e-9, 1e-12)
    assert m.time_share_high(t, np.full(t.size, 1.8), 1.8, 5e-9) == pytest.approx(100.0)
    assert m.time_share_high(t, np.zeros(t.size), 1.8, 5e-9) == pytest.approx(0.0)
    sq = np.where(np.sin(2 * np.pi * 2.45e9 * t) > 0, 1.8, 0.0)
    assert m.time_share_high(t, sq, 1.8, 5e-9) == pytest.approx(50.0, abs=1.0)


def test_window_levels_both_orders():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * 1e9 * t)
    lo, hi = m.window_levels(t, v, 1.8, 2e-9)
    assert lo == pytest.approx(100 * 0.1 / 1.8, abs=0.1) and hi == pytest.approx(100 * 1.7 / 1.8, abs=0.1)
    lo2, hi2 = m.window_levels(t, 1.8 - v, 1.8, 2e-9)
    assert lo2 == pytest.approx(lo, abs=0.1) and hi2 == pytest.approx(hi, abs=0.1)


def test_crossing_slopes_of_a_known_sine():
    t = np.arange(0, 10e-9, 0.5e-12)
    f0, a = 2.45e9, 0.4
    s = m.crossing_slopes(t, a * np.sin(2 * np.pi * f0 * t), 1e-9)
    assert np.allclose(s, 2 * np.pi * f0 * a, rtol=1e-3)   # a factor of 2 would fail
    s2 = m.crossing_slopes(t, a * np.sin(2 * np.pi * 2 * f0 * t), 1e-9)
    assert np.median(s2) / np.median(s) == pytest.approx(2.0, rel=1e-3)


def test_crossing_slopes_refuses_a_short_record():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(m.MeasureError):
        m.crossing_slopes(t, np.sin(2 * np.pi * 2.45e9 * t), 0.0)


# --- outputs against the ring's frequency --------------------------------

F_RING = 2.45e9
SETTLE = 2e-9


def edges(t, rises, falls, tr=20e-12):
    """A rail-to-rail side from its rising and falling mid-crossing times (s),
    starting low; each edge a linear ramp of tr from 0 to VDD, centred on its
    time. Rises and falls must alternate, a rise first."""
    ev = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    assert all(a[1] != b[1] for a, b in zip(ev, ev[1:])) and ev[0][1] == 1
    v = np.zeros_like(t)
    for x, sign in ev:
        v += sign * VDD * np.clip((t - x) / tr + 0.5, 0.0, 1.0)
    return v


def healthy(f=F_RING, duty=0.47, t_end=12e-9, dt=1e-12, delay=37e-12):
    """OUTP high for duty of each period, OUTN its complement (duty 1 - duty)."""
    t = np.arange(0, t_end, dt)
    n = int(t_end * f) + 2
    rises = delay + np.arange(n) / f
    falls = rises + duty / f
    vp = edges(t, rises, falls)
    vn = edges(t, falls, rises[1:])
    return t, vp, vn


def ring_of(t, f=F_RING):
    """The ring's differential signal X3P - X3N at f, leading the outputs."""
    return 0.3 * np.sin(2 * math.pi * f * t + 0.2)


def assert_fails(o):
    assert o["ok"] is False
    assert o["low_pct"] == 100.0 and o["high_pct"] == 0.0
    assert min(o["duty"]) == 0.0 and max(o["duty"]) == 100.0


def test_healthy_outputs_pass_with_their_own_duty_and_levels():
    t, vp, vn = healthy()
    o = m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE)
    assert o["ok"] is True and o["why"] == ""
    assert abs(o["f_hz"] / F_RING - 1) < 1e-3          # a factor of 2 is 100 %
    assert abs(o["duty"][0] - 47.0) < 0.3                # swapped edges give 53/47
    assert abs(o["duty"][1] - 53.0) < 0.3
    assert o["low_pct"] == pytest.approx(0.0, abs=0.1)
    assert o["high_pct"] == pytest.approx(100.0, abs=0.1)


def test_cycle_skipping_output_fails():
    """The buffer toggles at f/2: levels 0/100 and duty 50 % would pass every
    limit, but the outputs do not run at the ring's frequency."""
    t, vp, vn = healthy(f=F_RING / 2, duty=0.5)
    assert abs(m.duty_cycle(t, vp, VDD, SETTLE) - 50.0) < 0.3   # what used to pass
    o = m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE)
    assert_fails(o)
    assert "OUTP runs at 1225" in o["why"]


def test_glitching_output_that_reaches_both_rails_fails():
    """OUTP drops to 0 V for 40 ps in the middle of every third high phase;
    OUTN is clean. Its time share above VDD/2 reads about 50 %."""
    f, duty = F_RING, 0.5
    t = np.arange(0, 12e-9, 1e-12)
    n = int(12e-9 * f) + 2
    rises = 37e-12 + np.arange(n) / f
    falls = rises + duty / f
    g_fall = rises[::3] + 0.2 / f
    g_rise = g_fall + 40e-12
    vp = edges(t, np.sort(np.r_[rises, g_rise]), np.sort(np.r_[falls, g_fall]))
    vn = edges(t, falls, rises[1:])
    assert vp.min() == pytest.approx(0.0) and vp.max() == pytest.approx(VDD)
    assert abs(m.time_share_high(t, vp, VDD, SETTLE) - 50.0) < 5.0   # what used to pass
    o = m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE)
    assert_fails(o)
    assert "OUTP" in o["why"]


def test_glitch_on_the_other_side_fails_too():
    """OUTN rises to VDD for 30 ps once, in the middle of a low phase."""
    f, duty = F_RING, 0.47
    t = np.arange(0, 12e-9, 1e-12)
    n = int(12e-9 * f) + 2
    rises = 37e-12 + np.arange(n) / f
    falls = rises + duty / f
    vp = edges(t, rises, falls)
    g_rise = rises[14] + 0.2 / f
    vn = edges(t, np.sort(np.r_[falls, g_rise]), np.sort(np.r_[rises[1:], g_rise + 30e-12]))
    assert_fails(m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE))


def test_output_off_the_ring_frequency_by_more_than_half_a_percent_fails():
    t, vp, vn = healthy(f=F_RING * 1.003)
    assert m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE)["ok"] is True
    t, vp, vn = healthy(f=F_RING * 1.008)
    assert_fails(m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE))
    t, vp, vn = healthy(f=F_RING * 0.992)
    assert_fails(m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE))


def test_one_skipped_cycle_fails_even_when_the_mean_is_close():
    """A single missing cycle over about 24 is 4 % on the mean, and one cycle
    of two ring periods."""
    f = F_RING
    t = np.arange(0, 12e-9, 1e-12)
    n = int(12e-9 * f) + 2
    rises = 37e-12 + np.arange(n) / f
    falls = rises + 0.5 / f
    keep = np.ones(n, bool)
    keep[15] = False            # the rise at about 6.2 ns and the fall before it go
    rp, fp = rises[keep], falls[np.r_[keep[1:], True]]
    vp = edges(t, rp, fp)
    vn = VDD - vp
    assert_fails(m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE))


def test_no_ring_or_a_dead_ring_fails_a_toggling_output():
    t, vp, vn = healthy()
    assert_fails(m.output_figures(t, vp, vn, VDD, None, SETTLE))
    assert_fails(m.output_figures(t, vp, vn, VDD, np.zeros_like(t), SETTLE))


def chirp(t, f0=F_RING, rise=0.2, t_end=12e-9):
    """A ring whose frequency still moves: f0 rising by rise over t_end (as
    while the bias settles), and the times of its rising zero crossings."""
    ph = f0 * (t + rise * t ** 2 / (2 * t_end))           # cycles
    ring = 0.3 * np.sin(2 * math.pi * ph)
    k = np.arange(1, int(ph[-1]) + 1)
    a, b = rise / (2 * t_end), 1.0
    x = (-b + np.sqrt(b * b + 4 * a * k / f0)) / (2 * a)   # ph(x) = k
    return ring, x


def test_outputs_that_follow_a_settling_ring_pass_and_f2_of_it_fails():
    t = np.arange(0, 12e-9, 1e-12)
    ring, x = chirp(t, rise=0.5)
    mid = (x[:-1] + x[1:]) / 2                              # about 50 % duty
    # the buffer's delay, short and then 0.45 of a cycle: a fixed delay is a
    # phase lag that grows by about 0.2 cycle as the ring speeds up by 40 %
    # over the window, 0.6 % on the mean unless the delay is taken out
    for d in (45e-12, 180e-12):
        vp = edges(t, x[:-1] + d, mid + d)
        vn = edges(t, mid + d, x[1:-1] + d)
        o = m.output_figures(t, vp, vn, VDD, ring, SETTLE)
        assert o["ok"] is True, o["why"]
        assert abs(o["duty"][0] - 50.0) < 1.5 and abs(o["duty"][1] - 50.0) < 1.5
    vp = edges(t, x[:-1] + 45e-12, mid + 45e-12)
    vn = edges(t, mid + 45e-12, x[1:-1] + 45e-12)
    d = 45e-12
    # against a ring at a fixed frequency the same outputs are 10 % fast at the end
    assert_fails(m.output_figures(t, vp, vn, VDD, ring_of(t), SETTLE))
    # every other edge of the settling ring: f/2
    vp2 = edges(t, x[:-2:2] + d, x[1:-1:2] + d)
    vn2 = edges(t, x[1:-1:2] + d, x[2:-2:2] + d)
    assert_fails(m.output_figures(t, vp2, vn2, VDD, ring, SETTLE))


def test_window_fallback_only_for_a_side_that_never_crosses_mid():
    t, vp, vn = healthy()
    stuck = np.full_like(t, VDD)
    o = m.output_figures(t, vp, stuck, VDD, ring_of(t), SETTLE)
    assert o["ok"] is False and "OUTN never crosses" in o["why"]
    assert o["duty"][1] == pytest.approx(100.0)           # the stuck side's time share
    assert abs(o["duty"][0] - 47.0) < 0.3                 # the other side as measured
    assert o["low_pct"] == pytest.approx(100.0)           # fails out_low by itself
    # a side that toggles and then stops is not stuck: it fails outright
    vn_stop = np.where(t < 6e-9, vn, 0.0)
    assert_fails(m.output_figures(t, vp, vn_stop, VDD, ring_of(t), SETTLE))


def test_side_at_ring_known_frequency_and_refusals():
    t, vp, vn = healthy()
    assert m.side_at_ring(t, vp, VDD, ring_of(t), SETTLE) == pytest.approx(F_RING, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.side_at_ring(t, vp, VDD, ring_of(t, 2 * F_RING), SETTLE)
    with pytest.raises(m.MeasureError):
        m.side_at_ring(t, vp, VDD, ring_of(t, F_RING / 2), SETTLE)
    assert m.diff_at_ring(t, vp - vn, ring_of(t), SETTLE) == pytest.approx(F_RING, rel=1e-3)
    with pytest.raises(m.MeasureError):                     # outputs in phase
        m.diff_at_ring(t, vp - vp, ring_of(t), SETTLE)


# --- the noise fixture's loads, read from the netlists -------------------

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CIRCUIT = os.path.join(os.path.dirname(__file__), "..", "circuit")


def test_node_load_of_the_schematic_ring_core_is_its_node_mim():
    cells = noise.read_subckts(os.path.join(CIRCUIT, "ring_core.spice"))
    want = [noise.element(ln) for ln in cells["ring_core"][1] if ln.upper().startswith("XF1P ")]
    assert len(want) == 1
    lines = noise.node_load(cells)
    assert len(lines) == 1                      # the fixed MIM alone, no wire estimate
    name, nodes, model, params = noise.element(lines[0].replace("{n}", "ap"))
    assert nodes == ["ap", "0"] and model == noise.MIM and params == want[0][3]


def test_node_load_of_a_flat_extracted_core():
    cells = noise.read_subckts(os.path.join(CASES, "ring_core_flat.spice"))
    lines = [ln.replace("{n}", "bp") for ln in noise.node_load(cells)]
    # the fixed MIM to VSS and both capacitors on X1P (the one to X1N to
    # ground); the band-bank MIMs to their switch nodes and the other
    # node's MIM and wire are not taken
    assert lines == ["XF2bp bp 0 sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9",
                     "CW3bp bp 0 2.5e-15", "CW4bp bp 0 0.4e-15"]
    with pytest.raises(noise.SpiceError):       # a core without a fixed MIM on X1P
        noise.node_load({"ring_core": (cells["ring_core"][0],
                                       [ln for ln in cells["ring_core"][1] if "l=3.9" not in ln])})


def test_tail_load_copies_the_junction_on_t1_only():
    cells = noise.read_subckts(os.path.join(CASES, "ring_core_flat.spice"))
    lines = [ln.replace("{n}", "tb") for ln in
             noise.tail_load(cells, os.path.join(CASES, "lugsail_ring_tail.spice"))]
    assert lines == ["XJW1tb tb vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32",
                     "CT0tb tb 0 1.1e-15"]
    with pytest.raises(noise.SpiceError):
        noise.tail_load(cells, os.path.join(CASES, "lugsail_ring_tail_stray.spice"))
    with pytest.raises(noise.SpiceError):
        noise.tail_load(cells, os.path.join(CASES, "no_such_file.spice"))
