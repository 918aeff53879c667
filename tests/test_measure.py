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
