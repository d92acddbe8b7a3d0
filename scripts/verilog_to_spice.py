#!/usr/bin/env python3
"""Type out a Yosys gate netlist as a SPICE subcircuit of kit stdcells.

Pin order comes from the kit's stdcell SPICE .subckt lines, pin directions
from its Liberty. Power pins VDD and VSS go to the supply ports. A bus port
becomes one subcircuit port a bit, named NAME_INDEX, in its declared order.
The kit's subcircuits are not included: the simulator setup supplies them.
"""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    """Cell name -> pin list, from .subckt lines (with + continuations)."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    return pins


def read_liberty_directions(path):
    """Cell name -> {pin: direction}, from a Liberty file."""
    text = Path(path).read_text()
    dirs = {}
    cell = None
    pin = None
    for m in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)'
                         r'|\bdirection\s*:\s*"?(\w+)"?', text):
        if m.group(1):
            cell = m.group(1)
            dirs[cell] = {}
        elif m.group(2):
            pin = m.group(2)
        elif cell and pin:
            dirs[cell][pin] = m.group(3)
    return dirs


TOKEN = re.compile(r"""
    (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attr>\(\*.*?\*\))
  | (?P<esc>\\\S+)
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<sym>[()\[\]{};:,.=#])
  | (?P<space>\s+)
""", re.S | re.X)


def tokenize(text):
    pos = 0
    out = []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"cannot read Verilog near: {text[pos:pos + 40]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind in ("comment", "attr", "space"):
            continue
        value = m.group(kind)
        if kind == "esc":
            value = value[1:]
            kind = "id"
        out.append((kind, value))
    return out


class Parser:
    def __init__(self, tokens):
        self.t = tokens
        self.i = 0

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else (None, None)

    def take(self, value=None):
        tok = self.peek()
        if tok[0] is None:
            raise NetlistError("unexpected end of netlist")
        if value is not None and tok[1] != value:
            raise NetlistError(f"expected {value!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def until(self, value):
        while self.peek()[1] != value:
            self.take()
        self.take(value)


def parse_module(text, top):
    """Return ports (in order), widths, instances and assigns of module top."""
    p = Parser(tokenize(text))
    while True:
        kind, value = p.peek()
        if kind is None:
            raise NetlistError(f"module {top} not found")
        p.take()
        if value == "module" and p.peek()[1] == top:
            break
    p.take(top)
    ports = []
    p.take("(")
    while p.peek()[1] != ")":
        kind, value = p.take()
        if kind == "id":
            ports.append(value)
    p.take(")")
    p.take(";")

    widths = {}
    directions = {}
    instances = []
    assigns = []
    while True:
        kind, value = p.take()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire", "reg"):
            rng = None
            if p.peek()[1] == "[":
                p.take("[")
                msb = int(p.take()[1])
                p.take(":")
                lsb = int(p.take()[1])
                p.take("]")
                rng = (msb, lsb)
            while True:
                name = p.take()[1]
                widths[name] = rng
                if value != "wire" and value != "reg":
                    directions[name] = value
                sep = p.take()[1]
                if sep == ";":
                    break
        elif value == "assign":
            lhs = parse_expr(p)
            p.take("=")
            rhs = parse_expr(p)
            p.take(";")
            assigns.append((lhs, rhs))
        elif kind == "id":
            cell = value
            if p.peek()[1] == "#":
                raise NetlistError(f"parameters on {cell} are not supported")
            name = p.take()[1]
            p.take("(")
            conns = {}
            while p.peek()[1] != ")":
                p.take(".")
                pin = p.take()[1]
                p.take("(")
                conns[pin] = None if p.peek()[1] == ")" else parse_expr(p)
                p.take(")")
                if p.peek()[1] == ",":
                    p.take(",")
            p.take(")")
            p.take(";")
            instances.append((cell, name, conns))
        else:
            raise NetlistError(f"unexpected {value!r} in module {top}")
    return ports, widths, directions, instances, assigns


def parse_expr(p):
    """An expression as a list of parts: ('bit', name, index|None), ('const', text), ('cat', [..])."""
    kind, value = p.peek()
    if value == "{":
        p.take("{")
        parts = [parse_expr(p)]
        while p.peek()[1] == ",":
            p.take(",")
            parts.append(parse_expr(p))
        p.take("}")
        return ("cat", parts)
    if kind == "const":
        p.take()
        return ("const", value)
    if kind == "id":
        p.take()
        if p.peek()[1] == "[":
            p.take("[")
            hi = int(p.take()[1])
            lo = hi
            if p.peek()[1] == ":":
                p.take(":")
                lo = int(p.take()[1])
            p.take("]")
            return ("sel", value, hi, lo)
        return ("sel", value, None, None)
    raise NetlistError(f"cannot read expression at {value!r}")


def expr_bits(expr, widths):
    """Expand an expression into bit names, msb first."""
    if expr[0] == "cat":
        return [b for part in expr[1] for b in expr_bits(part, widths)]
    if expr[0] == "const":
        raise NetlistError(f"constant {expr[1]} left in the netlist: map it with hilomap")
    _, name, hi, lo = expr
    if name not in widths:
        raise NetlistError(f"undeclared net {name}")
    rng = widths[name]
    if hi is None:
        if rng is None:
            return [name]
        hi, lo = rng
    elif rng is None:
        raise NetlistError(f"index on scalar net {name}")
    step = -1 if hi >= lo else 1
    return [f"{name}[{k}]" for k in range(hi, lo + step, step)]


class Nets:
    """Union-find over bit names; assigns join nets."""

    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def legal(name):
    """Verilog name with its index and odd characters as underscores, lower case."""
    s = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", s).lower()


def spice_name(bit):
    """A legal, readable SPICE node name for a Verilog bit name."""
    s = legal(bit)
    return s if s[0].isalpha() else "n" + s


def convert(verilog, top, subckt_pins, lib_dirs, power, ground):
    ports, widths, directions, instances, assigns = parse_module(verilog, top)
    for port in ports:
        if port not in widths:
            raise NetlistError(f"port {port} has no declaration")

    # a bus port becomes one subcircuit port a bit, msb first as declared
    port_bits = [bit for port in ports for bit in expr_bits(("sel", port, None, None), widths)]

    nets = Nets()
    for lhs, rhs in assigns:
        lb, rb = expr_bits(lhs, widths), expr_bits(rhs, widths)
        if len(lb) != len(rb):
            raise NetlistError("assign of unequal widths")
        for a, b in zip(lb, rb):
            nets.join(a, b)

    # name each net class: a port wins, else the shortest member name
    members = {}
    for bit in list(nets.parent):
        members.setdefault(nets.find(bit), []).append(bit)
    name_of = {}
    taken = {power.lower(): "supply", ground.lower(): "supply", "0": "ground", "gnd": "ground"}
    spice_ports = []
    for bit in port_bits:
        root = nets.find(bit)
        if root in name_of:
            raise NetlistError(f"ports {name_of[root]} and {bit} are one net: "
                               "a SPICE subcircuit cannot alias two ports")
        name = bit if "[" not in bit else spice_name(bit)
        key = name.lower()
        if key in taken:
            raise NetlistError(f"port {bit} clashes with {taken[key]}")
        name_of[root] = name
        taken[key] = f"port {bit}"
        spice_ports.append(name)

    def node(bit):
        root = nets.find(bit)
        if root not in name_of:
            group = sorted(members.get(root, [bit]), key=lambda b: (len(b), b))
            base = spice_name(group[0])
            name, k = base, 1
            while name.lower() in taken:
                name, k = f"{base}_{k}", k + 1
            taken[name.lower()] = bit
            name_of[root] = name
        return name_of[root]

    lines = []
    inst_names = set()
    counts = {}
    for cell, inst, conns in instances:
        if cell not in subckt_pins:
            raise NetlistError(f"cell {cell} ({inst}) is not in the kit's SPICE")
        cell_dirs = lib_dirs.get(cell, {})
        xname = "x" + legal(inst)
        if xname in inst_names:
            raise NetlistError(f"instance name {xname} repeats")
        inst_names.add(xname)
        unknown = set(conns) - set(subckt_pins[cell])
        if unknown:
            raise NetlistError(f"{inst}: pins {sorted(unknown)} not on {cell}")
        words = [xname]
        for pin in subckt_pins[cell]:
            if pin == "VDD":
                words.append(power)
            elif pin == "VSS":
                words.append(ground)
            elif conns.get(pin) is not None:
                bits = expr_bits(conns[pin], widths)
                if len(bits) != 1:
                    raise NetlistError(f"{inst}.{pin} is {len(bits)} bits wide")
                words.append(node(bits[0]))
            elif cell_dirs.get(pin) == "output":
                dummy = f"nc_{xname[1:]}_{pin.lower()}"
                if dummy in taken:
                    raise NetlistError(f"dummy net {dummy} clashes")
                taken[dummy] = "dummy"
                words.append(dummy)
            else:
                raise NetlistError(f"{inst}: input pin {pin} of {cell} is unconnected")
        words.append(cell)
        lines.append(" ".join(words))
        counts[cell] = counts.get(cell, 0) + 1

    return spice_ports, lines, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog", help="gate netlist from yosys write_verilog -noattr")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--spice", required=True, help="kit stdcell SPICE, for pin order")
    ap.add_argument("--liberty", required=True, help="kit Liberty, for pin directions")
    ap.add_argument("--power", default="vddl")
    ap.add_argument("--ground", default="vss")
    args = ap.parse_args(argv)

    src = Path(args.verilog)
    try:
        ports, lines, counts = convert(src.read_text(), args.top,
                                       read_subckt_pins(args.spice),
                                       read_liberty_directions(args.liberty),
                                       args.power, args.ground)
    except NetlistError as err:
        print(f"verilog_to_spice: {err}", file=sys.stderr)
        return 1

    total = sum(counts.values())
    out = [f"* generated by scripts/verilog_to_spice.py from {src.as_posix()}; do not edit",
           f"* {total} kit stdcells: " + ", ".join(f"{n} {c}" for c, n in sorted(counts.items())),
           f".subckt {args.top} " + " ".join(ports + [args.power, args.ground])]
    out += lines
    out += [f".ends {args.top}", ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(out))
    print(f"verilog_to_spice: {args.output}: {total} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
