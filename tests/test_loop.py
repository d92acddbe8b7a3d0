import math

import numpy as np
import pytest

from conftest import figure, meas_cli, write_raw
from meas.loop import (LoopError, crossings, first_pole, gain_margin,
                       gain_margins, phase_margin, tian)

A0, F1, F2 = 1000.0, 1e3, 1e6


def two_pole(f, a0=A0, f1=F1, f2=F2):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def hand(a0=A0, f1=F1, f2=F2):
    """unity crossing and margin of a0 / ((1 + s/p1)(1 + s/p2)):
    (1 + u/f1^2)(1 + u/f2^2) = a0^2 is a quadratic in u = f^2"""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    a, b, c = a, b, 1 - 2
    f3 = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return pm, fc, f3


F = np.logspace(1, 8, 7 * 50 + 1)


def test_two_pole_margin_by_hand():
    pm, fc, _ = hand()
    assert 45 < pm < 60
    got = phase_margin(F, two_pole(F))
    assert got.pm_deg == pytest.approx(pm, abs=0.05)
    assert got.freq == pytest.approx(fc, rel=0.002)
    assert got.falling


def test_two_pole_first_pole_by_hand():
    _, _, f3 = hand()
    assert first_pole(F, two_pole(F)) == pytest.approx(f3, rel=0.002)
    assert first_pole(F, two_pole(F, f1=2e3)) == pytest.approx(
        hand(f1=2e3)[2], rel=0.002)
    with pytest.raises(LoopError, match="decade"):
        first_pole(F[F > 300], two_pole(F[F > 300]))


def test_three_poles_unwrap_past_minus_180():
    t = 100 / (1 + 1j * F / 1e3) ** 3
    x = math.sqrt(100 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(x))
    assert pm < 0
    got = phase_margin(F, t)
    assert got.pm_deg == pytest.approx(pm, abs=0.05)
    assert got.freq == pytest.approx(1e3 * x, rel=0.002)


def shaped(phases):
    """|T| crosses 1 three times (near 1, 3 and 30 khz), with the given
    phase held flat around each crossing"""
    f = np.logspace(1, 7, 6 * 100 + 1)
    lf = np.log10(f)
    mag = 10 ** np.interp(lf, [1, 3.3, 4.0, 7], [1.5, -0.5, 0.3, -3])
    ph = np.interp(lf, [1, 2.5, 2.8, 3.7, 3.9, 4.1, 4.6, 7],
                   [0, phases[0], phases[0], phases[1], phases[1],
                    phases[2], phases[2], phases[2] - 60])
    return f, mag * np.exp(1j * np.radians(ph))


def test_several_crossings_worst_in_both_orders():
    f, t = shaped([-150, -135, -120])
    found = crossings(f, t)
    assert [c.falling for c in found] == [True, False, True]
    assert [c.pm_deg for c in found] == pytest.approx([30, 45, 60],
                                                      abs=1e-6)
    worst = phase_margin(f, t)
    assert worst.pm_deg == pytest.approx(30, abs=1e-6)
    assert worst.freq == pytest.approx(found[0].freq)
    f, t = shaped([-120, -135, -150])
    worst = phase_margin(f, t)
    assert worst.pm_deg == pytest.approx(30, abs=1e-6)
    assert worst.freq == pytest.approx(crossings(f, t)[2].freq)
    assert worst.freq > 10e3


def test_bad_loops_raise():
    with pytest.raises(LoopError, match="sign of T"):
        phase_margin(F, -two_pole(F))
    with pytest.raises(LoopError, match="below 1"):
        phase_margin(F, two_pole(F, a0=0.8))
    with pytest.raises(LoopError, match="ends before"):
        phase_margin(F[F < 1e5], two_pole(F[F < 1e5]))
    with pytest.raises(LoopError, match="too coarse"):
        g = F[::40]
        phase_margin(g, 100 / (1 + 1j * g / 1e3) ** 3)
    with pytest.raises(LoopError, match="strictly increasing"):
        phase_margin(F[::-1], two_pole(F[::-1]))
    bad = two_pole(F)
    bad[9] = np.nan
    with pytest.raises(LoopError, match="NaN"):
        phase_margin(F, bad)


