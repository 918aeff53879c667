"""Tests of the band trim's rule and search (tools/trim.py)."""
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim  # noqa: E402


def bank(f0, span, tr):
    """A monotonic bank: f(code) = f0 / (1 + (span - 1) code / 7), f(1.2) = (1 + tr) f(0.4)."""
    return {c: (f0 / (1 + (span - 1) * c / 7), (1 + tr) * f0 / (1 + (span - 1) * c / 7))
            for c in range(8)}


def brute(curve):
    return max(range(8), key=lambda c: trim.margin(*curve[c]))


def test_margin_picks_the_smaller_side_in_both_orders():
    assert trim.margin(2000.0, 3000.0) == pytest.approx(1.19)      # low side smaller
    assert trim.margin(2380.0, 2600.0) == pytest.approx(1.0)       # high side larger
    assert trim.margin(2200.0, 2400.0) == pytest.approx(0.96)      # high side smaller


def test_margin_refuses_a_missing_frequency():
    with pytest.raises(trim.TrimError):
        trim.margin(0.0, 2500.0)


def test_search_matches_brute_force_within_four_codes():
    rng = random.Random(7)
    for _ in range(2000):
        curve = bank(rng.uniform(1800, 4200), rng.uniform(1.2, 2.2), rng.uniform(0.05, 0.6))
        calls = []
        best, seen = trim.search(lambda c: calls.append(c) or curve[c])
        assert len(calls) <= 4 and len(set(calls)) == len(calls)
        assert trim.margin(*curve[best]) == pytest.approx(trim.margin(*curve[brute(curve)]))


def test_search_at_the_ends():
    fast = bank(9000, 1.5, 0.3)     # too fast everywhere: the slowest code
    slow = bank(1000, 1.5, 0.3)     # too slow everywhere: the fastest code
    assert trim.search(lambda c: fast[c])[0] == 7
    assert trim.search(lambda c: slow[c])[0] == 0


def test_search_not_fooled_by_a_known_centre():
    # centre of the range at code 5: a nearest-to-2450-at-0.8-V rule would differ
    curve = {c: (2380 * 0.95 * (1.08 ** (5 - c)), 2500 * 1.05 * (1.08 ** (5 - c))) for c in range(8)}
    assert trim.search(lambda c: curve[c])[0] == 5
