#!/usr/bin/env python3
"""loop: return ratio at the break between VREF and the core's divider, by
double injection (voltage, then current), on plain operating points in fast
and low-power mode at the corner's temperature, code 16."""

import subprocess
import sys

from oppoint import ROOT, Conditions, PointError, Top, corner, figure, run

AC = "ac dec 40 1 1g"


def injections(tag):
    return [AC, f"write loop_{tag}_v.raw v(vfb) i(vinj)",
            "alter vinj acmag=0", "alter iinj acmag=1",
            AC, f"write loop_{tag}_i.raw v(vfb) i(vinj)"]


def main():
    temp, supply, cload = corner()
    top = Top("loop", includes=["benches/kicker.sp", "benches/loop_open.sp"],
              dut=["vinj vfb vref dc 0 ac 1", "iinj vssa vfb dc 0 ac 0",
                   "xdut vref vfb en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 "
                   "vdda vssa trabrok_open",
                   "xkick vref vssa vdda vdda vdda vssa kicker"])
    fast = Conditions(supply, 1, 16, temp, cload)
    point = top.op(fast, top.settle(fast), injections("fast"))
    low = fast.but(fast=0)
    top.op(low, top.chain([low], fast, point)[0], injections("lp"))

    for tag, mode in (("fast", "fast"), ("lp", "lp")):
        measured = subprocess.run(
            [sys.executable, "-m", "meas", "loop",
             str(top.workdir / f"loop_{tag}_v.raw"),
             str(top.workdir / f"loop_{tag}_i.raw"),
             "--tian", "v(vfb)", "i(vinj)", "--name", f"pm_{mode}_deg",
             "--freq-name", f"fu_{mode}_mhz", "--freq-scale", "1e-6",
             "--pole-name", f"pole_{mode}_hz"],
            cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(measured.stdout)
        if measured.returncode != 0:
            raise PointError(f"loop {tag}: {measured.stdout.strip()} "
                             f"{measured.stderr.strip()}")
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
