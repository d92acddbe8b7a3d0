#!/usr/bin/env python3
"""Types a parameter file of the model bench into the built-in set of
model/trabrok.sv, the set that the model uses without +trabrok_params.

    model_builtin.py PARAMS RUN [MODEL]

PARAMS is the model.params that the model bench wrote at tt (`make
model-fit`, then `make model-builtin`); RUN names that run and its view for
the comment above the set. MODEL defaults to model/trabrok.sv. The lines
between the two marker comments are replaced; the rest of the file is kept.
A file that lacks a code, a mode's poles, lp_offset, start or a glitch, or
holds a line that the model would not read, is refused and nothing is
written.
"""

import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
BEGIN = "  // ---- built-in set"
END = "  // ---- end of the built-in set"


class ParamsError(Exception):
    pass


def read_params(path):
    """{'vref': {code: (v25, s, k)}, 'lp_offset': x, 'pole': {mode: [...]},
    'start': x, 'glitch': {mode: (v, ns)}} from a parameter file."""
    found = {"vref": {}, "pole": {0: [], 1: []}, "glitch": {}}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        try:
            if key == "vref" and len(values) == 4:
                code = int(values[0])
                if not 0 <= code < CODES or code in found["vref"]:
                    raise ValueError
                found["vref"][code] = tuple(float(x) for x in values[1:])
            elif key == "lp_offset" and len(values) == 1 \
                    and key not in found:
                found[key] = float(values[0])
            elif key == "pole" and len(values) == 5:
                found["pole"][int(values[0])].append(
                    tuple(float(x) for x in values[1:]))
            elif key == "start" and len(values) == 1 and key not in found:
                found[key] = float(values[0])
            elif key == "glitch" and len(values) == 3:
                mode = int(values[0])
                if mode not in (0, 1) or mode in found["glitch"]:
                    raise ValueError
                found["glitch"][mode] = (float(values[1]), float(values[2]))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise ParamsError(f"{path}:{number}: cannot use {line!r}") \
                from None
    missing = [f"vref {code}" for code in range(CODES)
               if code not in found["vref"]]
    missing += [key for key in ("lp_offset", "start") if key not in found]
    missing += [f"poles of mode {mode}" for mode in (0, 1)
                if not found["pole"][mode]]
    missing += [f"glitch {mode}" for mode in (0, 1)
                if mode not in found["glitch"]]
    if missing:
        raise ParamsError(f"{path}: no {', '.join(missing)}")
    return found


def block(params, run):
    """The lines of the built-in set."""
    note = (f"{BEGIN.strip()[3:]}: typed by benches/model_builtin.py from "
            f"the model bench's parameter file at tt ({run}); not edited by "
            f"hand")
    lines = textwrap.wrap(note, 78, initial_indent="  // ",
                          subsequent_indent="  // ")
    lines.append("  task automatic defaults;")
    for code in range(CODES):
        v25, slope, curvature = params["vref"][code]
        lines.append(f"    v25[{code}] = {v25:.9g}; slope[{code}] = "
                     f"{slope:.6g}; curvature[{code}] = {curvature:.6g};")
    lines.append(f"    lp_offset = {params['lp_offset']:.6g};")
    lines.append("    poles     = '{0, 0};")
    for mode in (1, 0):
        for pole in params["pole"][mode]:
            lines.append(f"    add_pole({mode}, " +
                         ", ".join(f"{x:.9g}" for x in pole) + ");")
    lines.append(f"    start_ns  = {params['start']:.6g};")
    for mode in (1, 0):
        size, took = params["glitch"][mode]
        lines.append(f"    glitch_v[{mode}] = {size:.6g}; "
                     f"glitch_ns[{mode}] = {took:.6g};")
    lines += ["  endtask", f"{END} ----"]
    return lines


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    params_path, run = argv[1], argv[2]
    model = Path(argv[3]) if len(argv) == 4 else ROOT / "model/trabrok.sv"
    try:
        params = read_params(params_path)
    except (OSError, ParamsError) as err:
        sys.exit(f"model_builtin: {err}")
    text = model.read_text().splitlines()
    starts = [k for k, line in enumerate(text) if line.startswith(BEGIN)]
    ends = [k for k, line in enumerate(text) if line.startswith(END)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        sys.exit(f"model_builtin: {model} does not hold one marked built-in "
                 f"set")
    text[starts[0]:ends[0] + 1] = block(params, run)
    model.write_text("\n".join(text) + "\n")
    print(f"model_builtin: {model} now holds the set of {params_path}")


if __name__ == "__main__":
    main(sys.argv)
