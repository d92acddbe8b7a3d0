#!/usr/bin/env python3
"""Writes the drawn core's netlist for simulation: Magic's extraction of
trabrok_core with selft=0 on every npn13G2, as the schematic has it.

    python3 layout/selft.py build/extracted/trabrok_core.spice OUT

A layout cannot carry a simulation parameter, so Magic's netlist runs the
array with the kit's default self-heating, whose thermal node turns nan in
the first Newton steps of a hot operating point (1 uW a unit warms it by
about 10 mK). Every other line is copied as it is. Fails when the input has
no npn13G2, or when a line already sets selft.
"""

import re
import sys


def main(source, target):
    lines = open(source).read().splitlines()
    count = 0
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0][:1].lower() == "x" and any(
                w.lower() == "npn13g2" for w in words):
            if re.search(r"\bselft\s*=", line, re.I):
                sys.exit(f"selft: {source} already sets selft: {line}")
            line += " selft=0"
            count += 1
        out.append(line)
    if not count:
        sys.exit(f"selft: no npn13G2 in {source}")
    out.insert(1, f"* selft=0 added to {count} npn13G2 by layout/selft.py")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"wrote {target}: {count} npn13G2 with selft=0")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
