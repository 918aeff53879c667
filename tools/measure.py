"""Measurements of the VCO's waveforms: product code used by the benches.

Every function takes sampled waveforms (time in seconds, volts or amperes as
NumPy arrays) and returns a figure, or raises MeasureError when the waveform
cannot give one (too short, too few cycles, not oscillating, garbled). A
figure is never invented: a bench that catches MeasureError prints the
failing value that the bench defines, or fails.

Definitions (the architecture's "Benches and figures"):
- frequency: mean period from rising zero crossings of the differential
  signal, interpolated linearly, over at least 10 periods after settling;
- duty cycle: share of each whole period that a side spends above VDD/2;
- outputs at the ring's frequency: each output side, and their difference,
  taken back by its delay behind the ring, makes as many cycles as the ring
  over the same span within FREQ_TOL (0.5 %), and each of its cycles lasts one
  ring cycle within CYCLE_TOL (the ring's own cycles, so a ring whose
  frequency still settles is followed); a point whose outputs do not gets
  failing output figures (FAILED_*), because a buffer that skips cycles or
  glitches is broken even when its levels and duty cycle look right;
- swing: peak to peak of a signal per cycle, the smallest cycle taken;
- start-up time: from EN crossing VDD/2 to the moment after which the
  differential output's cycle amplitude stays at or above 90% of its final
  amplitude (the mean over the run's last 10 ns); the run must end in
  sustained rail-to-rail oscillation, or the start-up time is the run's length;
- pushing: the largest slope between adjacent supply points.
"""
import math

import numpy as np


class MeasureError(ValueError):
    """The waveform does not give the figure asked for."""


MIN_PERIODS = 10
# least peak-to-peak (V) of a signal taken as oscillating; edges need MIN_SWING/4 hysteresis
MIN_SWING = 0.02
# the outputs run at the ring's frequency within this share, mean over the window
FREQ_TOL = 0.005
# and every single output cycle lasts one ring cycle (at that time) within this
# share (a skipped cycle is +100 %, a glitch splits one; the ring's own cycle
# to cycle jitter in a transient is far below 1 %)
CYCLE_TOL = 0.10
# the output figures of a point that fails outright: they fail out_low (max),
# out_high (min), duty_min (min) and duty_max (max) whatever the limits
FAILED_LOW_PCT = 100.0
FAILED_HIGH_PCT = 0.0
FAILED_DUTY = (0.0, 100.0)


def _check(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 4:
        raise MeasureError("waveform has fewer than 4 samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time axis is not finite and strictly increasing")
    out = [t]
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError("signal and time have different lengths")
        if not np.all(np.isfinite(y)):
            raise MeasureError("signal holds NaN or infinity")
        out.append(y)
    return out


def window(t, y, t_from, t_to=None):
    """The part of a waveform from t_from to t_to (the end by default)."""
    t, y = _check(t, y)
    t_to = t[-1] if t_to is None else t_to
    keep = (t >= t_from) & (t <= t_to)
    if keep.sum() < 4:
        raise MeasureError(f"fewer than 4 samples between {t_from:g} s and {t_to:g} s")
    return t[keep], y[keep]


def crossings(t, y, level=0.0, rising=True, hysteresis=0.0):
    """Times at which y crosses level (rising or falling), linearly interpolated.

    With hysteresis h > 0 a crossing counts only when y has been beyond
    level -/+ h (on the side it leaves) since the last counted crossing, so
    numerical noise about the level is not taken for edges."""
    t, y = _check(t, y)
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    if hysteresis > 0 and idx.size:
        s = (y - level) if rising else (level - y)
        armed = np.nonzero(s < -hysteresis)[0]
        keep, last = [], -1
        for i in idx:
            # armed when the signal went beyond -h after the last counted crossing
            j = np.searchsorted(armed, last + 1)
            if j < armed.size and armed[j] <= i:
                keep.append(i)
                last = i
        idx = np.array(keep, dtype=int)
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, vdiff, t_settle, min_periods=MIN_PERIODS):
    """Frequency (Hz) of a differential signal after t_settle.

    Mean period from rising zero crossings; at least min_periods whole periods
    must lie after t_settle."""
    t, v = window(t, vdiff, t_settle)
    if float(v.max() - v.min()) < MIN_SWING:
        raise MeasureError(f"peak to peak {float(v.max() - v.min()):.3g} V after {t_settle:g} s: "
                           "not oscillating")
    x = crossings(t, v, 0.0, rising=True, hysteresis=MIN_SWING / 4)
    if x.size < min_periods + 1:
        raise MeasureError(f"only {max(x.size - 1, 0)} periods after {t_settle:g} s, "
                           f"need {min_periods}")
    return (x.size - 1) / (x[-1] - x[0])


