#!/usr/bin/env python3
"""trim: the code nearest 1.200 V in fast mode at 25 C and 3.3 V, then that
code over 3.0 to 3.6 V in both modes at 25 C, on plain operating points."""

import sys

from oppoint import NOMINAL, Conditions, PointError, Top, figure, trim


def main():
    top = Top("trim")
    start = Conditions(3.3, 1, 16, 25.0)
    first = top.op(start, top.settle(start))
    code, solution, by_code = trim(top, start, first)

    # that code over the supply range, fast then low power
    fast_start = start.but(code=code)
    supplies = [round(3.0 + 0.1 * k, 3) for k in range(7)]
    states = [start.but(code=code, fast=mode, supply=supply)
              for mode in (1, 0) for supply in supplies]
    cases = [(state, point["vref"])
             for state, point in zip(states,
                                        top.chain(states, fast_start, solution))]
    at = {(p.fast, round(p.supply, 3)): v for p, v in cases}

    figure("err_mv", max(abs(v - NOMINAL) for _, v in cases) * 1e3)
    figure("untrimmed_mv", (first["vref"] - NOMINAL) * 1e3)
    figure("code", code)
    figure("mode_offset_mv", (at[(0.0, 3.3)] - at[(1.0, 3.3)]) * 1e3)
    figure("supply_mv", max(abs(at[(m, 3.6)] - at[(m, 3.0)])
                            for m in (0.0, 1.0)) * 1e3)
    figure("lsb_mv", (by_code[31] - by_code[0]) / 31 * 1e3)
    figure("range_low_mv", (by_code[0] - by_code[16]) * 1e3)
    figure("range_high_mv", (by_code[31] - by_code[16]) * 1e3)
    figure("runs", top.runs)


if __name__ == "__main__":
    try:
        main()
    except PointError as err:
        print(f"Error: {err}", file=sys.stderr)
        sys.exit(1)
