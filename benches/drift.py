#!/usr/bin/env python3
"""drift: the code trimmed in fast mode at 25 C and 3.3 V, then 0 to 110 C at
the row's supply in both modes; box-method drift on plain operating points,
and the largest difference between the modes' VREF over that span."""

import os

from oppoint import Conditions, PointError, Top, figure, run, trim
from meas.drift import DriftError, box_ppm, worst_box_ppm

SPAN = (0.0, 110.0)
STEP = 5.0
TRIM_NODES = ("xdut.xcore.t4", "xdut.xcore.t3", "xdut.xcore.t2",
              "xdut.xcore.t1", "xdut.xcore.t0")


def switch_share(point, code):
    """Voltage across the closed trim switches as a share of R2's."""
    nodes = [point[n] for n in TRIM_NODES] + [0.0]
    closed = sum(nodes[k] - nodes[k + 1] for k in range(5)
                 if not (code >> (4 - k)) & 1)
    return closed / point["xdut.xcore.e1"]


def main():
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 2.5 < supply < 4.0:
        raise PointError(f"SIGNOFF_VDD {supply} is not a supply of this IP")
    top = Top("drift")
    start = Conditions(3.3, 1, 16, 25.0)
    first = top.op(start, top.settle(start))
    code, solution, _ = trim(top, start, first)

    # that code at the row's supply, fast and low power, swept from 25 C:
    # fast mode by a sweep of VDDA from the trimmed point, low power from an
    # operating point of its own
    at = start.but(code=code)
    fast = at.but(supply=supply)
    point = (solution if supply == at.supply else
             top.supplies(at, solution, [supply])[round(supply, 6)])
    low = fast.but(fast=0)
    curves, sweeps = [], []
    for mode, point in ((fast, point), (low, top.op(low, top.settle(low)))):
        sweep = top.temperatures(mode, point, SPAN, STEP)
        temps = sorted(sweep)
        curves.append((temps, [sweep[t]["vref"] for t in temps]))
        sweeps.append(sweep)
    shares = [switch_share(sweeps[0][t], code) for t in temps]

    try:
        ppm, _ = worst_box_ppm(curves, span=SPAN)
        fast_ppm = box_ppm(*curves[0], span=SPAN)
        lp_ppm = box_ppm(*curves[1], span=SPAN)
    except DriftError as err:
        raise PointError(f"drift: {err}") from None
    figure("ppm_per_c", ppm)
    figure("fast_ppm_per_c", fast_ppm)
    figure("lp_ppm_per_c", lp_ppm)
    figure("code", code)
    figure("switch_share_pct", max(shares) * 100)
    figure("switch_share_move_pct", (max(shares) - min(shares)) * 100)
    if curves[0][0] != curves[1][0]:
        raise PointError("the two modes were swept over different "
                         "temperatures")
    figure("mode_offset_mv", max(abs(f - lp) for f, lp in zip(
        curves[0][1], curves[1][1])) * 1e3)
    volts = curves[0][1]
    figure("vref_0c_mv", (volts[0] - volts[temps.index(25.0)]) * 1e3)
    figure("vref_110c_mv", (volts[-1] - volts[temps.index(25.0)]) * 1e3)
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