def cycle_extremes(t, y, ref, t_settle, min_periods=MIN_PERIODS):
    """Per whole cycle of ref (rising zero crossings), the minimum and maximum of y."""
    t, y, r = _check(t, y, ref)
    keep = t >= t_settle
    t, y, r = t[keep], y[keep], r[keep]
    x = crossings(t, r, 0.0, rising=True, hysteresis=MIN_SWING / 4)
    if x.size < min_periods + 1:
        raise MeasureError(f"only {max(x.size - 1, 0)} cycles after {t_settle:g} s")
    lows, highs = [], []
    for a, b in zip(x[:-1], x[1:]):
        sel = (t >= a) & (t < b)
        if sel.sum() < 2:
            raise MeasureError("a cycle holds fewer than 2 samples: time step too coarse")
        lows.append(y[sel].min())
        highs.append(y[sel].max())
    return np.array(lows), np.array(highs)


def swing_pp(t, vdiff, t_settle):
    """Smallest cycle peak-to-peak of a differential signal (V)."""
    lows, highs = cycle_extremes(t, vdiff, vdiff, t_settle)
    return float(np.min(highs - lows))


def side_levels(t, v_side, vdiff, vdd, t_settle):
    """(highest cycle minimum, lowest cycle maximum) of one output side, in % of VDD."""
    if not vdd > 0:
        raise MeasureError("VDD must be positive")
    lows, highs = cycle_extremes(t, v_side, vdiff, t_settle)
    return 100.0 * float(lows.max()) / vdd, 100.0 * float(highs.min()) / vdd


def duty_cycle(t, v_side, vdd, t_settle, min_periods=MIN_PERIODS):
    """Share (%) of each whole period that one side is above VDD/2, averaged.

    Periods run from one rising crossing of VDD/2 to the next."""
    t, v = window(t, v_side, t_settle)
    up = crossings(t, v, vdd / 2, rising=True, hysteresis=MIN_SWING / 4)
    down = crossings(t, v, vdd / 2, rising=False, hysteresis=MIN_SWING / 4)
    if up.size < min_periods + 1:
        raise MeasureError(f"only {max(up.size - 1, 0)} whole periods of the side")
    highs = []
    for a, b in zip(up[:-1], up[1:]):
        d = down[(down > a) & (down < b)]
        if d.size != 1:
            raise MeasureError("a period has no single falling edge: glitching output")
        highs.append((d[0] - a) / (b - a))
    return 100.0 * float(np.mean(highs))


def crossing_slopes(t, y, t_from):
    """|dy/dt| (V/s) at every zero crossing of y after t_from, rising and
    falling, from the two samples that bracket each crossing; at least
    2 * MIN_PERIODS crossings."""
    t, y = window(t, y, t_from)
    a, b = y[:-1], y[1:]
    idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    if idx.size < 2 * MIN_PERIODS:
        raise MeasureError(f"only {idx.size} zero crossings after {t_from:g} s")
    return np.abs((b[idx] - a[idx]) / (t[idx + 1] - t[idx]))


def time_share_high(t, v_side, vdd, t_from):
    """Share (%) of the time after t_from that a side spends above VDD/2.

    The duty cycle of a side that may not toggle: a side stuck high gives
    100 and one stuck low gives 0, so a dead output fails a duty row."""
    t, v = window(t, v_side, t_from)
    high = (v > vdd / 2).astype(float)
    return 100.0 * float(np.trapezoid(high, t) / (t[-1] - t[0]))


def window_levels(t, v_side, vdd, t_from):
    """(lowest, highest) level (% of VDD) of a side after t_from, cycles or not."""
    t, v = window(t, v_side, t_from)
    return 100.0 * float(v.min()) / vdd, 100.0 * float(v.max()) / vdd


def crosses_mid(t, v_side, vdd, t_from):
    """True when a side is on both sides of VDD/2 after t_from (it crosses
    VDD/2 at least once); False for a side that stays above or below."""
    t, v = window(t, v_side, t_from)
    return bool(np.any(v > vdd / 2) and np.any(v < vdd / 2))


