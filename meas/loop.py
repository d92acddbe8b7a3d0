"""Phase margin, gain margin and first pole of a loop's return ratio T.

T is the return ratio of a negative-feedback loop: positive real at DC, its
phase starting near 0 deg and falling with frequency. Where |T| = 1 the
phase margin is 180 deg + phase(T), the phase unwrapped from the
low-frequency end of the sweep. Where that phase crosses -180 deg beyond the
last unity crossing, the gain margin is -20 log10 |T|.
"""

from typing import NamedTuple

import numpy as np

__all__ = ["LoopError", "Crossing", "Margin", "crossings", "phase_margin",
           "gain_margins", "gain_margin", "first_pole", "tian"]


class LoopError(ValueError):
    """A loop gain that gives no trustworthy margin or pole."""


class Crossing(NamedTuple):
    pm_deg: float
    freq: float
    falling: bool


class Margin(NamedTuple):
    gm_db: float
    freq: float


def _loop(freq, gain):
    f = np.asarray(freq)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise LoopError("frequency has an imaginary part")
        f = f.real
    f = f.astype(float)
    g = np.asarray(gain).astype(complex)
    if f.ndim != 1 or f.shape != g.shape:
        raise LoopError(f"frequency and loop gain differ in shape: "
                        f"{f.shape} and {g.shape}")
    if f.size < 3:
        raise LoopError(f"{f.size} frequencies are too few")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise LoopError("frequency or loop gain holds NaN or inf")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError("frequency is not positive and strictly increasing")
    mag = np.abs(g)
    if mag[0] <= 1:
        raise LoopError(f"|T| is {mag[0]:.4g} at {f[0]:.4g} Hz, the lowest "
                        f"frequency: DC loop gain below 1")
    if g[0].real <= 0:
        raise LoopError(
            f"T at {f[0]:.4g} Hz has phase {np.degrees(np.angle(g[0])):.1f} "
            f"deg; the return ratio of a negative-feedback loop starts near "
            f"0 deg (sign of T?)")
    phase = np.degrees(np.unwrap(np.angle(g)))
    step = np.abs(np.diff(phase))
    if np.any(step > 90):
        k = int(np.argmax(step > 90))
        raise LoopError(f"phase jumps {step[k]:.0f} deg between {f[k]:.4g} "
                        f"and {f[k + 1]:.4g} Hz: sweep too coarse to unwrap")
    return f, mag, phase


def crossings(freq, gain):
    """Every unity-gain crossing of T, lowest frequency first.

    Frequency and phase are interpolated linearly in log frequency, with
    |T| in log scale. Raises LoopError if |T| is not above 1 at the lowest
    frequency or not below 1 at the highest.
    """
    f, mag, phase = _loop(freq, gain)
    if mag[-1] >= 1:
        raise LoopError(f"|T| is {mag[-1]:.4g} at {f[-1]:.4g} Hz, the highest "
                        f"frequency: the sweep ends before the last unity "
                        f"crossing")
    lf = np.log10(f)
    lm = np.log10(np.maximum(mag, 1e-300))
    above = mag >= 1
    found = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        frac = -lm[i] / (lm[i + 1] - lm[i])
        fc = 10 ** (lf[i] + frac * (lf[i + 1] - lf[i]))
        ph = phase[i] + frac * (phase[i + 1] - phase[i])
        found.append(Crossing(float(180 + ph), float(fc), bool(above[i])))
    return found


def phase_margin(freq, gain):
    """Phase margin (deg) and frequency (Hz) of the worst unity crossing.

    Returns a Crossing (pm_deg, freq, falling); among several crossings the
    smallest margin wins.
    """
    found = crossings(freq, gain)
    if not found:
        raise LoopError("|T| never crosses 1")
    return min(found, key=lambda c: c.pm_deg)


