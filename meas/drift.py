"""Box-method temperature drift."""

import numpy as np

__all__ = ["DriftError", "box_ppm", "worst_box_ppm"]


class DriftError(ValueError):
    """A curve that gives no trustworthy drift."""


def box_ppm(temps, volts, nominal=None, span=None):
    """Box-method drift in ppm/C:

        (max(v) - min(v)) / (nominal * (max(T) - min(T))) * 1e6

    nominal defaults to the mean of v. span = (lo, hi) also requires the
    sweep to reach both ends. Raises DriftError on fewer than 3 points,
    unequal lengths, NaN or inf, a zero temperature span, or a nominal that
    is not positive.
    """
    temps = np.asarray(temps)
    volts = np.asarray(volts)
    if np.iscomplexobj(temps) or np.iscomplexobj(volts):
        raise DriftError("a drift curve is real; this one is complex")
    temps = temps.astype(float)
    volts = volts.astype(float)
    if temps.ndim != 1 or volts.ndim != 1:
        raise DriftError("temperatures and voltages must be 1-d")
    if temps.size != volts.size:
        raise DriftError(f"{temps.size} temperatures but {volts.size} "
                         f"voltages")
    if temps.size < 3:
        raise DriftError(f"{temps.size} points are too few for a drift "
                         f"(at least 3)")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise DriftError("the curve holds NaN or inf")
    t_lo, t_hi = float(temps.min()), float(temps.max())
    if not t_hi > t_lo:
        raise DriftError(f"temperature span is zero (all at {t_lo:.6g} C)")
    if span is not None:
        lo, hi = float(span[0]), float(span[1])
        if t_lo > lo or t_hi < hi:
            raise DriftError(f"the sweep covers {t_lo:.6g} to {t_hi:.6g} C, "
                             f"not {lo:.6g} to {hi:.6g} C")
    nominal = float(np.mean(volts)) if nominal is None else float(nominal)
    if not nominal > 0:
        raise DriftError(f"nominal {nominal:.6g} V is not positive")
    box = float(volts.max() - volts.min())
    return box / (nominal * (t_hi - t_lo)) * 1e6


def worst_box_ppm(curves, nominal=None, span=None):
    """The worst box drift of several curves, each a (temps, volts) pair.

    Returns (ppm, index of that curve); the first of equal ones wins.
    """
    curves = list(curves)
    if not curves:
        raise DriftError("no curves")
    worst, where = None, None
    for i, curve in enumerate(curves):
        try:
            temps, volts = curve
        except (TypeError, ValueError):
            raise DriftError(f"curve {i} is not a (temps, volts) "
                             f"pair") from None
        try:
            ppm = box_ppm(temps, volts, nominal, span)
        except DriftError as err:
            raise DriftError(f"curve {i}: {err}") from None
        if worst is None or ppm > worst:
            worst, where = ppm, i
    return worst, where
