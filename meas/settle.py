"""Recovery time of a waveform after an edge, and the edge itself."""

import numpy as np

__all__ = ["SettleError", "edge_time", "recovery_time", "window_mean"]


class SettleError(ValueError):
    """A waveform that gives no trustworthy recovery time or edge."""


def _series(t, v, what="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise SettleError(f"{what} is complex; a transient is real")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SettleError(f"t and {what} differ in shape: {t.shape} and "
                          f"{v.shape}")
    if t.size < 3:
        raise SettleError(f"{t.size} points are too few")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError(f"t or {what} holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise SettleError("time is not strictly increasing")
    return t, v


def _at(t, v, x):
    return float(np.interp(x, t, v))


def window_mean(t, v, a, b):
    """Time-weighted mean of v over [a, b], and its spread there; v is
    interpolated linearly at both ends."""
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    vw = np.concatenate(([_at(t, v, a)], v[inside], [_at(t, v, b)]))
    mean = float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (b - a))
    return mean, float(vw.max() - vw.min())


def edge_time(t, c, threshold, direction, after=None):
    """Time of the first crossing of threshold by control c after `after`
    (default: the start), interpolated linearly.

    direction is "rising" (from below to at-or-above) or "falling". The
    control must start on the side the edge leaves; a first crossing the
    other way, or none at all, raises SettleError.
    """
    t, c = _series(t, c, "the control")
    if direction not in ("rising", "falling"):
        raise SettleError(f"direction {direction!r} is neither rising nor "
                          f"falling")
    start = t[0] if after is None else float(after)
    if not t[0] <= start < t[-1]:
        raise SettleError(f"after {start:.6g} s lies outside the record "
                          f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    high = c >= threshold
    i0 = int(np.searchsorted(t, start, side="right")) - 1
    level0 = _at(t, c, start) >= threshold
    want_start_high = direction == "falling"
    if level0 != want_start_high:
        raise SettleError(
            f"the control is {'above' if level0 else 'below'} {threshold:.6g}"
            f" at {start:.6g} s, so its first edge cannot be {direction}")
    later = np.nonzero(high[i0 + 1:] != level0)[0]
    if later.size == 0:
        raise SettleError(f"the control never crosses {threshold:.6g} after "
                          f"{start:.6g} s: no {direction} edge")
    k = i0 + 1 + int(later[0])
    t0, t1, c0, c1 = t[k - 1], t[k], c[k - 1], c[k]
    if t0 < start:
        t0, c0 = start, _at(t, c, start)
    if c1 == c0:
        return float(t1)
    return float(t0 + (threshold - c0) * (t1 - t0) / (c1 - c0))


def recovery_time(t, v, t_edge, band, reference=None, *, hold,
                  window=None, final=False, expect=None, settled=False):
    """Seconds from t_edge until v enters [reference - band, reference +
    band] for the last time and stays there to the end of the record.

    reference defaults to the time-weighted mean of v over the `window`
    seconds before t_edge (default: a twentieth of the record before the
    edge), leaving out the last tenth so that an edge already under way
    does not count; v must not move more than band within it. The record must go
    on at least `hold` seconds after the final entry into the band. The
    entry is interpolated linearly between samples. Raises SettleError if
    t_edge is outside the record, v never leaves the band after the edge,
    v is still outside the band at the end (never settled), or the record
    is too short after the entry.

    With final=True the reference is the mean over the last `window`
    seconds of the record instead (default: its last twentieth), for a
    start-up that has no steady value before its edge. With expect=(lo,
    hi), the reference and the last value must both lie in [lo, hi]: a
    record stuck far from its working value settles at once and would
    otherwise give a short time.

    With settled=True, a v that stays in the band from the edge to the end
    of the record gives 0 instead of an error: a start-up that finished
    during a slow supply ramp, before the ramp's end. It needs final=True
    and expect, so that a record stuck away from its working value still
    fails, and the record must still go on `hold` seconds after the edge.
    """
    t, v = _series(t, v)
    if settled and not (final and expect is not None):
        raise SettleError("a record settled at its edge is accepted only "
                          "with a final reference and an expected range")
    band = float(band)
    hold = float(hold)
    if not band > 0:
        raise SettleError(f"band {band:.6g} is not positive")
    if not hold >= 0:
        raise SettleError(f"hold {hold:.6g} is negative")
    t_edge = float(t_edge)
    if not t[0] < t_edge < t[-1]:
        raise SettleError(f"the edge at {t_edge:.6g} s lies outside the "
                          f"record ({t[0]:.6g} to {t[-1]:.6g} s)")
    if reference is None and final:
        w = (t[-1] - t_edge) / 20 if window is None else float(window)
        if not 0 < w <= t[-1] - t_edge:
            raise SettleError(
                f"final window {w:.6g} s does not fit in the "
                f"{t[-1] - t_edge:.6g} s after the edge")
        reference, spread = window_mean(t, v, t[-1] - w, t[-1])
        if spread > band:
            raise SettleError(
                f"v moves {spread:.6g} within the last {w:.6g} s, more "
                f"than the band {band:.6g}: not settled at the end")
    elif reference is None:
        w = (t_edge - t[0]) / 20 if window is None else float(window)
        if not 0 < w <= t_edge - t[0]:
            raise SettleError(
                f"reference window {w:.6g} s does not fit in the "
                f"{t_edge - t[0]:.6g} s before the edge")
        reference, spread = window_mean(t, v, t_edge - w, t_edge - w / 10)
        if spread > band:
            raise SettleError(
                f"v moves {spread:.6g} within the {w:.6g} s before the edge, "
                f"more than the band {band:.6g}: no steady reference")
    reference = float(reference)
    if expect is not None:
        low, high = (float(x) for x in expect)
        if not low <= reference <= high:
            raise SettleError(
                f"reference {reference:.6g} lies outside the expected "
                f"range {low:.6g} to {high:.6g}")
        if not low <= v[-1] <= high:
            raise SettleError(
                f"v ends at {v[-1]:.6g}, outside the expected range "
                f"{low:.6g} to {high:.6g}")
    hi, lo = reference + band, reference - band
    first = int(np.searchsorted(t, t_edge, side="right"))
    dev = v[first:] - reference
    out = np.nonzero(np.abs(dev) > band)[0]
    if out.size == 0 and settled:
        if t[-1] - t_edge < hold:
            raise SettleError(
                f"the record ends {t[-1] - t_edge:.6g} s after the edge, "
                f"less than the hold {hold:.6g} s")
        return 0.0
    if out.size == 0:
        raise SettleError(
            f"v never leaves {reference:.6g} +- {band:.6g} after the edge at "
            f"{t_edge:.6g} s: nothing recovers (wrong signal or edge?)")
    k = first + int(out[-1])
    if k == t.size - 1:
        raise SettleError(
            f"never settled: v is {v[-1] - reference:+.6g} from "
            f"{reference:.6g} at the end of the record ({t[-1]:.6g} s), "
            f"outside the band {band:.6g}")
    level = hi if v[k] > hi else lo
    t_in = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    if t[-1] - t_in < hold:
        raise SettleError(
            f"the record ends {t[-1] - t_in:.6g} s after v enters the band "
            f"at {t_in:.6g} s, less than the hold {hold:.6g} s")
    return float(t_in - t_edge)