def ring_edges(t, ring, t_settle, rising=True, min_periods=MIN_PERIODS):
    """Rising (or falling) zero crossings (s) of the ring's differential
    signal after t_settle, at least min_periods whole periods of an
    oscillating signal."""
    t, v = window(t, ring, t_settle)
    if float(v.max() - v.min()) < MIN_SWING:
        raise MeasureError(f"the ring's peak to peak is {float(v.max() - v.min()):.3g} V after "
                           f"{t_settle:g} s: not oscillating")
    x = crossings(t, v, 0.0, rising=rising, hysteresis=MIN_SWING / 4)
    if x.size < min_periods + 1:
        raise MeasureError(f"only {max(x.size - 1, 0)} ring periods after {t_settle:g} s")
    return x


def _lag(x, xr):
    """Median time from an edge of xr to the next edge of x (inf if none)."""
    k = np.searchsorted(xr, x) - 1
    lag = x[k >= 0] - xr[k[k >= 0]]
    return float(np.median(lag)) if lag.size else math.inf


def edges_at_ring(x, rings, what, tol=FREQ_TOL, cycle_tol=CYCLE_TOL, min_periods=MIN_PERIODS):
    """Frequency (Hz) of a signal from its rising edges x (s), after checking
    them against the ring's edges over the span that both cover.

    rings holds the ring's rising and falling edges; the signal is compared
    with those it follows more closely (its edges come from the ring's edges
    of one direction, through a delay). Each edge, less that delay (the median
    time from such a ring edge to the next edge of the signal), is placed on
    the ring's phase (ring cycles, linear between the ring's edges). So a ring
    whose frequency still moves is followed cycle by cycle, and a fixed delay,
    a phase lag that grows as the ring speeds up, does not count. The signal
    must make as many cycles as the ring over its span within tol (the mean
    frequency within 0.5 %), and each of its cycles must last one ring cycle
    within cycle_tol (a skipped cycle lasts 2, a glitch splits one). Raises
    MeasureError."""
    lags = [_lag(x, xr) for xr in rings]
    pick = int(np.argmin(lags))
    xr = rings[pick]
    if math.isfinite(lags[pick]):
        x = x - lags[pick]
    x = x[(x >= xr[0]) & (x <= xr[-1])]
    if x.size < min_periods + 1:
        raise MeasureError(f"{what}: only {max(x.size - 1, 0)} periods while the ring runs, "
                           f"need {min_periods}")
    phase = np.interp(x, xr, np.arange(xr.size, dtype=float))
    n_sig, n_ring = x.size - 1, float(phase[-1] - phase[0])
    span = float(x[-1] - x[0])
    f_sig, f_ring = n_sig / span, n_ring / span
    if abs(n_sig / n_ring - 1.0) > tol:
        raise MeasureError(f"{what} runs at {f_sig / 1e6:.2f} MHz, the ring at {f_ring / 1e6:.2f} MHz "
                           f"({100 * (n_sig / n_ring - 1):+.2f} %, allowed {100 * tol:.1f} %)")
    cyc = np.diff(phase)
    worst = int(np.argmax(np.abs(cyc - 1.0)))
    if abs(cyc[worst] - 1.0) > cycle_tol:
        raise MeasureError(f"{what}: a cycle lasts {cyc[worst]:.2f} ring cycles "
                           f"(at {x[worst] * 1e9:.3f} ns less its delay)")
    return f_sig


def _ring_both(t, ring, t_settle):
    return [ring_edges(t, ring, t_settle, rising=True), ring_edges(t, ring, t_settle, rising=False)]


def side_at_ring(t, v_side, vdd, ring, t_settle, what="side", tol=FREQ_TOL,
                 cycle_tol=CYCLE_TOL):
    """A single-ended side's frequency (Hz) from its rising VDD/2 crossings
    after t_settle, checked against the ring's differential signal ring
    (edges_at_ring). Raises MeasureError for a side that skips cycles,
    glitches or runs at another frequency, and for a ring that does not run."""
    rings = _ring_both(t, ring, t_settle)
    tw, v = window(t, v_side, t_settle)
    x = crossings(tw, v, vdd / 2, rising=True, hysteresis=MIN_SWING / 4)
    return edges_at_ring(x, rings, what, tol, cycle_tol)


