"""Rational fit of a frequency response by vector fitting.

The response is written as f(s) = d + sum_i r_i / (s - p_i), with stable
poles that are real or come in conjugate pairs. The method relocates a set
of starting poles by a weighted least-squares fit of sigma(s) f(s), whose
zeros become the next poles, then solves for the residues (Gustavsen and
Semlyen, "Rational approximation of frequency domain responses by vector
fitting", section III).
"""

import numpy as np

__all__ = ["FitError", "Rational", "vector_fit", "best_fit"]


class FitError(ValueError):
    """A response that cannot be fitted, or a fit that is not trustworthy."""


class Rational:
    """d + sum r_i / (s - p_i); a complex pole is stored once, with Im > 0,
    and stands for its conjugate pair."""

    def __init__(self, poles, residues, direct):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.direct = float(direct)

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        out = np.full(s.shape, self.direct, dtype=complex)
        for p, r in zip(self.poles, self.residues):
            out += r / (s - p)
            if p.imag != 0:
                out += np.conj(r) / (s - np.conj(p))
        return out

    def impulse(self, t):
        """Impulse response for t > 0, without the direct term's delta."""
        t = np.asarray(t, dtype=float)
        out = np.zeros(t.shape)
        for p, r in zip(self.poles, self.residues):
            term = (r * np.exp(p * t)).real
            out += 2 * term if p.imag != 0 else term
        return out

    def error(self, s, f):
        """Worst |fit - f| / |f| over the points."""
        f = np.asarray(f, dtype=complex)
        return float(np.max(np.abs(self(s) - f) / np.abs(f)))


def _check(freq, f):
    freq = np.asarray(freq, dtype=float)
    f = np.asarray(f, dtype=complex)
    if freq.ndim != 1 or freq.shape != f.shape:
        raise FitError(f"frequency and response differ in shape: "
                       f"{freq.shape} and {f.shape}")
    if freq.size < 10:
        raise FitError(f"{freq.size} points are too few to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(f))):
        raise FitError("frequency or response holds NaN or inf")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and rising")
    if np.any(np.abs(f) == 0):
        raise FitError("the response is zero at some frequency")
    return freq, f


def _basis(s, poles):
    """Real-valued basis columns: 1/(s-p) for a real pole; for a pair,
    1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*)."""
    columns = []
    for p in poles:
        if p.imag == 0:
            columns.append(1 / (s - p.real))
        else:
            a, b = 1 / (s - p), 1 / (s - np.conj(p))
            columns += [a + b, 1j * a - 1j * b]
    return np.array(columns).T


def _solve(matrix, rhs, weight):
    rows = matrix * weight[:, None]
    stacked = np.vstack([rows.real, rows.imag])
    target = np.concatenate([(rhs * weight).real, (rhs * weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    x, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
    return x / scale


def _start(freq, order):
    w = 2 * np.pi * np.geomspace(freq[0], freq[-1], order // 2 + order % 2)
    poles = []
    for k, beta in enumerate(w):
        if order % 2 and k == 0:
            poles.append(complex(-beta, 0))
        else:
            poles.append(complex(-beta / 100, beta))
    return poles


def _relocate(s, f, poles, weight):
    n = len(s)
    phi = _basis(s, poles)
    m = phi.shape[1]
    matrix = np.hstack([phi, np.ones((n, 1)), -f[:, None] * phi])
    x = _solve(matrix, f, weight)
    sigma = x[m + 1:]

    # zeros of sigma(s) = 1 + sum c~_i phi_i(s)
    a = np.zeros((m, m))
    b = np.zeros(m)
    k = 0
    for p in poles:
        if p.imag == 0:
            a[k, k] = p.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k:k + 2] = [2, 0]
            k += 2
    zeros = np.linalg.eigvals(a - np.outer(b, sigma))

    new = []
    for z in zeros:
        if z.real > 0:
            z = complex(-z.real, z.imag)
        if z.imag < -1e-9 * abs(z):
            continue
        if abs(z.imag) <= 1e-9 * abs(z):
            z = complex(z.real, 0)
        new.append(z)
    return sorted(new, key=abs)


def _residues(s, f, poles, weight):
    phi = _basis(s, poles)
    m = phi.shape[1]
    x = _solve(np.hstack([phi, np.ones((len(s), 1))]), f, weight)
    residues, k = [], 0
    for p in poles:
        if p.imag == 0:
            residues.append(complex(x[k], 0))
            k += 1
        else:
            residues.append(complex(x[k], x[k + 1]))
            k += 2
    return Rational(poles, residues, x[m])


def vector_fit(freq, f, order, iterations=30):
    """A fit of `order` poles to f at the frequencies freq (Hz), weighted for
    relative error."""
    freq, f = _check(freq, f)
    if order < 1:
        raise FitError(f"order {order} is below 1")
    s = 2j * np.pi * freq
    weight = 1 / np.abs(f)
    poles = _start(freq, order)
    for _ in range(iterations):
        poles = _relocate(s, f, poles, weight)
    fit = _residues(s, f, poles, weight)
    if np.any(fit.poles.real >= 0):
        raise FitError("a pole is not stable")
    return fit


def best_fit(freq, f, orders=range(4, 17, 2), tolerance=0.02):
    """The lowest order whose worst relative error is within tolerance, or
    the best one tried. Returns (fit, its error)."""
    freq, f = _check(freq, f)
    s = 2j * np.pi * freq
    best = None
    for order in orders:
        try:
            fit = vector_fit(freq, f, order)
        except (FitError, np.linalg.LinAlgError):
            continue
        error = fit.error(s, f)
        if not np.isfinite(error):
            continue
        if best is None or error < best[1]:
            best = (fit, error)
        if error <= tolerance:
            return fit, error
    if best is None:
        raise FitError("no order gave a fit")
    return best
