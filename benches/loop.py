#!/usr/bin/env python3
"""loop: return ratio at the break between VREF and the core's divider, by
double injection (voltage, then current), at code 16 and the corner's
temperature and supply, in three states: fast mode, low power, and the
transition state (fast bias with Cc_lp still in). Each state is a plain
operating point from a transient of its own; each prints its phase margin,
unity-gain frequency, gain margin and first pole."""

import subprocess
import sys

from oppoint import ROOT, Conditions, PointError, Top, corner, figure, run

# to 10 GHz, so that the phase crosses -180 deg within the sweep
AC = "ac dec 40 1 10g"

# tag: pin settings beside code 16; ccs follows bf unless given
STATES = {"fast": dict(fast=1),
          "lp": dict(fast=0),
          "tr": dict(fast=1, ccs=0)}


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
    base = Conditions(supply, 1, 16, temp, cload)
    for tag, pins in STATES.items():
        state = base.but(**pins)
        top.op(state, top.settle(state), injections(tag))

    for tag in STATES:
        measured = subprocess.run(
            [sys.executable, "-m", "meas", "loop",
             str(top.workdir / f"loop_{tag}_v.raw"),
             str(top.workdir / f"loop_{tag}_i.raw"),
             "--tian", "v(vfb)", "i(vinj)", "--name", f"pm_{tag}_deg",
             "--freq-name", f"fu_{tag}_mhz", "--freq-scale", "1e-6",
             "--gm-name", f"gm_{tag}_db", "--pole-name", f"pole_{tag}_hz"],
            cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(measured.stdout)
        if measured.returncode != 0:
            raise PointError(f"loop {tag}: {measured.stdout.strip()} "
                             f"{measured.stderr.strip()}")
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