def diff_at_ring(t, vdiff, ring, t_settle, what="OUTP - OUTN", tol=FREQ_TOL,
                 cycle_tol=CYCLE_TOL):
    """The same for a differential signal (rising zero crossings)."""
    rings = _ring_both(t, ring, t_settle)
    tw, v = window(t, vdiff, t_settle)
    if float(v.max() - v.min()) < MIN_SWING:
        raise MeasureError(f"{what}: not oscillating")
    x = crossings(tw, v, 0.0, rising=True, hysteresis=MIN_SWING / 4)
    return edges_at_ring(x, rings, what, tol, cycle_tol)


def output_figures(t, vp, vn, vdd, ring, t_settle):
    """The output figures of one point: both sides OUTP (vp), OUTN (vn) of a
    rail-to-rail output, judged against the ring's differential signal ring
    (the same time axis; None when there is none).

    Returns {'f_hz': the differential output's frequency or None,
    'low_pct': highest cycle minimum of either side, 'high_pct': lowest cycle
    maximum (% of VDD), 'duty': [duty of OUTP, of OUTN] (%), 'ok': True when
    both sides were measured cycle by cycle at the ring's frequency, 'why':
    the reason when not}.

    - A side that never crosses VDD/2 (stuck) is measured over the window:
      its lowest and highest level, its duty as its time share above VDD/2
      (0 or 100). Such a side fails the rows by itself: both its levels lie on
      one side of 50 %, and its duty is 0 or 100.
    - A side that crosses VDD/2 must run at the ring's frequency (side_at_ring),
      and so must the difference of the two when both toggle (diff_at_ring);
      its levels are per cycle of its own (rising VDD/2 crossings) and its
      duty cycle per period. Any of these that cannot be measured, a ring that
      does not run, or a side or difference off the ring's frequency gives
      the point the failing figures FAILED_LOW_PCT, FAILED_HIGH_PCT and
      FAILED_DUTY, never the window's.
    """
    t, vp, vn = _check(t, vp, vn)
    if not vdd > 0:
        raise MeasureError("VDD must be positive")
    names = ("OUTP", "OUTN")
    sides = (vp, vn)
    toggling = [crosses_mid(t, v, vdd, t_settle) for v in sides]
    lows, highs, duties, why = [], [], [], []
    f_out = None
    try:
        if any(toggling) and ring is None:
            raise MeasureError("no ring signal to compare the outputs with")
        for name, v, tog in zip(names, sides, toggling):
            if tog:
                side_at_ring(t, v, vdd, ring, t_settle, what=name)
                lo, hi = side_levels(t, v, v - vdd / 2, vdd, t_settle)
                duty = duty_cycle(t, v, vdd, t_settle)
            else:
                lo, hi = window_levels(t, v, vdd, t_settle)
                duty = time_share_high(t, v, vdd, t_settle)
                why.append(f"{name} never crosses VDD/2 (window levels and time share)")
            lows.append(lo)
            highs.append(hi)
            duties.append(duty)
        if all(toggling):
            f_out = diff_at_ring(t, vp - vn, ring, t_settle)
    except MeasureError as exc:
        return {"f_hz": f_out, "low_pct": FAILED_LOW_PCT, "high_pct": FAILED_HIGH_PCT,
                "duty": list(FAILED_DUTY), "ok": False, "why": str(exc)}
    return {"f_hz": f_out, "low_pct": max(lows), "high_pct": min(highs), "duty": duties,
            "ok": not why, "why": "; ".join(why)}


def mean_over_periods(t, y, ref, t_settle):
    """Mean of y (e.g. a supply current) over whole periods of ref after t_settle."""
    t, y, r = _check(t, y, ref)
    x = crossings(t[t >= t_settle], r[t >= t_settle], 0.0, rising=True)
    if x.size < 2:
        raise MeasureError("no whole period to average over")
    keep = (t >= x[0]) & (t <= x[-1])
    tt, yy = t[keep], y[keep]
    return float(np.trapezoid(yy, tt) / (tt[-1] - tt[0]))


def window_mean(t, y, t_from):
    """Time average of y (e.g. a supply current) from t_from to the end,
    trapezoidal, for a signal with no period to average over."""
    t, y = window(t, y, t_from)
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