def test_ngspice_two_pole(twopole_raw):
    from meas.raw import read
    plot = read(twopole_raw, ["loopgain"])
    pm, fc, f3 = hand()
    got = phase_margin(plot.scale, plot["loopgain"])
    assert got.pm_deg == pytest.approx(pm, abs=0.05)
    assert got.freq == pytest.approx(fc, rel=0.002)
    rc, out = meas_cli("loop", twopole_raw, "--vector", "loopgain",
                       "--name", "pm_deg", "--freq-name", "fu_mhz",
                       "--freq-scale", "1e-6", "--pole-name", "p1_khz",
                       "--pole-scale", "1e-3")
    assert rc == 0, out
    assert figure(out, "pm_deg") == pytest.approx(pm, abs=0.05)
    assert figure(out, "fu_mhz") == pytest.approx(fc * 1e-6, rel=0.002)
    assert figure(out, "p1_khz") == pytest.approx(f3 * 1e-3, rel=0.002)


def test_ngspice_double_injection(tian_raws):
    from meas.raw import read
    a, b = (read(p) for p in tian_raws)
    t = tian(a["v(x)"], a["i(vinj)"], b["v(x)"], b["i(vinj)"])
    # 1k driving into 1k || 3k
    a0 = A0 * 750 / 1750
    assert np.allclose(t, two_pole(a.scale, a0=a0), rtol=1e-4)
    pm, fc, _ = hand(a0=a0)
    rc, out = meas_cli("loop", *tian_raws, "--tian", "v(x)", "i(vinj)",
                       "--name", "pm_deg", "--freq-name", "fu_hz")
    assert rc == 0, out
    assert figure(out, "pm_deg") == pytest.approx(pm, abs=0.05)
    assert figure(out, "fu_hz") == pytest.approx(fc, rel=0.002)
    rc, out = meas_cli("loop", *tian_raws[::-1], "--tian", "v(x)",
                       "i(vinj)", "--name", "pm_deg")
    assert rc == 2 and out.startswith("Error: "), out


def test_cli_worst_of_files_in_both_orders(tmp_path):
    f, t1 = shaped([-150, -140, -140])
    f, t2 = shaped([-125, -125, -125])
    p1 = write_raw(tmp_path / "a.raw", {"frequency": f.astype(complex),
                                        "v(loopgain)": t1},
                   plotname="AC Analysis")
    p2 = write_raw(tmp_path / "b.raw", {"frequency": f.astype(complex),
                                        "v(loopgain)": t2},
                   plotname="AC Analysis")
    for files in ([p1, p2], [p2, p1]):
        rc, out = meas_cli("loop", *files, "--vector", "loopgain", "--name",
                           "pm_deg")
        assert rc == 0, out
        assert figure(out, "pm_deg") == pytest.approx(30, abs=1e-4)


def test_cli_failures(tmp_path, twopole_raw, rc_raws):
    cases = [
        ["loop", twopole_raw, "--vector", "v(nothere)"],
        ["loop", twopole_raw],
        ["loop", twopole_raw, "--vector", "loopgain", "--tian", "a", "b"],
        ["loop", rc_raws[0], "--vector", "v(out)"],
        ["loop", tmp_path / "absent.raw", "--vector", "loopgain"],
    ]
    for args in cases:
        rc, out = meas_cli(*args, "--name", "pm_deg")
        assert rc == 2, (args, out)
        assert out.startswith("Error: ") and " = " not in out, out


def three_pole(f, a0=4.0, p=1e3):
    return a0 / (1 + 1j * f / p) ** 3


def test_three_pole_gain_margin_by_hand():
    """a0 / (1 + s/p)^3 reaches -180 deg where each pole gives 60 deg, at
    f = p tan 60 deg, where |T| = a0 / 2^3"""
    got = gain_margin(F, three_pole(F))
    assert got.gm_db == pytest.approx(20 * math.log10(8 / 4.0), abs=0.01)
    assert got.freq == pytest.approx(1e3 * math.sqrt(3), rel=0.002)
    # twice |T| is 6 dB less margin
    assert gain_margin(F, three_pole(F, a0=8.0)).gm_db == pytest.approx(
        0.0, abs=0.01)
    # the phase unwrapped with the wrong sign never reaches -180 deg
    with pytest.raises(LoopError, match="ends before"):
        gain_margin(F, np.conj(three_pole(F)))
    # beyond fu, so its margin is positive; a loop with negative phase
    # margin has a negative gain margin, taken below the unity crossing
    assert gain_margin(F, three_pole(F, a0=100.0)).gm_db == pytest.approx(
        20 * math.log10(8 / 100.0), abs=0.01)


