import numpy as np
import pytest

from meas.fit import FitError, Rational, best_fit, vector_fit

TWO_PI = 2 * np.pi
FREQ = np.geomspace(1, 1e9, 361)


def output_impedance():
    """a regulated node: low at dc, a peak near 2 MHz, then its capacitor"""
    return Rational([complex(-TWO_PI * 1e3, 0),
                     complex(-TWO_PI * 1e6, TWO_PI * 2e6),
                     complex(-TWO_PI * 50e6, 0)],
                    [complex(TWO_PI * 10, 0), complex(4e10, 1e10),
                     complex(1e9, 0)], 0.05)


def test_poles_and_residues_come_back():
    true = output_impedance()
    fit = vector_fit(FREQ, true(TWO_PI * 1j * FREQ), 4)
    order = np.argsort(np.abs(fit.poles))
    assert fit.poles[order] == pytest.approx(true.poles, rel=1e-6)
    assert fit.residues[order] == pytest.approx(true.residues, rel=1e-6)
    assert fit.direct == pytest.approx(0.05, rel=1e-6)


def test_rc_impulse_is_one_over_c():
    # r || c: z(t) = exp(-t / rc) / c, so a charge q moves the node by q / c
    r, c = 1e3, 20e-12
    z = Rational([complex(-1 / (r * c), 0)], [complex(1 / c, 0)], 0)
    t = np.array([1e-12, r * c, 3 * r * c])
    assert z.impulse(t) == pytest.approx(np.exp(-t / (r * c)) / c, rel=1e-6)
    assert z(np.array([0j]))[0].real == pytest.approx(r)


def test_pair_counts_twice():
    # 2 re(r exp(pt)) for a pair; half of that is the factor-of-2 slip
    p, r = complex(-1e6, 1e7), complex(1e9, 0)
    z = Rational([p], [r], 0)
    t = np.array([50e-9, 200e-9])
    assert z.impulse(t) == pytest.approx(2 * (r * np.exp(p * t)).real)


def test_best_fit_meets_its_tolerance():
    true = output_impedance()
    fit, error = best_fit(FREQ, true(TWO_PI * 1j * FREQ))
    assert error < 0.02
    t = np.linspace(1e-9, 2e-6, 50)
    assert fit.impulse(t) == pytest.approx(true.impulse(t), rel=1e-3,
                                           abs=1e-3 * abs(true.impulse(t)).max())


def test_error_reads_a_wrong_fit():
    true = output_impedance()
    half = Rational(true.poles, true.residues / 2, true.direct / 2)
    assert half.error(TWO_PI * 1j * FREQ, true(TWO_PI * 1j * FREQ)) \
        == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "short", "shape", "falling", "zero"])
def test_bad_input_fails(case):
    f = output_impedance()(TWO_PI * 1j * FREQ)
    freq = FREQ.copy()
    if case == "nan":
        f[100] = np.nan
    elif case == "short":
        freq, f = freq[:5], f[:5]
    elif case == "shape":
        f = f[:-1]
    elif case == "falling":
        freq = freq[::-1]
    else:
        f[7] = 0
    with pytest.raises(FitError):
        vector_fit(freq, f, 4)