def rail_to_rail(t, vp, vn, vdd, t_from, low_pct=10.0, high_pct=90.0, min_cycles=5):
    """True when both sides keep crossing below low_pct and above high_pct of VDD
    after t_from: at least min_cycles such swings each, and no stall at the end."""
    t, vp, vn = _check(t, vp, vn)
    keep = t >= t_from
    if keep.sum() < 4:
        return False
    tt = t[keep]
    for v in (vp[keep], vn[keep]):
        lo, hi = low_pct / 100 * vdd, high_pct / 100 * vdd
        ups = crossings(tt, v, hi, rising=True)
        downs = crossings(tt, v, lo, rising=False)
        if ups.size < min_cycles or downs.size < min_cycles:
            return False
        # the last swing must be recent: no more than 3 mean cycles before the end
        cyc = (tt[-1] - tt[0]) / max(ups.size, 1)
        if tt[-1] - max(ups[-1], downs[-1]) > 3 * cyc:
            return False
    return True


def startup_time(t, vdiff, vp, vn, en, vdd, t_end=None, final_ns=10.0, share=0.9):
    """Enable to the differential output's cycle amplitude staying >= share of final.

    final: mean cycle amplitude over the last final_ns of the run. The run must
    end in sustained rail-to-rail oscillation of both sides (each below 10% and
    above 90% of VDD) over that window; otherwise, or when the amplitude never
    stays above its target, the start-up time is the run's length. Returns
    seconds from EN's VDD/2 crossing."""
    t, vdiff, vp, vn, en = _check(t, vdiff, vp, vn, en)
    t_end = t[-1] if t_end is None else t_end
    length = t_end - t[0]
    ups = crossings(t, en, vdd / 2, rising=True)
    if ups.size == 0:
        raise MeasureError("EN never rises through VDD/2")
    t_en = ups[0]
    t_fin = t_end - final_ns * 1e-9
    if t_fin <= t_en:
        raise MeasureError("the run is too short for a final window after enable")
    if not rail_to_rail(t, vp, vn, vdd, t_fin):
        return length
    x = crossings(t, vdiff, 0.0, rising=True)
    x = x[x > t_en]
    if x.size < 3:
        return length
    amps, ends = [], []
    for a, b in zip(x[:-1], x[1:]):
        sel = (t >= a) & (t < b)
        if sel.sum() < 2:
            raise MeasureError("a cycle holds fewer than 2 samples: time step too coarse")
        amps.append(vdiff[sel].max() - vdiff[sel].min())
        ends.append(b)
    amps, ends = np.array(amps), np.array(ends)
    final = amps[ends >= t_fin]
    if final.size < 3:
        return length
    target = share * float(final.mean())
    below = np.nonzero(amps < target)[0]
    if below.size == 0:
        # amplitude was above target from the first whole cycle after enable
        return float(x[0] - t_en)
    last = below[-1]
    if last >= amps.size - 1:
        return length
    return float(ends[last] - t_en)


def pushing(vdds, freqs):
    """Largest abs(df/dV) between adjacent supply points (Hz/V)."""
    v = np.asarray(vdds, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.size < 2 or v.shape != f.shape:
        raise MeasureError("pushing needs two or more supply points with a frequency each")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError("pushing given a missing frequency")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("supply points repeat")
    return float(np.max(np.abs(np.diff(f) / np.diff(v))))


def worst_max(values):
    """The largest of several figures (the worst for a 'max' limit)."""
    vals = [float(x) for x in values]
    if not vals or not all(math.isfinite(x) for x in vals):
        raise MeasureError("worst of an empty or non-finite list")
    return max(vals)


def worst_min(values):
    """The smallest of several figures (the worst for a 'min' limit)."""
    vals = [float(x) for x in values]
    if not vals or not all(math.isfinite(x) for x in vals):
        raise MeasureError("worst of an empty or non-finite list")
    return min(vals)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for time and each requested vector; a missing file,
    a missing column or an unparsed line raises MeasureError."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 5:
        raise MeasureError(f"{path}: fewer than 4 data lines")
    head = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(head):
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(head)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: unparsed line") from exc
    data = np.array(rows)
    out = {"time": data[:, 0]}
    for name in names:
        if name not in head:
            raise MeasureError(f"{path}: no column {name!r}")
        out[name] = data[:, head.index(name)]
    return out
