"""The band trim of lugsail-ring: product rule and its bounded search.

Rule (DR-4, stated in the datasheet): at 27 C and 1.8 V, for the part's
process, choose the band code with the largest
    margin(code) = min(2380 MHz / f(0.4 V), f(1.2 V) / 2500 MHz)
and hold it. Codes are monotonic (code 0 = least capacitance = fastest), so
a(code) = 2380 / f(0.4 V) rises with the code and b(code) = f(1.2 V) / 2500
falls: the best code lies where they cross.

Search: three halvings of the positions 0..8 of the first code with a >= b
(8 = no such code) leave it in [lo, hi] with hi - lo <= 1 and codes lo - 1
and hi already probed; the best is one of lo - 1, lo, hi, so at most one
more code is probed. At most 4 codes, 8 transients.
"""

F_LO_MAX = 2380.0
F_HI_MIN = 2500.0
CODES = range(8)
MAX_PROBES = 4


class TrimError(RuntimeError):
    """The search broke its bound or was given a bad frequency."""


def margin(f_lo, f_hi):
    """min(2380 / f(0.4 V), f(1.2 V) / 2500); above 1 the band covers the row."""
    if not (f_lo > 0 and f_hi > 0):
        raise TrimError(f"frequencies must be positive: {f_lo}, {f_hi}")
    return min(F_LO_MAX / f_lo, f_hi / F_HI_MIN)


def search(probe):
    """probe(code) -> (f_lo_mhz, f_hi_mhz). Returns (best code, {code: (f_lo, f_hi)})."""
    seen = {}

    def get(code):
        if code not in seen:
            if len(seen) >= MAX_PROBES:
                raise TrimError(f"trim would probe more than {MAX_PROBES} codes")
            seen[code] = tuple(float(x) for x in probe(code))
            margin(*seen[code])
        return seen[code]

    lo, hi = 0, len(CODES)
    for _ in range(3):
        if lo >= hi:
            break
        mid = (lo + hi) // 2
        f_lo, f_hi = get(mid)
        if F_LO_MAX / f_lo >= f_hi / F_HI_MIN:
            hi = mid
        else:
            lo = mid + 1
    candidates = sorted({c for c in (lo - 1, lo, hi) if c in CODES})
    best = max(candidates, key=lambda c: (margin(*get(c)), -c))
    return best, seen
