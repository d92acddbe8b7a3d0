import math

import numpy as np
import pytest

from conftest import figure, meas_cli, write_raw
from meas.settle import SettleError, edge_time, recovery_time, window_mean

REF, STEP, BAND, TAU = 1.2, 50e-3, 1.2e-3, 40e-9
T_EDGE, T_END = 1e-6, 2e-6


def grid(n=4000, seed=1):
    """uneven time steps, as a simulator takes them"""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t / t[-1] * T_END
    return np.union1d(t, [T_EDGE])


def kick(t, sign=-1):
    """step of STEP at T_EDGE, back with time constant TAU"""
    after = t >= T_EDGE
    v = np.full_like(t, REF)
    v[after] += sign * STEP * np.exp(-(t[after] - T_EDGE) / TAU)
    return v


@pytest.mark.parametrize("sign", [-1, 1], ids=["dip", "bump"])
def test_exponential_settles_at_tau_ln(sign):
    t = grid()
    rec = recovery_time(t, kick(t, sign), T_EDGE, BAND, hold=100e-9)
    assert rec == pytest.approx(TAU * math.log(STEP / BAND), rel=0.01)


def test_exponential_with_given_reference():
    t = grid()
    v = kick(t) + 5e-3
    rec = recovery_time(t, v, T_EDGE, BAND, reference=REF + 5e-3,
                        hold=100e-9)
    assert rec == pytest.approx(TAU * math.log(STEP / BAND), rel=0.01)
    # a reference 1 mV off moves the exit to the far side of the band
    off = recovery_time(t, v, T_EDGE, BAND, reference=REF + 4e-3,
                        hold=100e-9)
    assert off == pytest.approx(TAU * math.log(STEP / (BAND + 1e-3)),
                                rel=0.01)


def damped(t, amp=50e-3, tau=150e-9, f=10e6):
    after = t >= T_EDGE
    x = t[after] - T_EDGE
    v = np.full_like(t, REF)
    v[after] -= amp * np.exp(-x / tau) * np.cos(2 * np.pi * f * x)
    return v


def damped_answer(amp=50e-3, tau=150e-9, f=10e6, band=BAND):
    """last crossing of the envelope-times-cosine, by bisection on the
    formula itself"""
    w = 2 * np.pi * f
    k = 0
    while amp * math.exp(-(k + 1) * math.pi / w / tau) > band:
        k += 1
    lo, hi = k * math.pi / w, (k + 0.5) * math.pi / w

    def g(x):
        return amp * math.exp(-x / tau) * abs(math.cos(w * x)) - band
    assert g(lo) > 0 > g(hi)
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if g(mid) > 0 else (lo, mid)
    return lo


def test_damped_sinusoid_settles_at_its_last_exit():
    t = np.union1d(np.linspace(0, T_END, 40001), [T_EDGE])
    rec = recovery_time(t, damped(t), T_EDGE, BAND, hold=100e-9)
    answer = damped_answer()
    assert 400e-9 < answer < 700e-9
    assert rec == pytest.approx(answer, rel=0.002)


def test_ramp_settles_exactly():
    t = np.linspace(0, T_END, 2001)
    ramp = 500e-9
    v = np.full_like(t, REF)
    on = (t >= T_EDGE) & (t < T_EDGE + ramp)
    v[on] = REF - STEP * (1 - (t[on] - T_EDGE) / ramp)
    rec = recovery_time(t, v, T_EDGE, BAND, hold=100e-9)
    assert rec == pytest.approx(ramp * (1 - BAND / STEP), rel=1e-9)


def test_never_settled_raises():
    t = grid()
    v = kick(t)
    v[t > 1.9e-6] = REF - 2 * BAND
    with pytest.raises(SettleError, match="never settled"):
        recovery_time(t, v, T_EDGE, BAND, hold=10e-9)
    slow = REF - STEP * np.exp(-np.maximum(t - T_EDGE, 0) / 1e-6)
    slow[t < T_EDGE] = REF
    with pytest.raises(SettleError, match="never settled"):
        recovery_time(t, slow, T_EDGE, BAND, hold=10e-9)


