import numpy as np
import pytest

from conftest import figure, meas_cli, write_raw
from meas.drift import DriftError, box_ppm, worst_box_ppm

T = np.arange(0.0, 110.1, 5.0)


def line(ppm, t=T):
    return 1.2 * (1 + ppm * 1e-6 * (t - 27))


def bow(k, t=T):
    """1.2 v at 55 c, k v/c^2 of curvature"""
    return 1.2 - k * (t - 55) ** 2


def test_line_gives_its_slope():
    assert box_ppm(T, line(40), nominal=1.2) == pytest.approx(40, rel=1e-9)
    assert box_ppm(T, line(-40), nominal=1.2) == pytest.approx(40, rel=1e-9)


def test_nominal_defaults_to_mean():
    v = line(40)
    assert box_ppm(T, v) == pytest.approx(
        40 * 1.2 / np.mean(v), rel=1e-9)
    assert box_ppm(T, v) != pytest.approx(40, rel=1e-4)


def test_bow_gives_its_box():
    k = 1e-3 / 55 ** 2
    assert box_ppm(T, bow(k), nominal=1.2) == pytest.approx(
        1e-3 / (1.2 * 110) * 1e6, rel=1e-9)


def test_order_of_points_does_not_matter():
    rng = np.random.default_rng(3)
    i = rng.permutation(T.size)
    assert box_ppm(T[i], bow(1e-7)[i], 1.2) == pytest.approx(
        box_ppm(T, bow(1e-7), 1.2), rel=1e-12)


def test_worst_in_both_orders():
    a, b = (T, line(20)), (T, line(45))
    assert worst_box_ppm([a, b], 1.2) == (pytest.approx(45), 1)
    assert worst_box_ppm([b, a], 1.2) == (pytest.approx(45), 0)
    c = (T, bow(1.5e-6))
    ppm_c = box_ppm(*c, 1.2)
    assert 20 < ppm_c < 45
    assert worst_box_ppm([a, b, c], 1.2)[1] == 1
    assert worst_box_ppm([c, a], 1.2) == (pytest.approx(ppm_c), 0)
    assert worst_box_ppm([a, c], 1.2) == (pytest.approx(ppm_c), 1)
    # the first of equal ones
    assert worst_box_ppm([b, (T, line(-45))], 1.2)[1] == 0


def test_rejects_bad_curves():
    with pytest.raises(DriftError, match="too few"):
        box_ppm([0, 110], [1.2, 1.201])
    with pytest.raises(DriftError, match="temperatures but"):
        box_ppm(T, line(10)[:-1])
    with pytest.raises(DriftError, match="span is zero"):
        box_ppm(np.full(5, 27.0), np.linspace(1.2, 1.21, 5))
    v = line(10)
    v[3] = np.nan
    with pytest.raises(DriftError, match="NaN"):
        box_ppm(T, v)
    with pytest.raises(DriftError, match="not positive"):
        box_ppm(T, line(10), nominal=0)
    with pytest.raises(DriftError, match="no curves"):
        worst_box_ppm([])
    with pytest.raises(DriftError, match="curve 1"):
        worst_box_ppm([(T, line(10)), (T[:2], line(10)[:2])])


def test_span_must_be_covered():
    assert box_ppm(T, line(30), 1.2, span=(0, 110)) == pytest.approx(30)
    with pytest.raises(DriftError, match="covers"):
        box_ppm(T[T >= 25], line(30)[T >= 25], 1.2, span=(0, 110))


def rb_ppm():
    """tc1 20u, tc2 -0.1u around 27 c, at 1.2 v"""
    d = T - 27
    r = 1 + 20e-6 * d - 0.1e-6 * d ** 2
    return (r.max() - r.min()) / 110 * 1e6


def test_ngspice_temperature_sweep(dctemp_raws):
    from meas.raw import read
    for raw in dctemp_raws:
        plot = read(raw)
        t = plot.scale
        assert box_ppm(t, plot["v(a)"], 1.2) == pytest.approx(50, rel=1e-6)
        assert box_ppm(t, plot["v(b)"], 1.2) == pytest.approx(rb_ppm(),
                                                              rel=1e-6)


@pytest.mark.parametrize("signals", [["v(a)", "v(b)"], ["v(b)", "v(a)"]])
def test_cli_worst_of_signals_and_files(dctemp_raws, signals):
    up, down = dctemp_raws
    for files in ([up], [up, down], [down, up]):
        args = ["drift", *files]
        for s in signals:
            args += ["--signal", s]
        rc, out = meas_cli(*args, "--nominal", "1.2", "--span", "0", "110",
                           "--name", "ppm_per_c")
        assert rc == 0, out
        assert figure(out, "ppm_per_c") == pytest.approx(50, rel=1e-6)
    rc, out = meas_cli("drift", up, "--signal", "v(b)", "--nominal", "1.2",
                       "--name", "ppm_per_c")
    assert figure(out, "ppm_per_c") == pytest.approx(rb_ppm(), rel=1e-6)


def test_cli_failures(tmp_path, rc_raws, dctemp_raws):
    short = write_raw(tmp_path / "short.raw",
                      {"temp-sweep": np.array([0.0, 110.0]),
                       "v(vref)": np.array([1.2, 1.201])},
                      plotname="DC transfer characteristic")
    cases = [
        ["drift", short, "--signal", "v(vref)"],
        ["drift", rc_raws[0], "--signal", "v(out)"],
        ["drift", dctemp_raws[0], "--signal", "v(c)"],
        ["drift", dctemp_raws[0], "--signal", "v(a)", "--span", "-40",
         "110"],
        ["drift", dctemp_raws[0]],
    ]
    for args in cases:
        rc, out = meas_cli(*args, "--name", "ppm_per_c")
        assert rc == 2, (args, out)
        assert out.startswith("Error: ") and " = " not in out, out
