import numpy as np
import pytest

from meas.psrr import PsrrError, least_rejection, rejection_at, rejection_db

F = np.logspace(1, 8, 141)


def first_order(f, dc_db=60.0, zero=1e4):
    """An output that follows the supply from -dc_db at DC, rising with a
    zero at `zero` Hz and levelling off where it meets the supply at 1e7."""
    s = 1j * f
    return 10 ** (-dc_db / 20) * (1 + s / zero) / (1 + s / 1e7)


def test_known_answer_at_a_decade_above_the_zero():
    out = first_order(F)
    db = rejection_at(F, out, np.ones_like(F), 1e5)
    # |1 + j 10| = 20.05 dB above the 60 dB floor
    assert db == pytest.approx(60 - 20 * np.log10(np.hypot(1, 10)), abs=0.05)


def test_factor_of_two_in_the_output_moves_six_db():
    out = first_order(F)
    one = rejection_at(F, out, np.ones_like(F), 1e5)
    two = rejection_at(F, 2 * out, np.ones_like(F), 1e5)
    assert one - two == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_rejection_is_relative_to_the_supply():
    out = first_order(F)
    db_half = rejection_at(F, out, 0.5 * np.ones_like(F), 1e5)
    db_one = rejection_at(F, out, np.ones_like(F), 1e5)
    assert db_one - db_half == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_sign_output_above_supply_is_negative():
    f, db = rejection_db(F, 3 * np.ones_like(F), np.ones_like(F))
    assert np.all(db < 0)


def test_least_rejection_picks_the_worst_in_band():
    out = np.full(F.shape, 1e-3, dtype=complex)
    low, high = np.argmin(abs(F - 1e5)), np.argmin(abs(F - 1e6))
    out[low] = 0.05
    out[high] = 0.02
    worst, where = least_rejection(F, out, np.ones_like(F), 1e7)
    assert worst == pytest.approx(-20 * np.log10(0.05))
    assert where == pytest.approx(F[low])
    # the same two values the other way round
    out[low], out[high] = 0.02, 0.05
    worst, where = least_rejection(F, out, np.ones_like(F), 1e7)
    assert worst == pytest.approx(-20 * np.log10(0.05))
    assert where == pytest.approx(F[high])


def test_least_rejection_ignores_the_band_above():
    out = np.full(F.shape, 1e-3, dtype=complex)
    out[F > 2e7] = 1.0
    worst, _ = least_rejection(F, out, np.ones_like(F), 1e7)
    assert worst == pytest.approx(60.0)


@pytest.mark.parametrize("case", ["nan", "shape", "zero_supply", "order",
                                  "short", "outside", "band"])
def test_bad_records_raise(case):
    f, out, sup = F.copy(), first_order(F), np.ones_like(F)
    if case == "nan":
        out[5] = np.nan
    elif case == "shape":
        out = out[:-1]
    elif case == "zero_supply":
        sup[3] = 0
    elif case == "order":
        f = f[::-1]
    elif case == "short":
        f, out, sup = f[:1], out[:1], sup[:1]
    with pytest.raises(PsrrError):
        if case == "outside":
            rejection_at(f, out, sup, 1e9)
        elif case == "band":
            least_rejection(f[:50], out[:50], sup[:50], 1e7)
        else:
            rejection_at(f, out, sup, 1e5)