def test_short_hold_raises():
    t = grid()
    rec = TAU * math.log(STEP / BAND)
    left = T_END - T_EDGE - rec
    recovery_time(t, kick(t), T_EDGE, BAND, hold=0.95 * left)
    with pytest.raises(SettleError, match="hold"):
        recovery_time(t, kick(t), T_EDGE, BAND, hold=1.05 * left)


@pytest.mark.parametrize("edge", [-1e-9, 0.0, T_END, 3e-6])
def test_edge_outside_record_raises(edge):
    t = grid()
    with pytest.raises(SettleError, match="outside"):
        recovery_time(t, kick(t), edge, BAND, hold=10e-9)


def test_no_disturbance_raises():
    t = grid()
    with pytest.raises(SettleError, match="never leaves"):
        recovery_time(t, np.full_like(t, REF), T_EDGE, BAND, hold=10e-9)


def test_unsteady_reference_raises():
    t = grid()
    v = kick(t) + np.where(t < T_EDGE, 1e-3 * np.sin(2e8 * t), 0)
    with pytest.raises(SettleError, match="steady"):
        recovery_time(t, v, T_EDGE, 0.5e-3, hold=10e-9)


def control(t, rise=T_EDGE - 0.5e-9, fall=1.5e-6, edge=1e-9):
    """3.3 v pulse with 1 ns edges"""
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((t - fall) / edge, 0, 1)
    return 3.3 * (up - down)


def test_edge_time_rising_and_falling():
    t = np.union1d(grid(), np.linspace(0, T_END, 20001))
    c = control(t)
    assert edge_time(t, c, 1.65, "rising") == pytest.approx(T_EDGE,
                                                            abs=1e-12)
    assert edge_time(t, c, 1.65, "falling", after=1.2e-6) == pytest.approx(
        1.5e-6 + 0.5e-9, abs=1e-12)
    assert edge_time(t, 3.3 - c, 1.65, "falling") == pytest.approx(
        T_EDGE, abs=1e-12)


def test_reversed_edge_raises():
    t = np.linspace(0, T_END, 4001)
    c = control(t)
    with pytest.raises(SettleError, match="cannot be falling"):
        edge_time(t, c, 1.65, "falling")
    with pytest.raises(SettleError, match="cannot be rising"):
        edge_time(t, 3.3 - c, 1.65, "rising")
    with pytest.raises(SettleError, match="never crosses"):
        edge_time(t, np.zeros_like(t), 1.65, "rising")
    with pytest.raises(SettleError, match="never crosses"):
        edge_time(t, c, 1.65, "rising", after=1.6e-6)
    with pytest.raises(SettleError, match="neither"):
        edge_time(t, c, 1.65, "up")


def test_ngspice_rc_step(rc_raws):
    from meas.raw import read
    plot = read(rc_raws[0])
    t = plot.scale
    te = edge_time(t, plot["v(in)"], 0.5, "rising")
    assert te == pytest.approx(10.5e-9, abs=1e-13)
    rec = recovery_time(t, plot["v(out)"], te, 1e-3, reference=1.0,
                        hold=200e-9)
    tau, tr, td = 100e-9, 1e-9, 10e-9
    answer = td + tau * math.log(tau / tr * (math.exp(tr / tau) - 1)
                                 / 1e-3) - te
    assert rec == pytest.approx(answer, rel=0.01)


def kick_raw(path, ascii=False):
    t = grid()
    return write_raw(path, {"time": t, "v(vref)": kick(t),
                            "v(kick)": control(t)}, ascii=ascii)


@pytest.mark.parametrize("ascii", [False, True])
def test_cli_prints_recovery(tmp_path, ascii):
    p = kick_raw(tmp_path / "kick.raw", ascii)
    rc, out = meas_cli("settle", p, "--signal", "V(VREF)", "--edge-signal",
                       "v(kick)", "--edge", "rising", "--threshold", "1.65",
                       "--band", "1.2e-3", "--hold", "200e-9", "--name",
                       "t_rec_ns", "--scale", "1e9")
    assert rc == 0, out
    assert figure(out, "t_rec_ns") == pytest.approx(
        TAU * math.log(STEP / BAND) * 1e9, rel=0.01)


