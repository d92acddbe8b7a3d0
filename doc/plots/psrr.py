#!/usr/bin/env python3
"""Generates doc/psrr.png: VREF's supply rejection from .ac in fast and
low-power mode, and VREF after VDDA steps up by 0.2 V in 10 ns in fast mode,
5 pF load, at tt and ss_hot, from the psrr and supply_step runs of `signoff
run signoff/trabrok.toml` (build/signoff/trabrok/spec/...).

    python3 doc/plots/psrr.py [RUNS] [PNG]

RUNS is the spec folder of that run; the plot names the run's view: the
extracted core with the schematic second stage. Needs matplotlib, which the
checks do not use.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas.psrr import rejection_db  # noqa: E402
from meas.raw import read  # noqa: E402

CORNERS = ("tt", "ss_hot")
STEP_AT = 10e-6


def step(path):
    plot = read(path)
    t = np.asarray(plot["time"])
    v = np.asarray(plot["v(vref)"])
    before = np.interp(STEP_AT - 10e-9, t, v)
    keep = (t >= STEP_AT - 0.1e-6) & (t <= STEP_AT + 1e-6)
    return (t[keep] - STEP_AT) * 1e9, (v[keep] - before) * 1e3


def main(runs, png):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        for mode, style in (("fast", "-"), ("lp", "--")):
            plot = read(Path(runs) / "psrr" / corner / f"psrr_{mode}.raw")
            f, db = rejection_db(plot.scale, plot["v(vref)"],
                                 plot["v(vdda)"])
            axes[0].semilogx(f, db, style, lw=1,
                             label=f"{corner}, {'fast' if mode == 'fast' else 'low power'}")
        t, dv = step(Path(runs) / "supply_step" / corner / "supply_step.raw")
        axes[1].plot(t, dv, lw=1, label=corner)
    axes[0].axhline(20, color="0.6", lw=0.6)
    axes[0].axvline(1e5, color="0.6", lw=0.6)
    axes[0].set_xlim(10, 1e8)
    axes[0].set_title("supply rejection, 5 pF", fontsize=9)
    axes[0].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].set_ylabel("-20 log |VREF / VDDA| (dB)", fontsize=8)
    axes[1].axhspan(-1.2, 1.2, color="0.85", lw=0)
    axes[1].set_xlim(-100, 1000)
    axes[1].set_title("VDDA +0.2 V in 10 ns, fast mode, 5 pF", fontsize=9)
    axes[1].set_xlabel("time after the step (ns)", fontsize=8)
    axes[1].set_ylabel("VREF - before (mV); band 1.2 mV", fontsize=8)
    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.grid(True, which="major", lw=0.3)
        ax.legend(fontsize=7)
    fig.suptitle("supply rejection and supply step, extracted core, schematic "
                 "second stage (signoff run, psrr and supply_step)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0] if args else ROOT / "build/signoff/trabrok/spec",
         args[1] if len(args) > 1 else ROOT / "doc/psrr.png")
