import numpy as np
import pytest

from conftest import write_raw
from meas.raw import RawError, plots, read

TAU, TR, TD = 100e-9, 1e-9, 10e-9


def rc_out(t):
    """rc step response after the 1 ns input ramp has ended"""
    return 1 - (TAU / TR) * (np.exp(TR / TAU) - 1) * np.exp(-(t - TD) / TAU)


def header_len(data):
    for mark in (b"Binary:\n", b"Values:\n"):
        i = data.find(mark)
        if i >= 0:
            return i + len(mark)
    raise AssertionError("no data block")


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_ngspice_rc_step_reads_right(rc_raws, which):
    plot = read(rc_raws[which])
    assert plot.scale_name == "time"
    assert plot.names == ["time", "v(in)", "v(out)"]
    t, v = plot.scale, plot["v(out)"]
    late = t > TD + TR
    assert late.sum() > 500
    assert np.max(np.abs(v[late] - rc_out(t[late]))) < 1e-5
    assert plot["v(in)"][-1] == pytest.approx(1.0, abs=1e-12)
    assert not plot.is_complex


def test_binary_and_ascii_agree(rc_raws):
    b, a = read(rc_raws[0]), read(rc_raws[1])
    for name in b.names:
        assert np.allclose(b[name], a[name], rtol=1e-14, atol=1e-300)


def test_names_are_case_insensitive(rc_raws):
    plot = read(rc_raws[0], ["V(OUT)"])
    assert plot.names == ["time", "v(out)"]
    assert plot["v(OUT)"] is plot["V(out)"]
    assert "v(in)" not in plot


def test_let_vector_found_by_its_own_name(twopole_raw):
    plot = read(twopole_raw, ["loopgain"])
    assert plot.names == ["frequency", "v(loopgain)"]
    assert plot.is_complex
    assert plot.scale.dtype == float


def test_unknown_vector_raises(rc_raws):
    with pytest.raises(RawError, match=r"no vector 'v\(vref\)'"):
        read(rc_raws[0], ["v(vref)"])


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read(tmp_path / "empty.raw")