def turning(plateaus):
    """|T| crosses 1 once near 1 khz; beyond it the phase falls through
    -180 deg near 7 khz, rises through it near 20 khz and falls through it
    again near 70 khz. |T| is held flat around the first two (plateaus[0]
    dB) and around the third (plateaus[1] dB)."""
    f = np.logspace(1, 7, 6 * 100 + 1)
    lf = np.log10(f)
    db = np.interp(lf, [1, 3, 3.5, 4.5, 4.6, 5.2, 7],
                   [20, 0, plateaus[0], plateaus[0], plateaus[1],
                    plateaus[1], plateaus[1] - 40])
    ph = np.interp(lf, [1, 3.4, 4.0, 4.5, 5.0, 7],
                   [-90, -90, -200, -160, -200, -260])
    return f, 10 ** (db / 20) * np.exp(1j * np.radians(ph))


def test_several_phase_crossings_worst_in_both_orders():
    f, t = turning([-8, -20])
    found = gain_margins(f, t)
    assert [m.gm_db for m in found] == pytest.approx([8, 8, 20], abs=1e-6)
    assert all(a.freq < b.freq for a, b in zip(found, found[1:]))
    worst = gain_margin(f, t)
    assert worst.gm_db == pytest.approx(8, abs=1e-6)
    assert worst.freq == pytest.approx(found[0].freq)
    f, t = turning([-20, -8])
    found = gain_margins(f, t)
    assert [m.gm_db for m in found] == pytest.approx([20, 20, 8], abs=1e-6)
    worst = gain_margin(f, t)
    assert worst.gm_db == pytest.approx(8, abs=1e-6)
    assert worst.freq == pytest.approx(found[2].freq)
    assert worst.freq > 4e4


def test_bad_loops_give_no_gain_margin():
    with pytest.raises(LoopError, match="ends before"):
        gain_margin(F, two_pole(F))
    g = F[F < 1.5e3]
    with pytest.raises(LoopError, match="ends before"):
        gain_margin(g, three_pole(g))
    bad = three_pole(F)
    bad[200] = np.nan
    with pytest.raises(LoopError, match="NaN"):
        gain_margin(F, bad)
    with pytest.raises(LoopError, match="shape"):
        gain_margin(F, three_pole(F)[:-1])
    with pytest.raises(LoopError, match="shape"):
        gain_margin(np.stack([F, F]), np.stack([three_pole(F)] * 2))
    with pytest.raises(LoopError, match="sign of T"):
        gain_margin(F, -three_pole(F))


def test_cli_gain_margin(tmp_path, twopole_raw):
    raw = write_raw(tmp_path / "three.raw",
                    {"frequency": F.astype(complex),
                     "v(loopgain)": three_pole(F)}, plotname="AC Analysis")
    rc, out = meas_cli("loop", raw, "--vector", "loopgain", "--name",
                       "pm_deg", "--gm-name", "gm_db")
    assert rc == 0, out
    assert figure(out, "gm_db") == pytest.approx(20 * math.log10(2),
                                                 abs=0.01)
    # the worst of two files, in both orders
    other = write_raw(tmp_path / "other.raw",
                      {"frequency": F.astype(complex),
                       "v(loopgain)": three_pole(F, a0=2.0)},
                      plotname="AC Analysis")
    for files in ([raw, other], [other, raw]):
        rc, out = meas_cli("loop", *files, "--vector", "loopgain", "--name",
                           "pm_deg", "--gm-name", "gm_db")
        assert rc == 0, out
        assert figure(out, "gm_db") == pytest.approx(20 * math.log10(2),
                                                     abs=0.01)
    # a two-pole loop never reaches -180 deg: no figure at all
    rc, out = meas_cli("loop", twopole_raw, "--vector", "loopgain",
                       "--name", "pm_deg", "--gm-name", "gm_db")
    assert rc == 2 and out.startswith("Error: ") and " = " not in out, out
