#!/usr/bin/env python3
"""Generates doc/loop.png: the loop gain of the reference in fast mode, in
low power and with fast bias and Cc_lp in, 5 pF load, at tt and ss_hot,
from the loop bench's double injection in `signoff run
signoff/trabrok.toml` (build/signoff/trabrok/spec/...).

    python3 doc/plots/loop.py [RUNS] [PNG]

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
from meas.loop import tian  # noqa: E402
from meas.raw import read  # noqa: E402


def loop_gain(folder, mode):
    v = read(folder / f"loop_{mode}_v.raw")
    i = read(folder / f"loop_{mode}_i.raw")
    gain = tian(v["v(vfb)"], v["i(vinj)"], i["v(vfb)"], i["i(vinj)"])
    return np.asarray(v.scale).real, gain


def main(runs, png):
    fig, axes = plt.subplots(2, 3, figsize=(10, 4.6), dpi=100, sharex=True)
    for column, (mode, title) in enumerate((("fast", "fast mode"),
                                            ("lp", "low-power mode"),
                                            ("tr", "fast bias, Cc_lp in"))):
        for corner in ("tt", "ss_hot"):
            folder = Path(runs) / "loop" / f"{corner}_cload_5e-12"
            f, gain = loop_gain(folder, mode)
            axes[0, column].semilogx(f, 20 * np.log10(np.abs(gain)), lw=1,
                                     label=corner)
            axes[1, column].semilogx(f, np.degrees(np.unwrap(np.angle(gain))),
                                     lw=1, label=corner)
        axes[0, column].axhline(0, color="0.6", lw=0.6)
        axes[0, column].set_title(f"{title}, 5 pF", fontsize=9)
        axes[1, column].axhline(-135, color="0.6", lw=0.6)
        axes[1, column].set_xlabel("frequency (Hz)", fontsize=8)
        for ax in axes[:, column]:
            ax.tick_params(labelsize=7)
            ax.grid(True, which="major", lw=0.3)
            ax.legend(fontsize=7)
    axes[0, 0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase (deg)", fontsize=8)
    fig.suptitle("loop gain by double injection, extracted core, schematic "
                 "second stage (signoff run, loop)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0] if args else ROOT / "build/signoff/trabrok/spec",
         args[1] if len(args) > 1 else ROOT / "doc/loop.png")
