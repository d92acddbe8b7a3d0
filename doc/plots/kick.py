#!/usr/bin/env python3
"""Generates doc/kick.png: VREF after the 1.2 pC kick in fast and low-power
mode, 5 pF load, at tt and ss_hot, from the kick_fast and kick_lp runs of
`signoff run signoff/trabrok.toml` (build/signoff/trabrok/spec/...).

    python3 doc/plots/kick.py [RUNS] [PNG]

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
from meas.raw import read  # noqa: E402


def trace(path):
    plot = read(path)
    t = np.asarray(plot["time"])
    v = np.asarray(plot["v(vref)"])
    k = np.asarray(plot["v(kick)"])
    t0 = t[np.argmax(k > 1.65)]
    keep = (t >= t0 - 50e-9) & (t <= t0 + 1.5e-6)
    return (t[keep] - t0) * 1e9, (v[keep] - v[-1]) * 1e3


def main(runs, png):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for ax, bench, title, span in ((axes[0], "kick_fast", "fast mode", 400),
                                   (axes[1], "kick_lp", "low-power mode", 600)):
        for corner in ("tt", "ss_hot"):
            path = Path(runs) / bench / f"{corner}_cload_5e-12" / "kick.raw"
            t, dv = trace(path)
            ax.plot(t, dv, label=corner, lw=1)
        ax.axhspan(-1.2, 1.2, color="0.85", lw=0)
        ax.set_xlim(-50, span)
        ax.set_ylim(-50, 25)
        ax.set_title(f"{title}, 5 pF", fontsize=9)
        ax.set_xlabel("time after the kick (ns)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("VREF - final (mV); band 1.2 mV", fontsize=8)
    fig.suptitle("1.2 pC kick, extracted core, schematic second stage "
                 "(signoff run, kick_fast and kick_lp)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0] if args else ROOT / "build/signoff/trabrok/spec",
         args[1] if len(args) > 1 else ROOT / "doc/kick.png")
