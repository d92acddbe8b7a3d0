#!/usr/bin/env python3
"""Long runs of the real-number model in Icarus, outside CI.

    model_runs.py sweep PARAMS OUT_DIR    every code over 0 to 110 C
    model_runs.py train PARAMS OUT_DIR    1,000-kick trains in both modes

PARAMS is the model.params file that the model bench writes in its run
folder. A train's period is found by bisection: the shortest period, to
5 ns, at which every kick of a 1,000-kick train is back within 1.2 mV before
the next one comes.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KICKS = 1000
RESOLUTION_NS = 5.0
TEMPERATURE = 27.0


class RunError(Exception):
    pass


def compile_bench(bench, out_dir):
    vvp = out_dir / f"{bench}.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/trabrok.sv"),
         str(ROOT / f"benches/{bench}.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"iverilog {bench}: {done.stdout}{done.stderr}")
    return vvp


def simulate(vvp, params, *plusargs):
    """One run of a compiled bench; params None runs the model on its
    built-in set."""
    given = [] if params is None else [f"+trabrok_params={params}"]
    done = subprocess.run(["vvp", "-n", str(vvp), *given, *plusargs],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise RunError(f"vvp {vvp.name} {' '.join(plusargs)}: {text}")
    return text


def sweep(params, out_dir):
    vvp = compile_bench("model_sweep", out_dir)
    out = out_dir / "sweep.txt"
    simulate(vvp, params, f"+out={out}")
    rows = [line.split() for line in out.read_text().splitlines()]
    if len(rows) != 32 * 23:
        raise RunError(f"{out}: {len(rows)} of {32 * 23} points")
    by_code = {}
    for code, celsius, volts in rows:
        by_code.setdefault(int(code), []).append(float(volts))
    for code, volts in sorted(by_code.items()):
        ppm = (max(volts) - min(volts)) / volts[5] / 110 * 1e6
        print(f"code {code:2d}: {volts[5]:.5f} V at 25 C, box {ppm:5.1f} ppm/C")
    print(f"sweep written to {out}")


def train(params, out_dir, fast):
    vvp = compile_bench("model_train", out_dir)

    def run(period, kicks=KICKS):
        text = simulate(vvp, params, f"+fast={fast}",
                        f"+temperature={TEMPERATURE:g}",
                        f"+period_ns={period:g}", f"+kicks={kicks}")
        figures = dict(re.findall(r"model_train: (\w+) = (\S+)", text))
        if "late" not in figures:
            raise RunError(f"no summary from model_train: {text}")
        return figures

    # a lone kick's recovery bounds the period from below
    single = run(20000.0 if not fast else 5000.0, kicks=1)
    low = math.floor(float(single["worst_recovery_ns"]))
    high = 2 * low
    while int(run(high)["late"]) != 0:
        low, high = high, 2 * high
        if high > 20000.0:
            raise RunError("kicks still late at a 20 us period")
    while high - low > RESOLUTION_NS:
        middle = round((low + high) / 2 / RESOLUTION_NS) * RESOLUTION_NS
        if middle in (low, high):
            break
        if int(run(middle)["late"]) == 0:
            high = middle
        else:
            low = middle
    mode = "fast" if fast else "low power"
    print(f"{mode}: a lone kick recovers in {single['worst_recovery_ns']} ns")
    for period in (high, low):
        figures = run(period)
        print(f"{mode}: period {period:g} ns, " + ", ".join(
            f"{key} {value}" for key, value in figures.items()
            if key != "period_ns"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("sweep", "train"))
    parser.add_argument("params", type=Path)
    parser.add_argument("out_dir", type=Path)
    args = parser.parse_args()
    if not args.params.is_file():
        sys.exit(f"model_runs: no parameter file {args.params}; run the "
                 f"model bench first")
    args.out_dir.mkdir(parents=True, exist_ok=True)
    try:
        if args.what == "sweep":
            sweep(args.params.resolve(), args.out_dir)
        else:
            for fast in (1, 0):
                train(args.params.resolve(), args.out_dir, fast)
    except RunError as err:
        sys.exit(f"model_runs: {err}")


if __name__ == "__main__":
    main()
