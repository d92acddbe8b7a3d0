"""Command line: one measurement from ngspice raw files, printed as
"name = number". On any failure it prints "Error: <reason>" and exits 2.

    python3 -m meas settle RAW --signal 'v(vref)' --edge-signal 'v(kick)'
        --edge rising --threshold 1.65 --band 1.2e-3 --hold 200e-9
        --name t_rec_ns --scale 1e9
    python3 -m meas drift RAW [RAW ...] --signal 'v(vref)' --nominal 1.2
        --name ppm_per_c
    python3 -m meas loop RAW [RAW ...] --vector loopgain --name pm_deg
    python3 -m meas loop RAW_V RAW_I --tian 'v(x)' 'i(vinj)' --name pm_deg
        --gm-name gm_db
"""

import argparse
import os
import re
import sys

import numpy as np

from .drift import DriftError, worst_box_ppm
from .loop import (LoopError, first_pole, gain_margin, phase_margin,
                   tian)
from .raw import RawError, plots, read
from .settle import SettleError, edge_time, recovery_time

_KNOWN = (RawError, SettleError, DriftError, LoopError)


class _Failure(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise _Failure(f"command line: {message}")


def _path(text):
    path = os.path.expandvars(text)
    left = re.search(r"\$\{?(\w+)", path)
    if left:
        raise _Failure(f"{text}: ${left.group(1)} is not set")
    return path


def _figure(name, value):
    if not np.isfinite(value):
        raise _Failure(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}")


def _settle(args):
    path = _path(args.raw)
    names = [args.signal] + ([args.edge_signal] if args.edge_signal else [])
    plot = read(path, names, args.plot)
    t = plot.scale
    if plot.scale_name.lower() != "time":
        raise _Failure(f"{path}: scale is {plot.scale_name}, not time")
    keep = slice(None)
    if args.stop is not None:
        if not t[0] < args.stop <= t[-1]:
            raise _Failure(f"{path}: --stop {args.stop:.6g} s lies outside "
                           f"the record ({t[0]:.6g} to {t[-1]:.6g} s)")
        keep = t <= args.stop
        t = t[keep]
    if args.edge_time is not None:
        t_edge = args.edge_time
    else:
        t_edge = edge_time(t, plot[args.edge_signal][keep], args.threshold,
                           args.edge, after=args.after)
    rec = recovery_time(t, plot[args.signal][keep], t_edge, args.band,
                        args.reference, hold=args.hold, window=args.window,
                        final=args.final, expect=args.expect,
                        settled=args.settled)
    _figure(args.name, rec * args.scale)


def _drift(args):
    curves, labels = [], []
    for raw in args.raw:
        path = _path(raw)
        names = list(args.signal)
        if args.temp_vector:
            names.append(args.temp_vector)
        plot = read(path, names, args.plot)
        if args.temp_vector:
            temps = plot[args.temp_vector]
        elif "temp" in plot.scale_name.lower():
            temps = plot.scale
        else:
            raise _Failure(f"{path}: scale is {plot.scale_name}, not a "
                           f"temperature sweep (give --temp-vector)")
        for signal in args.signal:
            curves.append((temps, plot[signal]))
            labels.append(f"{signal} in {path}")
    ppm, worst = worst_box_ppm(curves, args.nominal, args.span)
    print(f"worst drift: {labels[worst]}", file=sys.stderr)
    _figure(args.name, ppm * args.scale)


def _ac(plot):
    if plot.scale_name.lower() != "frequency" or not plot.is_complex:
        raise _Failure(f"{plot.path}: plot {plot.plotname!r} is not an AC "
                       f"sweep")
    return plot


def _loop(args):
    if (args.vector is None) == (args.tian is None):
        raise _Failure("loop needs one of --vector and --tian")
    loops = []
    if args.vector:
        for raw in args.raw:
            plot = _ac(read(_path(raw), [args.vector], args.plot))
            loops.append((raw, plot.scale, plot[args.vector]))
    else:
        node, source = args.tian
        if len(args.raw) == 2:
            runs = [_ac(read(_path(r), [node, source])) for r in args.raw]
        elif len(args.raw) == 1:
            path = _path(args.raw[0])
            every = plots(path)
            if len(every) != 2:
                raise _Failure(f"{path}: --tian needs two plots (voltage "
                               f"then current injection), it holds "
                               f"{len(every)}")
            runs = [_ac(read(path, [node, source], plot=i)) for i in (0, 1)]
        else:
            raise _Failure("--tian takes the voltage-injection raw and the "
                           "current-injection raw")
        f1, f2 = runs[0].scale, runs[1].scale
        if f1.shape != f2.shape or not np.allclose(f1, f2, rtol=1e-9):
            raise _Failure("the two injection runs have different "
                           "frequencies")
        gain = tian(runs[0][node], runs[0][source], runs[1][node],
                    runs[1][source])
        loops.append((" and ".join(args.raw), f1, gain))
    results = []
    for label, freq, gain in loops:
        results.append((phase_margin(freq, gain), label, freq, gain))
    margin, label, freq, gain = min(results, key=lambda r: r[0].pm_deg)
    if len(results) > 1:
        print(f"worst margin: {label}", file=sys.stderr)
    # every figure is measured before any is printed: a failure prints none
    figures = [(args.name, margin.pm_deg)]
    if args.freq_name:
        figures.append((args.freq_name, margin.freq * args.freq_scale))
    if args.pole_name:
        figures.append((args.pole_name,
                        first_pole(freq, gain) * args.pole_scale))
    if args.gm_name:
        margins = [(gain_margin(f, g), label) for label, f, g in loops]
        worst, label = min(margins, key=lambda m: m[0].gm_db)
        if len(margins) > 1:
            print(f"worst gain margin: {label}", file=sys.stderr)
        figures.append((args.gm_name, worst.gm_db))
    for name, value in figures:
        if not np.isfinite(value):
            raise _Failure(f"{name} came out as {value}")
    for name, value in figures:
        _figure(name, value)


def _parser():
    p = _Parser(prog="python3 -m meas", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="command", required=True)

    s = sub.add_parser("settle", help="recovery time after an edge")
    s.add_argument("raw")
    s.add_argument("--signal", required=True)
    edge = s.add_mutually_exclusive_group(required=True)
    edge.add_argument("--edge-signal")
    edge.add_argument("--edge-time", type=float)
    s.add_argument("--edge", choices=("rising", "falling"))
    s.add_argument("--threshold", type=float)
    s.add_argument("--after", type=float)
    s.add_argument("--band", type=float, required=True)
    s.add_argument("--hold", type=float, required=True)
    s.add_argument("--reference", type=float)
    s.add_argument("--window", type=float)
    s.add_argument("--final", action="store_true")
    s.add_argument("--settled", action="store_true")
    s.add_argument("--stop", type=float)
    s.add_argument("--expect", type=float, nargs=2, metavar=("LO", "HI"))
    s.add_argument("--plot", type=int)
    s.add_argument("--name", required=True)
    s.add_argument("--scale", type=float, default=1.0)

    d = sub.add_parser("drift", help="worst box-method drift, ppm/C")
    d.add_argument("raw", nargs="+")
    d.add_argument("--signal", action="append", required=True)
    d.add_argument("--nominal", type=float)
    d.add_argument("--span", type=float, nargs=2, metavar=("LO", "HI"))
    d.add_argument("--temp-vector")
    d.add_argument("--plot", type=int)
    d.add_argument("--name", required=True)
    d.add_argument("--scale", type=float, default=1.0)

    lp = sub.add_parser("loop", help="worst phase and gain margin of a "
                        "return ratio")
    lp.add_argument("raw", nargs="+")
    lp.add_argument("--vector")
    lp.add_argument("--tian", nargs=2, metavar=("NODE", "SOURCE"))
    lp.add_argument("--plot", type=int)
    lp.add_argument("--name", required=True)
    lp.add_argument("--freq-name")
    lp.add_argument("--freq-scale", type=float, default=1.0)
    lp.add_argument("--pole-name")
    lp.add_argument("--pole-scale", type=float, default=1.0)
    lp.add_argument("--gm-name", help="gain margin (dB) beyond the last "
                    "unity crossing, the smallest of all loops")
    return p


def main(argv=None):
    try:
        args = _parser().parse_args(argv)
        if args.command == "settle":
            if args.edge_signal and (args.edge is None
                                     or args.threshold is None):
                raise _Failure("--edge-signal needs --edge and --threshold")
            _settle(args)
        elif args.command == "drift":
            _drift(args)
        else:
            _loop(args)
    except (_Failure, *_KNOWN) as err:
        print(f"Error: {err}")
        return 2
    except Exception as err:
        print(f"Error: internal: {type(err).__name__}: {err}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