def cuts(data):
    h = header_len(data)
    n = len(data)
    return sorted({10, h // 2, h - 9, h - 1, h, h + 1, h + 8, h + 100,
                   (h + n) // 2, n - 17, n - 9, n - 8, n - 3, n - 2})


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_cut_files_raise(rc_raws, which, tmp_path):
    data = rc_raws[which].read_bytes()
    for cut in cuts(data):
        p = tmp_path / f"cut{cut}.raw"
        p.write_bytes(data[:cut])
        with pytest.raises(RawError):
            read(p)


def test_cut_inside_last_ascii_number_raises(rc_raws, tmp_path):
    data = rc_raws[1].read_bytes()
    # "...1.000000000000000e+00\n\n": keep "1.00000000000"
    p = tmp_path / "cut.raw"
    p.write_bytes(data[:-12])
    with pytest.raises(RawError, match="truncated"):
        read(p)


def test_cut_binary_block_says_truncated(rc_raws, tmp_path):
    data = rc_raws[0].read_bytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(data[:-8])
    with pytest.raises(RawError, match="truncated"):
        read(p)


GARBLES = [
    (b"No. Points: 2033", b"No. Points: 2034"),
    (b"No. Points: 2033", b"No. Points: 2032"),
    (b"No. Points: 2033", b"No. Points: 20x3"),
    (b"No. Points: 2033", b"No. Points: 0"),
    (b"No. Points: 2033", b"No. Pts: 2033"),
    (b"No. Variables: 3", b"No. Variables: 2"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: real", b"Flags: bogus"),
    (b"Variables:\n\t0", b"Variablen:\n\t0"),
    (b"\t1\tv(in)", b"\t7\tv(in)"),
    (b"Plotname:", b"Plot\xffname:"),
]


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
@pytest.mark.parametrize("old,new", GARBLES)
def test_garbled_header_raises(rc_raws, which, old, new, tmp_path):
    data = rc_raws[which].read_bytes()
    assert data.count(old) == 1
    p = tmp_path / "garbled.raw"
    p.write_bytes(data.replace(old, new))
    with pytest.raises(RawError):
        read(p)


def test_garbled_block_marker_raises(rc_raws, tmp_path):
    for which, mark in ((0, b"Binary:"), (1, b"Values:")):
        data = rc_raws[which].read_bytes()
        p = tmp_path / "marker.raw"
        p.write_bytes(data.replace(mark, b"Bogus:"))
        with pytest.raises(RawError):
            read(p)


def test_zero_points_raise(tmp_path):
    p = write_raw(tmp_path / "zero.raw", {"time": np.array([]),
                                          "v(a)": np.array([])})
    with pytest.raises(RawError, match="zero points"):
        read(p)


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nan_and_inf_raise(tmp_path, ascii, bad):
    t = np.linspace(0, 1e-6, 11)
    v = np.ones(11)
    v[7] = bad
    p = write_raw(tmp_path / "bad.raw", {"time": t, "v(a)": v}, ascii=ascii)
    with pytest.raises(RawError, match="v\\(a\\)"):
        read(p)


@pytest.mark.parametrize("ascii", [False, True])
def test_non_monotonic_scale_raises(tmp_path, ascii):
    t = np.linspace(0, 1e-6, 11)
    t[5], t[6] = t[6], t[5]
    p = write_raw(tmp_path / "back.raw", {"time": t, "v(a)": np.ones(11)},
                  ascii=ascii)
    with pytest.raises(RawError, match="not monotonic"):
        read(p)
    t[5] = t[6]
    p = write_raw(tmp_path / "flat.raw", {"time": t, "v(a)": np.ones(11)},
                  ascii=ascii)
    with pytest.raises(RawError, match="not monotonic"):
        read(p)


def test_falling_sweep_reads(dctemp_raws):
    plot = read(dctemp_raws[1])
    assert plot.scale_name == "temp-sweep"
    assert plot.scale[0] == 110 and plot.scale[-1] == 0


@pytest.mark.parametrize("ascii", [False, True])
def test_writer_matches_ngspice_layout(rc_raws, tmp_path, ascii):
    src = rc_raws[1 if ascii else 0]
    plot = read(src)
    p = write_raw(tmp_path / "copy.raw", dict(plot.items()), ascii=ascii,
                  title="rc step for raw reading and settling")
    ours = p.read_bytes().split(b"\n")
    theirs = src.read_bytes().split(b"\n")
    assert len(ours) == len(theirs)
    diff = [i for i, (a, b) in enumerate(zip(ours, theirs)) if a != b]
    if not ascii:
        assert diff == [1]
        return
    # ascii: the date, and last digits where printing rounds differently
    assert diff[0] == 1
    for i in diff[1:]:
        a, b = ours[i].split(b"\t"), theirs[i].split(b"\t")
        assert a[:-1] == b[:-1]
        assert float(a[-1]) == pytest.approx(float(b[-1]), rel=1e-14)


def test_several_plots_need_an_index(tmp_path, rc_raws):
    a = write_raw(tmp_path / "a.raw", {"time": np.arange(4.0),
                                       "v(a)": np.arange(4.0)})
    b = write_raw(tmp_path / "b.raw", {"time": np.arange(5.0),
                                       "v(a)": -np.arange(5.0)})
    both = tmp_path / "both.raw"
    both.write_bytes(a.read_bytes() + b.read_bytes())
    assert len(plots(both)) == 2
    with pytest.raises(RawError, match="2 plots"):
        read(both)
    assert list(read(both, plot=1)["v(a)"]) == [0, -1, -2, -3, -4]
    with pytest.raises(RawError, match="no plot 2"):
        read(both, plot=2)
    junk = tmp_path / "junk.raw"
    junk.write_bytes(a.read_bytes() + b"garbage")
    with pytest.raises(RawError, match="not another plot"):
        read(junk)


def test_complex_ascii_and_binary_agree(tmp_path):
    f = np.logspace(0, 6, 25)
    g = 1 / (1 + 1j * f / 1e3)
    for ascii in (False, True):
        p = write_raw(tmp_path / f"ac{ascii}.raw",
                      {"frequency": f.astype(complex), "v(out)": g},
                      ascii=ascii, plotname="AC Analysis")
        plot = read(p)
        assert plot.scale.dtype == float
        assert np.allclose(plot.scale, f, rtol=1e-14)
        assert np.allclose(plot["v(out)"], g, rtol=1e-14)


def test_garbled_ascii_data_raises(rc_raws, tmp_path):
    data = rc_raws[1].read_bytes()
    h = header_len(data)
    body = data[h:]
    for old, new in ((b"\n 7\t", b"\n 8\t"), (b"e-11\n", b"q-11\n"),
                     (b"\n 9\t", b"\n\t")):
        assert old in body
        p = tmp_path / "garbled.raw"
        p.write_bytes(data[:h] + body.replace(old, new, 1))
        with pytest.raises(RawError, match="garbled|truncated"):
            read(p)
