#!/usr/bin/env python3
"""startup: the analog top from all-zero in four cases, 5 pF on VREF.

    a  VDDA and EN ramp together in 1 us, low power
    b  VDDA and EN ramp together in 100 us, low power
    c  VDDA up in 1 us with EN low, EN rises at 5 us, low power
    d  as c, with fast mode from the same edge

Each case is a deck of its own, run as its own ngspice process, and stops
when its VREF has had time to settle and hold: the 100 us ramp needs 160 us,
the others 30 us. Each case prints t_start_us, the time from its last edge to
VREF within 1.2 mV of its final value (held 5 us), which must lie within
1.160 to 1.240 V; the row takes the worst. On the 100 us ramp the core can
settle before the ramp ends, which counts as 0 us. It also prints peak_v, the
highest VREF of the four cases, for the start-up peak row, and vce_max_v, the
highest collector-emitter voltage of the core's npn devices (Q1, Q2 and the
PTAT leg's Q3) over the four cases, for the VCE row. Any ngspice error, a
missing figure or a VREF outside that range fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# collector and emitter of Q1, Q2 and the ptat leg's Q3; c1 and c2 are ports
# of trabrok_core, so they carry trabrok_analog's names
NPN = [("xdut.c1", "xdut.xcore.e1"), ("xdut.c2", "xdut.xcore.e2"),
       ("xdut.xcore.c3", "xdut.xcore.e3")]
NPN_NODES = [node for pair in NPN for node in pair]


def pin(name, node, wave):
    """A control pin from a source through 1 kohm, as the IP's pins see it."""
    return [f"v{name} s{name} 0 {wave}", f"r{name} s{name} {node} 1k"]


def cases(vdd):
    up1 = f"pwl(0 0 1u {vdd})"
    late = f"pwl(0 0 5u 0 5.001u {vdd})"
    drop = f"pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)"
    # name: (sources, en enb bf bfb ccs pins of trabrok_analog, edge, stop)
    return {
        "a": ([f"vdda vdda 0 {up1}"] + pin("en", "en", up1),
              "en vssa vssa vdda vssa", 1e-6, 30e-6),
        "b": ([f"vdda vdda 0 pwl(0 0 100u {vdd})"]
              + pin("en", "en", f"pwl(0 0 100u {vdd})"),
              "en vssa vssa vdda vssa", 100e-6, 160e-6),
        "c": ([f"vdda vdda 0 {up1}"] + pin("en", "en", late)
              + pin("enb", "enb", drop),
              "en enb vssa vdda vssa", 5e-6, 30e-6),
        "d": ([f"vdda vdda 0 {up1}"] + pin("en", "en", late)
              + pin("enb", "enb", drop) + pin("bfb", "bfb", drop)
              + pin("bf", "bf", late) + pin("cs", "ccs", late),
              "en enb bf bfb ccs", 5e-6, 30e-6),
    }


def deck(name, sources, pins, stop, header, netlist):
    lines = [f"startup case {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/ip/trabrok_analog.sp",
             "vss vssa 0 0"]
    lines += sources
    # trim pins high (code 16 as the level shifters leave it: tb4 low)
    lines += [f"xdut vref {pins} vssa vdda vdda vdda vdda vdda vssa "
              "trabrok_analog",
              "cl vref vssa 5p",
              ".options reltol=1e-4 method=gear klu",
              f".tran 10n {stop:.6g}",
              ".control",
              "set num_threads=1",
              "save v(vref) " + " ".join(f"v({node})" for node in NPN_NODES),
              "run",
              "meas tran peak max v(vref)",
              "print peak"]
    for index, (collector, emitter) in enumerate(NPN, 1):
        lines += [f"let vce{index} = v({collector}) - v({emitter})",
                  f"meas tran vce{index}_max max vce{index}",
                  f"print vce{index}_max"]
    lines += [f"write case_{name}.raw v(vref)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = {}
    plan = cases(vdd)
    for name, (sources, pins, _, stop) in plan.items():
        path = work / f"case_{name}.sp"
        path.write_text(deck(name, sources, pins, stop, header, netlist))
        log = open(work / f"case_{name}.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", path.name], cwd=work,
                                       stdout=log, stderr=subprocess.STDOUT),
                      log)
    failed = []
    peaks = []
    vces = []
    for name, (proc, log) in runs.items():
        code = proc.wait()
        log.close()
        text = (work / f"case_{name}.log").read_text()
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*error|.*\bfailed\b|.*timestep too small",
                              line, re.I)]
        peak = re.search(r"^peak\s*=\s*(\S+)", text, re.M)
        vce = [re.search(rf"^vce{index}_max\s*=\s*(\S+)", text, re.M)
               for index in range(1, len(NPN) + 1)]
        if code != 0 or errors or not peak or not all(vce):
            failed.append(f"case {name}: ngspice exit {code}"
                          + (f", {errors[0].strip()}" if errors else "")
                          + ("" if peak else ", no peak")
                          + ("" if all(vce) else ", no vce"))
            continue
        peaks.append(float(peak.group(1)))
        vces += [float(match.group(1)) for match in vce]
    if failed:
        sys.exit("startup: " + "; ".join(failed))

    for name, (_, _, edge, _) in plan.items():
        # the slow ramp's start-up can end before the ramp does: 0 us
        settled = ["--settled"] if name == "b" else []
        done = subprocess.run(
            [sys.executable, "-m", "meas", "settle", str(work / f"case_{name}.raw"),
             "--signal", "v(vref)", "--edge-time", f"{edge:g}", "--final",
             "--band", "1.2e-3", "--hold", "5e-6", "--expect", "1.16", "1.24",
             "--name", "t_start_us", "--scale", "1e6"] + settled,
            cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode != 0:
            sys.exit(f"startup: case {name}: settle measurement failed")
    print(f"peak_v = {max(peaks):.6g}")
    print(f"vce_max_v = {max(vces):.6g}")


if __name__ == "__main__":
    main()
