"""Supply rejection from an .ac sweep: how far VREF's response lies below
the supply's, in dB, at one frequency and at its worst over a band."""

import numpy as np

__all__ = ["PsrrError", "rejection_db", "rejection_at", "least_rejection"]


class PsrrError(ValueError):
    """An .ac record that gives no trustworthy rejection."""


def rejection_db(freq, out, supply):
    """Frequencies and -20 log10 |out / supply| at each; positive where the
    output moves less than the supply."""
    f = np.asarray(freq)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise PsrrError("frequency has an imaginary part")
        f = f.real
    f = f.astype(float)
    o = np.asarray(out).astype(complex)
    s = np.asarray(supply).astype(complex)
    if f.ndim != 1 or f.shape != o.shape or f.shape != s.shape:
        raise PsrrError(f"frequency, output and supply differ in shape: "
                        f"{f.shape}, {o.shape} and {s.shape}")
    if f.size < 2:
        raise PsrrError(f"{f.size} frequencies are too few")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(o))
            and np.all(np.isfinite(s))):
        raise PsrrError("frequency, output or supply holds NaN or inf")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PsrrError("frequency is not positive and strictly increasing")
    if np.any(np.abs(s) == 0):
        raise PsrrError("the supply's response is zero somewhere: no ac "
                        "source on it?")
    ratio = np.abs(o) / np.abs(s)
    if np.any(ratio == 0):
        raise PsrrError("the output's response is exactly zero somewhere")
    return f, -20 * np.log10(ratio)


def rejection_at(freq, out, supply, at):
    """Rejection (dB) at frequency `at`, interpolated in log frequency."""
    f, db = rejection_db(freq, out, supply)
    if not f[0] <= at <= f[-1]:
        raise PsrrError(f"{at:.6g} Hz lies outside the sweep "
                        f"({f[0]:.6g} to {f[-1]:.6g} Hz)")
    return float(np.interp(np.log10(at), np.log10(f), db))


def least_rejection(freq, out, supply, below):
    """The least rejection (dB) at or below frequency `below`, and where it
    falls (Hz). The sweep must reach `below`."""
    f, db = rejection_db(freq, out, supply)
    if f[-1] < below:
        raise PsrrError(f"the sweep ends at {f[-1]:.6g} Hz, below "
                        f"{below:.6g} Hz")
    keep = f <= below
    k = int(np.argmin(db[keep]))
    return float(db[keep][k]), float(f[keep][k])