def _phase_crossings(f, mag, phase):
    """(frequency, |T|) wherever the unwrapped phase crosses -180 deg,
    interpolated linearly in log frequency, |T| in log scale."""
    lf = np.log10(f)
    lm = np.log10(np.maximum(mag, 1e-300))
    excess = phase + 180
    above = excess > 0
    found = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        frac = excess[i] / (excess[i] - excess[i + 1])
        fc = 10 ** (lf[i] + frac * (lf[i + 1] - lf[i]))
        mc = 10 ** (lm[i] + frac * (lm[i + 1] - lm[i]))
        found.append((float(fc), float(mc)))
    return found


def gain_margins(freq, gain):
    """Every gain margin of T, lowest frequency first: -20 log10 |T| (dB)
    where the unwrapped phase crosses -180 deg beyond the last unity
    crossing. Where the phase is already below -180 deg at that crossing (a
    negative phase margin), the last -180 deg crossing below it counts too,
    with its negative margin.

    Raises LoopError where the sweep ends before the phase reaches -180 deg
    beyond the last unity crossing, or as crossings() does.
    """
    f, mag, phase = _loop(freq, gain)
    unity = crossings(freq, gain)
    if not unity:
        raise LoopError("|T| never crosses 1")
    last = unity[-1]
    turns = _phase_crossings(f, mag, phase)
    beyond = [t for t in turns if t[0] > last.freq]
    if last.pm_deg <= 0:
        before = [t for t in turns if t[0] <= last.freq]
        beyond = before[-1:] + beyond
    if not beyond:
        raise LoopError(f"the phase stays above -180 deg from the last unity "
                        f"crossing ({last.freq:.4g} Hz) to the end of the "
                        f"sweep ({f[-1]:.4g} Hz, {phase[-1]:.1f} deg): the "
                        f"sweep ends before the gain margin")
    return [Margin(float(-20 * np.log10(m)), fc) for fc, m in beyond]


def gain_margin(freq, gain):
    """Gain margin (dB) and frequency (Hz) of the worst -180 deg crossing
    beyond the last unity crossing: among several the smallest margin
    wins."""
    return min(gain_margins(freq, gain), key=lambda m: m.gm_db)


def first_pole(freq, gain):
    """Frequency (Hz) where |T| first falls 3 dB below its value at the
    lowest frequency, interpolated in log frequency and dB.

    The sweep must start at least a decade below that frequency, so that
    its first point stands for the low-frequency gain.
    """
    f, mag, _ = _loop(freq, gain)
    db = 20 * np.log10(np.maximum(mag, 1e-300))
    target = db[0] - 20 * np.log10(np.sqrt(2))
    below = np.nonzero(db <= target)[0]
    if below.size == 0:
        raise LoopError(f"|T| never falls 3 dB below its {db[0]:.2f} dB at "
                        f"{f[0]:.4g} Hz")
    k = int(below[0])
    lf = np.log10(f)
    frac = (target - db[k - 1]) / (db[k] - db[k - 1])
    fp = float(10 ** (lf[k - 1] + frac * (lf[k] - lf[k - 1])))
    if f[0] > fp / 10:
        raise LoopError(f"the sweep starts at {f[0]:.4g} Hz, less than a "
                        f"decade below the pole at {fp:.4g} Hz")
    return fp


def tian(a, b, c, d):
    """Return ratio T from Tian's double injection at one point x of the
    loop.

    Insert a voltage source vinj in series at x, its + terminal on the side
    that the loop drives into (x) and its - terminal on the driving side,
    and a current source from ground into x. Run 1: vinj ac 1, the current
    source ac 0; run 2: vinj ac 0, the current source ac 1. Then a = v(x)
    and b = i(vinj) in run 1, c = v(x) and d = i(vinj) in run 2, with
    ngspice's sign for i(vinj) (into its + terminal). With
    K = 2 (b c - a d) + a + d, T = K / (1 - K).
    """
    a, b, c, d = (np.asarray(x).astype(complex) for x in (a, b, c, d))
    if not (a.shape == b.shape == c.shape == d.shape):
        raise LoopError("the four injection responses differ in length")
    k = 2 * (b * c - a * d) + a + d
    if np.any(k == 1):
        raise LoopError("double injection gives K of 1: infinite T")
    return k / (1 - k)
