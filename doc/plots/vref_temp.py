#!/usr/bin/env python3
"""Generates doc/vref_temp.png: VREF of the real-number model over 0 to
110 C at a few trim codes, fast mode, from `make model-sweep`
(build/model/tt/sweep.txt), whose parameters the model bench fitted at tt
on the extracted core with the schematic second stage.

    python3 doc/plots/vref_temp.py [SWEEP] [PNG]

Needs matplotlib, which the checks do not use.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CODES = (0, 8, 16, 24, 31)


def main(sweep, png):
    curves = {}
    for line in Path(sweep).read_text().splitlines():
        code, celsius, volts = line.split()
        curves.setdefault(int(code), []).append((float(celsius), float(volts)))
    fig, ax = plt.subplots(figsize=(5.8, 3.4), dpi=100)
    for code in CODES:
        temps, volts = zip(*curves[code])
        ax.plot(temps, [v * 1e3 for v in volts], lw=1, label=f"code {code}")
    ax.axhline(1200, color="0.6", lw=0.6)
    ax.set_xlabel("temperature (C)", fontsize=8)
    ax.set_ylabel("VREF (mV)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    ax.set_title("model fitted at tt, fast mode, 3.3 V (make model-sweep)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0] if args else ROOT / "build/model/tt/sweep.txt",
         args[1] if len(args) > 1 else ROOT / "doc/vref_temp.png")
