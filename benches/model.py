#!/usr/bin/env python3
"""model: fits the real-number model at the corner, runs it in Icarus, and
compares its kick recovery with a transistor kick at the same corner.

Static part, at 3.3 V in fast mode: VREF at every code at 25 C, and
temperature sweeps at codes 0 and 31 from 0 to 110 C. The trim moves the
PTAT gain, in which VREF is linear, so each code's slope and curvature are
those of codes 0 and 31 weighted by its place between them at 25 C; a sweep
at code 16 checks that (static_err_mv). Dynamic part, at the corner's supply
and temperature, code 16, in each mode: VREF's output impedance from an .ac
with a current injected at VREF, fitted as poles and residues. The transistor
kick is a transient from the same operating point, and never a fit input.
Start-up and the SPEED glitch, at the corner too, from two transients from
zero: VDDA up in 1 us, EN rising at 5 us in low power and, in the same run,
SPEED to fast and back in the logic's make-before-break order; and EN
rising at 5 us in fast mode. start is the slower start-up, from EN's edge
to VREF within 1.2 mV of its final value; a glitch is VREF's largest
excursion from the new mode's value, with its sign, and the time from the
logic's first step (bias_fast rising, cc_small falling) to VREF within
1.2 mV of that value. All of it goes to the parameter file, in the keys
that model/trabrok.sv reads; benches/model_builtin.py types the file from
the run at tt into the model's built-in set.

The model also runs once on its built-in set, with no parameter file, as
model/trabrok.sv ships; builtin_err_pct is that run's worst kick-recovery
error against the same transistor kicks.
"""

import numpy as np

from oppoint import (CODES, Conditions, PointError, Top, corner, figure,
                     run)
from model_runs import RunError, compile_bench, simulate
from meas.fit import FitError, best_fit
from meas.raw import RawError, read
from meas.settle import (SettleError, edge_time, recovery_time,
                          window_mean)

AC = "ac dec 40 1 1g"
SPAN = (0.0, 110.0)
STEP = 5.0
TKICK = 1e-6
AFTER = {"fast": 1.5e-6, "lp": 4e-6}
HOLD = {"fast": 200e-9, "lp": 1e-6}
BAND = 1.2e-3
THRESHOLD = 1.65
EXPECT = (1.16, 1.24)
NEVER = 1.0

# start-up and SPEED transients: EN's edge with VDDA up, the mode steps as
# the mode bench gives them, 16 CLK cycles of 10 MHz between the logic's two
# steps of a SPEED change
EN_EDGE = 5e-6
TO_FAST = 15e-6
TO_LP = 25e-6
GAP = 1.6e-6
STOP = {"lp": 35e-6, "fast": 15e-6}
EDGE = 1e-9
# VREF's final value: the mean over the last microsecond before the next
# edge, which it must hold within the band
SETTLED = 1e-6
HOLD_START = 5e-6
HOLD_MODE = 1e-6


class Bench(Top):
    """The analog top with the kicker at VREF and a current source for the
    output impedance; the kick fires at self.tkick."""

    tkick = NEVER

    def _fixed(self, c, ramp=False):
        lines = super()._fixed(c, ramp)
        on, off = f"{self.tkick:.9g}", f"{self.tkick + 1e-9:.9g}"
        lines += [f"vk sk 0 pwl(0 0 {on} 0 {off} {c.supply:.6g})",
                  "rk sk kick 50",
                  f"vkb skb 0 pwl(0 {c.supply:.6g} {on} {c.supply:.6g} "
                  f"{off} 0)",
                  "rkb skb kickb 50"]
        return lines