def test_cli_expands_signoff_dir(tmp_path):
    kick_raw(tmp_path / "kick.raw")
    args = ["settle", "$SIGNOFF_DIR/kick.raw", "--signal", "v(vref)",
            "--edge-time", str(T_EDGE), "--band", "1.2e-3", "--hold",
            "200e-9", "--name", "t_rec_ns", "--scale", "1e9"]
    rc, out = meas_cli(*args, env={"SIGNOFF_DIR": str(tmp_path)})
    assert rc == 0, out
    assert figure(out, "t_rec_ns") == pytest.approx(
        TAU * math.log(STEP / BAND) * 1e9, rel=0.01)


@pytest.mark.parametrize("case", ["falling", "missing", "nodir", "short",
                                  "noname", "badarg"])
def test_cli_failures_print_error_and_exit_2(tmp_path, case):
    p = kick_raw(tmp_path / "kick.raw")
    args = ["settle", p, "--signal", "v(vref)", "--edge-signal", "v(kick)",
            "--edge", "rising", "--threshold", "1.65", "--band", "1.2e-3",
            "--hold", "200e-9", "--name", "t_rec_ns"]
    if case == "falling":
        args[args.index("rising")] = "falling"
    elif case == "missing":
        args[1] = tmp_path / "absent.raw"
    elif case == "nodir":
        args[1] = "$MEAS_TEST_UNSET_DIR/kick.raw"
    elif case == "short":
        args[args.index("200e-9")] = "2e-6"
    elif case == "noname":
        args[args.index("v(vref)")] = "v(nothere)"
    else:
        args[args.index("1.65")] = "high"
    rc, out = meas_cli(*args)
    assert rc == 2
    assert out.startswith("Error: "), out
    assert " = " not in out


def startup(t, final=REF, tau=TAU):
    """rise from 0 V at T_EDGE toward final"""
    v = np.zeros_like(t)
    after = t >= T_EDGE
    v[after] = final * (1 - np.exp(-(t[after] - T_EDGE) / tau))
    return v


def test_final_reference_times_a_start_up():
    t = grid()
    rec = recovery_time(t, startup(t), T_EDGE, BAND, hold=100e-9,
                        final=True)
    assert rec == pytest.approx(TAU * math.log(REF / BAND), rel=0.01)


def test_settled_at_the_edge_gives_zero():
    t = grid()
    v = startup(t)
    late = T_EDGE + 0.5e-6
    rec = recovery_time(t, v, late, BAND, hold=100e-9, final=True,
                        expect=(0.9 * REF, 1.1 * REF), settled=True)
    assert rec == 0.0
    # the same record from its real edge still times the start-up
    rec = recovery_time(t, v, T_EDGE, BAND, hold=100e-9, final=True,
                        expect=(0.9 * REF, 1.1 * REF), settled=True)
    assert rec == pytest.approx(TAU * math.log(REF / BAND), rel=0.01)


def test_settled_needs_final_and_expect():
    t = grid()
    with pytest.raises(SettleError, match="final reference"):
        recovery_time(t, startup(t), T_EDGE + 0.5e-6, BAND, hold=100e-9,
                      final=True, settled=True)
    with pytest.raises(SettleError, match="final reference"):
        recovery_time(t, np.full_like(t, REF), T_EDGE, BAND, hold=10e-9,
                      settled=True, expect=(0.9 * REF, 1.1 * REF))


def test_settled_still_rejects_a_stuck_record():
    t = grid()
    with pytest.raises(SettleError, match="expected range"):
        recovery_time(t, np.zeros_like(t), T_EDGE, BAND, hold=10e-9,
                      final=True, expect=(0.9 * REF, 1.1 * REF),
                      settled=True)


