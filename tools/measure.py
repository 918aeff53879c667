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
    x = crossings(t, r, 0.0, rising=True)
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
    up = crossings(t, v, vdd / 2, rising=True)
    down = crossings(t, v, vdd / 2, rising=False)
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


def mean_over_periods(t, y, ref, t_settle):
    """Mean of y (e.g. a supply current) over whole periods of ref after t_settle."""
    t, y, r = _check(t, y, ref)
    x = crossings(t[t >= t_settle], r[t >= t_settle], 0.0, rising=True)
    if x.size < 2:
        raise MeasureError("no whole period to average over")
    keep = (t >= x[0]) & (t <= x[-1])
    tt, yy = t[keep], y[keep]
    return float(np.trapezoid(yy, tt) / (tt[-1] - tt[0]))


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