def pwl(*points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def step_wave(supply, *edges):
    """0 V, then each (time, rising) edge in turn, EDGE long."""
    points, level = [(0.0, 0.0)], 0.0
    for at, rising in edges:
        points += [(at, level), (at + EDGE, supply if rising else 0.0)]
        level = supply if rising else 0.0
    return pwl(*points)


def transient_sources(c, fast_start):
    """VDDA up in 1 us, EN at EN_EDGE; the mode from EN's edge in fast_start,
    else low power with SPEED to fast at TO_FAST and back at TO_LP. Each pin
    through 1 kohm, the trim pins and the kicker's idle gates as shares of
    VDDA."""
    v = c.supply
    en = step_wave(v, (EN_EDGE, True))
    if fast_start:
        bf = ccs = en
    else:
        bf = step_wave(v, (TO_FAST, True), (TO_LP + GAP, False))
        ccs = step_wave(v, (TO_FAST + GAP, True), (TO_LP, False))
    waves = {"en": en, "bf": bf, "ccs": ccs}
    # klu, as in the mode bench
    lines = [f"vdda vdda 0 {pwl((0, 1e-6), (1e-6, v))}", ".options klu"]
    for pin, wave in waves.items():
        lines += [f"v{pin} s{pin} 0 {wave}", f"r{pin} s{pin} {pin} 1k"]
    # each complement as VDDA less its pin's source
    for pin in ("en", "bf"):
        lines += [f"e{pin}b s{pin}b 0 vdda s{pin} 1", f"r{pin}b s{pin}b "
                  f"{pin}b 1k"]
    for pin, share in c.pins().items():
        if pin.startswith("tb"):
            lines += [f"e{pin} s{pin} 0 vdda 0 {share:.6g}",
                      f"r{pin} s{pin} {pin} 1k"]
    lines += ["vk sk 0 0", "rk sk kick 50", "ekb skb 0 vdda 0 1",
              "rkb skb kickb 50"]
    return lines


def transient(top, c, fast_start):
    """One of the two transients: its time points and VREF."""
    tag = "start_fast" if fast_start else "start_lp"
    raw = top.transient(c, transient_sources(c, fast_start), ["save v(vref)"],
                        STOP["fast" if fast_start else "lp"], tag, step=1e-9,
                        limits=(20e-9, 10e-9))
    try:
        plot = read(raw, ["v(vref)"])
    except RawError as err:
        raise PointError(f"{tag}: {err}") from None
    return np.asarray(plot.scale).real, np.asarray(plot["v(vref)"]).real


def settling(t, v, edge, end, hold, what):
    """VREF's settling from edge to the value that it holds over the
    SETTLED seconds before end: (seconds, signed largest excursion from that
    value)."""
    keep = t <= end
    t, v = t[keep], v[keep]
    final, spread = window_mean(t, v, end - SETTLED, end)
    if spread > BAND:
        raise PointError(f"{what}: VREF moves {spread * 1e3:.3g} mV in the "
                         f"{SETTLED * 1e6:g} us before {end * 1e6:g} us, not "
                         f"settled")
    try:
        took = recovery_time(t, v, edge, BAND, final, hold=hold,
                             expect=EXPECT)
    except SettleError as err:
        raise PointError(f"{what}: {err}") from None
    after = v[t > edge] - final
    return took, float(after[np.argmax(np.abs(after))])


def start_and_glitch(top, c):
    """start_ns and each mode's glitch, from the two transients."""
    t, v = transient(top, c, fast_start=False)
    start_lp, _ = settling(t, v, EN_EDGE, TO_FAST, HOLD_START,
                           "start-up in low power")
    to_fast = settling(t, v, TO_FAST, TO_LP, HOLD_MODE, "SPEED to fast")
    to_lp = settling(t, v, TO_LP, t[-1], HOLD_MODE, "SPEED to low power")
    t, v = transient(top, c, fast_start=True)
    start_fast, _ = settling(t, v, EN_EDGE, t[-1], HOLD_START,
                             "start-up in fast mode")
    return (max(start_lp, start_fast), start_lp, start_fast,
            {1: to_fast, 0: to_lp})


def impedance(top, c, nodesets, tag):
    """Output impedance by .ac, then the kick transient, on one operating
    point."""
    top.tkick = TKICK
    control = [AC, f"write model_z_{tag}.raw v(vref)",
               f"tran 1n {TKICK + AFTER[tag]:.6g}",
               f"write model_kick_{tag}.raw v(vref) v(kick)"]
    point = top.op(c, nodesets, control)
    top.tkick = NEVER
    return point


def transistor_recovery(top, tag):
    try:
        plot = read(top.workdir / f"model_kick_{tag}.raw",
                    ["v(vref)", "v(kick)"])
        edge = edge_time(plot.scale, plot["v(kick)"], THRESHOLD, "rising")
        return recovery_time(plot.scale, plot["v(vref)"], edge, BAND,
                             hold=HOLD[tag], expect=EXPECT)
    except (RawError, SettleError) as err:
        raise PointError(f"transistor kick {tag}: {err}") from None


def fitted_impedance(top, tag):
    try:
        plot = read(top.workdir / f"model_z_{tag}.raw", ["v(vref)"])
        freq = np.asarray(plot.scale).real
        fit, error = best_fit(freq, np.asarray(plot["v(vref)"]))
    except (RawError, FitError) as err:
        raise PointError(f"impedance {tag}: {err}") from None
    return fit, error


def quadratic(sweep):
    """Slope and curvature of VREF about 25 C."""
    temps = np.array(sorted(sweep))
    volts = np.array([sweep[t]["vref"] for t in temps])
    curvature, slope, _ = np.polyfit(temps - 25.0, volts, 2)
    return slope, curvature


def model_recovery(top, params, tag, temp, name=None):
    """The model's own kick in Icarus, from the parameter file params or, if
    None, its built-in set; its recovery time."""
    work = top.workdir
    name = name or tag
    out = work / f"model_icarus_{name}.txt"
    out.unlink(missing_ok=True)
    try:
        vvp = work / "model_kick.vvp"
        if not vvp.exists():
            vvp = compile_bench("model_kick", work)
        log = simulate(vvp, params, f"+fast={1 if tag == 'fast' else 0}",
                       f"+temperature={temp:g}",
                       f"+before_ns={TKICK * 1e9:g}",
                       f"+after_ns={AFTER[tag] * 1e9:g}", f"+out={out}")
    except RunError as err:
        raise PointError(str(err)) from None
    (work / f"model_icarus_{name}.log").write_text(log)
    times, volts, kick = [], [], None
    for line in out.read_text().splitlines():
        fields = line.split()
        if fields[0] == "kick":
            kick = float(fields[1])
        else:
            times.append(float(fields[0]))
            volts.append(float(fields[1]))
    if kick is None:
        raise PointError(f"model kick {tag}: no kick in {out.name}")
    try:
        return recovery_time(np.array(times), np.array(volts), kick, BAND,
                             hold=HOLD[tag], expect=EXPECT)
    except SettleError as err:
        raise PointError(f"model kick {tag}: {err}") from None


def main():
    temp, supply, cload = corner()
    top = Bench("model", includes=["benches/kicker.sp"],
                dut=["xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 "
                     "vdda vssa trabrok_analog",
                     "xkick vref kick kickb kickb vdda vssa kicker",
                     "iinj vssa vref dc 0 ac 1"])

    # dynamic part and the transistor kicks, at the corner, each mode from a
    # settled transient of its own
    fast = Conditions(supply, 1, 16, temp, cload)
    fast_point = impedance(top, fast, top.settle(fast), "fast")
    low = fast.but(fast=0)
    low_point = impedance(top, low, top.settle(low), "lp")

    # static part at 3.3 V, fast mode, reached by sweeps of temperature and
    # supply
    at25 = fast.but(supply=3.3, temp=25.0)
    point = top.move(fast, fast_point, at25)
    states = [at25.but(code=code) for code in range(CODES)]
    by_code = top.chain(states, at25, point)
    v25 = np.array([point["vref"] for point in by_code])
    lp = top.move(low, low_point, at25.but(fast=0))
    ends = {code: quadratic(top.temperatures(states[code], by_code[code],
                                             SPAN, STEP))
            for code in (0, CODES - 1)}
    check = top.temperatures(states[16], by_code[16], SPAN, STEP)
    span = v25[-1] - v25[0]
    if not span > 0:
        raise PointError(f"VREF does not rise with the code: {span:.4g} V "
                         f"from code 0 to 31")
    share = (v25 - v25[0]) / span
    (s0, k0), (s1, k1) = ends[0], ends[CODES - 1]
    slopes = s0 + share * (s1 - s0)
    curvatures = k0 + share * (k1 - k0)

    # start-up and the SPEED glitch at the corner
    start, start_lp, start_fast, glitches = start_and_glitch(
        top, fast.but(fast=0))

    fits = {tag: fitted_impedance(top, tag) for tag in ("fast", "lp")}
    params = top.workdir / "model.params"
    lines = [f"vref {code} {v25[code]:.9g} {slopes[code]:.6g} "
             f"{curvatures[code]:.6g}" for code in range(CODES)]
    lines.append(f"lp_offset {lp['vref'] - v25[16]:.6g}")
    for tag, mode in (("fast", 1), ("lp", 0)):
        fit = fits[tag][0]
        for p, r in zip(fit.poles, fit.residues):
            lines.append(f"pole {mode} {p.real:.9g} {p.imag:.9g} "
                         f"{r.real:.9g} {r.imag:.9g}")
    lines.append(f"start {start * 1e9:.6g}")
    for mode in (1, 0):
        took, size = glitches[mode]
        lines.append(f"glitch {mode} {size:.6g} {took * 1e9:.6g}")
    params.write_text("\n".join(lines) + "\n")

    # model against transistors
    model = {tag: model_recovery(top, params, tag, temp)
             for tag in ("fast", "lp")}
    transistors = {tag: transistor_recovery(top, tag)
                   for tag in ("fast", "lp")}
    errors = {tag: abs(model[tag] - transistors[tag]) / transistors[tag]
              for tag in model}
    # the set that ships, with no parameter file, against the same kicks
    builtin = {tag: model_recovery(top, None, tag, temp, f"builtin_{tag}")
               for tag in ("fast", "lp")}
    builtin_errors = {tag: abs(builtin[tag] - transistors[tag]) /
                      transistors[tag] for tag in builtin}
    static = max(abs(v25[16] + slopes[16] * (t - 25) +
                     curvatures[16] * (t - 25) ** 2 - point["vref"])
                 for t, point in check.items())

    figure("rec_err_pct", max(errors.values()) * 100)
    figure("t_rec_fast_ns", model["fast"] * 1e9)
    figure("t_rec_lp_ns", model["lp"] * 1e9)
    figure("transistor_fast_ns", transistors["fast"] * 1e9)
    figure("transistor_lp_ns", transistors["lp"] * 1e9)
    figure("err_fast_pct", errors["fast"] * 100)
    figure("err_lp_pct", errors["lp"] * 100)
    figure("builtin_err_pct", max(builtin_errors.values()) * 100)
    figure("builtin_fast_ns", builtin["fast"] * 1e9)
    figure("builtin_lp_ns", builtin["lp"] * 1e9)
    figure("builtin_err_fast_pct", builtin_errors["fast"] * 100)
    figure("builtin_err_lp_pct", builtin_errors["lp"] * 100)
    figure("fit_err_fast_pct", fits["fast"][1] * 100)
    figure("fit_err_lp_pct", fits["lp"][1] * 100)
    figure("poles_fast", len(fits["fast"][0].poles))
    figure("poles_lp", len(fits["lp"][0].poles))
    figure("static_err_mv", static * 1e3)
    figure("start_lp_ns", start_lp * 1e9)
    figure("start_fast_ns", start_fast * 1e9)
    figure("glitch_fast_mv", glitches[1][1] * 1e3)
    figure("glitch_fast_ns", glitches[1][0] * 1e9)
    figure("glitch_lp_mv", glitches[0][1] * 1e3)
    figure("glitch_lp_ns", glitches[0][0] * 1e9)
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