def test_final_reference_not_settled_raises():
    t = grid()
    with pytest.raises(SettleError, match="not settled at the end"):
        recovery_time(t, startup(t, tau=400e-9), T_EDGE, BAND, hold=100e-9,
                      final=True)


@pytest.mark.parametrize("level", [0.0, 3.3], ids=["stuck_low", "stuck_high"])
def test_expect_rejects_a_stuck_record(level):
    t = grid()
    v = np.full_like(t, level)
    v[t >= T_EDGE] -= STEP * np.exp(-(t[t >= T_EDGE] - T_EDGE) / 2e-9)
    # without the range a stuck output recovers at once
    assert recovery_time(t, v, T_EDGE, BAND, hold=100e-9) < 20e-9
    with pytest.raises(SettleError, match="expected range"):
        recovery_time(t, v, T_EDGE, BAND, hold=100e-9,
                      expect=(1.16, 1.24))


def test_expect_rejects_a_record_that_ends_elsewhere():
    t = grid()
    v = kick(t)
    v[t > 1.9e-6] = 0.5
    with pytest.raises(SettleError):
        recovery_time(t, v, T_EDGE, BAND, hold=50e-9, expect=(1.16, 1.24))


def test_expect_passes_a_working_record():
    t = grid()
    rec = recovery_time(t, kick(t), T_EDGE, BAND, hold=100e-9,
                        expect=(1.16, 1.24))
    assert rec == pytest.approx(TAU * math.log(STEP / BAND), rel=0.01)


def test_cli_expect_and_final(tmp_path):
    t = grid()
    raw = tmp_path / "up.raw"
    write_raw(raw, {"time": t, "v(vref)": startup(t)})
    code, out = meas_cli("settle", raw, "--signal", "v(vref)", "--edge-time",
                         T_EDGE, "--final", "--expect", 1.16, 1.24, "--band",
                         BAND, "--hold", 100e-9, "--name", "t_us",
                         "--scale", 1e6)
    assert code == 0, out
    assert figure(out, "t_us") == pytest.approx(
        TAU * math.log(REF / BAND) * 1e6, rel=0.01)
    code, out = meas_cli("settle", raw, "--signal", "v(vref)", "--edge-time",
                         T_EDGE, "--final", "--expect", 2.0, 3.0, "--band",
                         BAND, "--hold", 100e-9, "--name", "t_us")
    assert code == 2 and out.startswith("Error:")


def test_cli_stop_crops_the_record(tmp_path):
    # a start-up to REF, then a second step at 1.5 us that --stop leaves out
    t = grid()
    v = startup(t)
    v[t >= 1.5e-6] += 10e-3
    raw = tmp_path / "two.raw"
    write_raw(raw, {"time": t, "v(vref)": v})
    args = ["settle", raw, "--signal", "v(vref)", "--edge-time", T_EDGE,
            "--final", "--window", 50e-9, "--band", BAND, "--hold", 100e-9,
            "--name", "t_ns", "--scale", 1e9]
    code, out = meas_cli(*args, "--stop", 1.45e-6)
    assert code == 0, out
    assert figure(out, "t_ns") == pytest.approx(
        TAU * math.log(REF / BAND) * 1e9, rel=0.01)
    code, out = meas_cli(*args)
    assert code == 0, out
    assert figure(out, "t_ns") > 499
    code, out = meas_cli(*args, "--stop", 3e-6)
    assert code == 2 and "outside" in out


def test_window_mean_interpolates_its_ends():
    t = np.arange(11.0)
    v = 2 * t
    mean, spread = window_mean(t, v, 2.5, 4.5)
    assert mean == pytest.approx(7.0)
    assert spread == pytest.approx(4.0)
    # a step inside the window counts by the time it holds
    step = np.where(t < 6, 0.0, 1.0)
    mean, spread = window_mean(t, step, 5.0, 9.0)
    assert mean == pytest.approx(3.5 / 4)
    assert spread == pytest.approx(1.0)
