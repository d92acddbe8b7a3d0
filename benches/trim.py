#!/usr/bin/env python3
"""trim: the code nearest 1.200 V in fast mode at 25 C and 3.3 V, then that
code at 3.0, 3.3 and 3.6 V in both modes at 25 C, on plain operating points
and sweeps of VDDA from them; VREF moves by tens of microvolts, smoothly,
over that range."""

from oppoint import NOMINAL, Conditions, Top, figure, run, trim


def main():
    top = Top("trim")
    start = Conditions(3.3, 1, 16, 25.0)
    first = top.op(start, top.settle(start))
    code, solution, by_code = trim(top, start, first)

    # that code at 3.3, 3.0 and 3.6 V, fast and low power: each mode from a
    # 3.3 V operating point of its own, the other supplies by sweeps of VDDA
    at = start.but(code=code)
    by_case = {}
    for fast in (1, 0):
        mode = at.but(fast=fast)
        point = solution if fast else top.op(mode, top.settle(mode))
        by_case[(float(fast), 3.3)] = point["vref"]
        for supply, swept in top.supplies(mode, point, (3.0, 3.6)).items():
            if supply in (3.0, 3.6):
                by_case[(float(fast), supply)] = swept["vref"]
    cases = list(by_case.items())

    figure("err_mv", max(abs(v - NOMINAL) for _, v in cases) * 1e3)
    figure("untrimmed_mv", (first["vref"] - NOMINAL) * 1e3)
    figure("code", code)
    figure("mode_offset_mv", (by_case[(0.0, 3.3)] - by_case[(1.0, 3.3)]) * 1e3)
    figure("supply_mv", max(abs(by_case[(m, 3.6)] - by_case[(m, 3.0)])
                            for m in (0.0, 1.0)) * 1e3)
    figure("lsb_mv", (by_code[31] - by_code[0]) / 31 * 1e3)
    figure("range_low_mv", (by_code[0] - by_code[16]) * 1e3)
    figure("range_high_mv", (by_code[31] - by_code[16]) * 1e3)
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
