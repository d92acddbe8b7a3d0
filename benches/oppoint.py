"""Plain operating points of the analog top, for the trim, drift, loop and
model benches.

A fresh `op` of the analog top needs nodesets near its working point. Each
mode (fast, low power, or fast bias with Cc_lp still in) settles in a
transient of its own from zero through the start-up, and its last point gives
the nodesets of a plain `op` in that mode: every net of the project's own
subcircuits that a transistor touches and that a DC path joins to a supply, a
pin or VREF at that point's voltages. Never a net that only resistors join (a
resistor string's taps follow from its ends), one that only capacitors hold
(pieces of extracted metal), or one that the mode leaves open between
switches that are off.

Each npn13G2 starts the op with its junctions at zero (SPICE's off, a
starting guess that leaves the solution as it is), not from the junction
voltages that ngspice's VBIC takes by default. From that default start, with
hbt_wcs between about 106 and 125 C, the quasi-saturation branch of the kit's
npn13G2 locks Newton into a two-cycle, even for one device with every
terminal on a source; gmin and source stepping from the failed iterate then
end in nan, and from a fresh start they lose the core's working state.

Other codes are plain ops in one run, from the nodesets of the nearest code
solved. Other supplies and temperatures are dc sweeps, each point from the
one before, with every control pin a share of VDDA. A mode never changes
within a run. ngspice's fallback to a transient operating point voids a run,
as does any error, a sweep cut short, or a point where the core does not
conduct.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.raw import RawError, read  # noqa: E402

NOMINAL = 1.2
TRIM_BITS = 5
CODES = 2 ** TRIM_BITS

# kit cells by how they conduct at DC: capacitors not at all, resistors
# between their first two terminals, bipolars (with the VBIC device inside,
# which starts the op off) among collector, base and emitter, MOS (d g s b)
# between drain and source while on
CAPACITOR_CELLS = ("cap_cmim", "cap_rfcmim")
RESISTOR_CELLS = ("rppd", "rsil", "rhigh")
BIPOLAR_CELLS = {"npn13g2": "qnpn13g2"}
NMOS_CELLS = ("sg13_hv_nmos", "sg13_lv_nmos")
PMOS_CELLS = ("sg13_hv_pmos", "sg13_lv_pmos")
# a MOS conducts with more than this between its gate and the lower (NMOS)
# or higher (PMOS) end of its channel: a switch's gate sits at a rail, a
# device that carries current in weak inversion has 0.4 V or more
ON_VOLTS = 0.3
# a resistor this large (extraction's tie of a floating piece) holds nothing
OPEN_OHMS = 1e12

# step limits of the settling transient, tried in turn where one stalls
SETTLE_STEPS = (50e-9, 20e-9, 10e-9)

# steps of the dc sweeps that move supply and temperature
SUPPLY_STEP = 0.05

# nets printed at each point besides the nodeset nets
PRINTED_NETS = ("xdut.xcore.t4 xdut.xcore.t3 xdut.xcore.t2 xdut.xcore.t1 "
                "xdut.xcore.t0").split()

# nets that every solution must hold: Top.check reads them
CHECKED_NETS = ("vref", "xdut.run", "xdut.xcore.e1")


class PointError(Exception):
    """A simulation that failed or left the core outside its working state."""


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise PointError(f"{name} is not set; run this bench through signoff")
    return value


class Conditions:
    """What one point sets: supply, mode, trim code, temperature, load.

    fast drives bf (the fast bias), ccs the small Miller capacitor's request,
    which follows fast unless given: fast = 1 with ccs = 0 is the transition
    state, fast bias with Cc_lp still in."""

    def __init__(self, supply, fast, code, temp, cload=0.0, ccs=None):
        if not 0 <= code < CODES:
            raise PointError(f"trim code {code} out of range")
        self.supply = float(supply)
        self.fast = float(fast)
        self.ccs = self.fast if ccs is None else float(ccs)
        self.code = int(code)
        self.temp = float(temp)
        self.cload = float(cload)

    def but(self, **changes):
        """A copy with some settings changed; a new fast takes ccs with it
        unless ccs is given too."""
        values = dict(supply=self.supply, fast=self.fast, code=self.code,
                      temp=self.temp, cload=self.cload, ccs=self.ccs)
        if "fast" in changes and "ccs" not in changes:
            values["ccs"] = None
        values.update(changes)
        return Conditions(**values)

    @property
    def mode(self):
        return {(1.0, 1.0): "fast", (0.0, 0.0): "low power",
                (1.0, 0.0): "transition"}.get(
                    (self.fast, self.ccs),
                    f"bf {self.fast:.2f} ccs {self.ccs:.2f}")

    def pins(self):
        """Control pin levels as shares of VDDA; a trim switch closes while
        its bit is low."""
        levels = {"en": 1.0, "enb": 0.0, "bf": self.fast,
                  "bfb": 1.0 - self.fast, "ccs": self.ccs}
        for bit in range(TRIM_BITS):
            levels[f"tb{bit}"] = float(1 - ((self.code >> bit) & 1))
        return levels

    def __str__(self):
        return (f"{self.supply:.2f} V, {self.mode}, code {self.code}, "
                f"{self.temp:g} C")


# netlists: the project's own subcircuits and the nets that they drive

def _spice_number(text):
    found = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                     text.lower())
    if not found:
        raise PointError(f"{text!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, None: 1.0}
    return float(found.group(1)) * scale[found.group(2)]


def _cards(path):
    """A SPICE file's lines, continuations joined, comments dropped, in
    lower case as ngspice reads names."""
    cards = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise PointError(f"{path}: continuation before any line")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [card.lower() for card in cards]


def _element(card, where):
    """(name, nodes, cell or None, value or None) of one card."""
    tokens = card.split()
    name, kind = tokens[0], tokens[0][0]
    if kind == "x":
        stop = next((k for k, t in enumerate(tokens[1:]) if "=" in t),
                    len(tokens) - 1)
        plain = tokens[1:1 + stop]
        if not plain:
            raise PointError(f"{where}: {name} has no subcircuit")
        return name, plain[:-1], plain[-1], None
    if kind in "crlvibeg":
        count = 4 if kind in "eg" else 2
        if len(tokens) < count + 1:
            raise PointError(f"{where}: {name} has too few nodes")
        value = tokens[count + 1] if len(tokens) > count + 1 else None
        return name, tokens[1:1 + count], None, value
    if kind == "m":
        return name, tokens[1:5], tokens[5] if len(tokens) > 5 else None, \
            None
    raise PointError(f"{where}: element {name} of a kind this parser does "
                     f"not read")


def subcircuits(paths):
    """{name: (ports, [element, ...])} of every .subckt in the files."""
    cells = {}
    for path in paths:
        current = None
        for card in _cards(path):
            if card.startswith(".subckt"):
                tokens = card.split()
                ports = [t for t in tokens[2:] if "=" not in t]
                current = (tokens[1], ports, [])
                cells[tokens[1]] = current[1:]
            elif card.startswith(".ends"):
                current = None
            elif card.startswith("."):
                continue
            elif current is not None:
                current[2].append(_element(card, f"{path} ({current[0]})"))
    return cells


def placed_elements(cells, dut):
    """Every element below the bench's instances of the project's own
    subcircuits, with hierarchical node names: [(path, nodes, cell or
    None, value or None), ...]."""
    found = []

    def walk(prefix, cell, ports):
        formal, elements = cells[cell]
        mapping = dict(zip(formal, ports))
        for name, nodes, sub, value in elements:
            full = [mapping.get(n, n if n == "0" else f"{prefix}.{n}")
                    for n in nodes]
            if sub in cells:
                if len(full) != len(cells[sub][0]):
                    raise PointError(f"{prefix}.{name}: {len(full)} nodes "
                                     f"on {sub}, which has "
                                     f"{len(cells[sub][0])} ports")
                walk(f"{prefix}.{name}", sub, full)
            else:
                found.append((f"{prefix}.{name}", full, sub, value))

    for card in dut:
        name, nodes, cell, _ = _element(card.lower(), "bench")
        if cell in cells:
            walk(name, cell, nodes)
    return found


def _links(element, levels):
    """Groups of nodes that one element joins at DC, at the node voltages
    in levels (a MOS whose gate or ends have no level counts as on)."""
    path, nodes, cell, value = element
    kind = path.split(".")[-1][0]
    if cell is None:
        if kind == "c":
            return []
        if kind == "r" and value and "=" not in value:
            if _spice_number(value) >= OPEN_OHMS:
                return []
        return [nodes[:2]]
    if cell in CAPACITOR_CELLS:
        return []
    if cell in RESISTOR_CELLS:
        return [nodes[:2]]
    if cell in BIPOLAR_CELLS:
        return [nodes[:3]]
    if cell in NMOS_CELLS or cell in PMOS_CELLS:
        drain, gate, source = nodes[:3]
        try:
            ends = (levels[drain], levels[source])
            if cell in NMOS_CELLS:
                on = levels[gate] - min(ends) > ON_VOLTS
            else:
                on = max(ends) - levels[gate] > ON_VOLTS
        except KeyError:
            on = True
        return [[drain, source]] if on else []
    raise PointError(f"{path}: kit cell {cell} has no entry in oppoint.py's "
                     f"tables of how cells conduct")


class Top:
    """The analog top in its bench, and the runs of one sample.

    Every run of a sample holds the same devices, so the kit's mismatch draws
    are the same; only the bench's sources and the analyses differ.
    """

    def __init__(self, name, dut=None, includes=()):
        self.header = _environment("SIGNOFF_HEADER")
        self.netlist = _environment("SIGNOFF_NETLIST")
        self.workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.dut = list(dut or [
            "xdut vref en enb bf bfb ccs tb4 tb3 tb2 tb1 tb0 vdda vssa "
            "trabrok_analog"])
        self.includes = list(includes)
        self.runs = 0
        files = ([self.netlist, ROOT / "ip" / "trabrok_analog.sp"] +
                 [ROOT / path for path in self.includes])
        self.elements = placed_elements(subcircuits(files), self.dut)
        self.bipolars = [f"q.{path}.{BIPOLAR_CELLS[cell]}"
                         for path, _, cell, _ in self.elements
                         if cell in BIPOLAR_CELLS]
        # hierarchical nets with a DC path at some bias, and VREF; those
        # that a transistor or a source touches take nodesets
        joined, touched = set(), set()
        for element in self.elements:
            for group in _links(element, {}):
                joined.update(group)
            if element[2] not in CAPACITOR_CELLS + RESISTOR_CELLS and (
                    element[2] is not None or
                    element[0].split(".")[-1][0] not in "crl"):
                touched.update(element[1])
        self.nets = sorted(net for net in joined
                           if "." in net or net == "vref")
        self.touched = touched & set(self.nets)
        for net in CHECKED_NETS:
            if net not in self.nets:
                raise PointError(f"{net} is not a net of the bench")

    def floating(self, c, solution):
        """The nets that no DC path joins to a net of the bench (a supply,
        a pin, VREF) at c's pin levels and the solution's voltages: nets
        left open between switches that are off."""
        levels = dict(solution)
        levels.update({pin: share * c.supply
                       for pin, share in c.pins().items()})
        levels.update({"vdda": c.supply, "vssa": 0.0, "0": 0.0})
        parent = {}

        def root(net):
            while parent.setdefault(net, net) != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for element in self.elements:
            for group in _links(element, levels):
                for net in group[1:]:
                    parent[root(net)] = root(group[0])
        anchored = {root(net) for net in parent if "." not in net}
        return {net for net in self.nets if root(net) not in anchored}

    def nodeset_nets(self, c, solution):
        """The nets that a point in c's mode takes nodesets of, given a
        solution in that mode."""
        skip = self.floating(c, solution)
        return [net for net in self.nets
                if net in self.touched and net not in skip]

    # decks

    def _deck(self, c, sources, nodesets, control, bounded=True):
        lines = [f"{self.name}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {ROOT}/ip/trabrok_analog.sp"]
        lines += [f".include {ROOT / path}" for path in self.includes]
        lines += ["vss vssa 0 0"]
        lines += sources
        lines += self.dut
        lines += [f"cl vref vssa {c.cload:.6g}"]
        wanted = self.nodeset_nets(c, nodesets) if nodesets else []
        missing = [node for node in wanted if node not in nodesets]
        if missing:
            raise PointError(f"the solution that gives the nodesets lacks "
                             f"{', '.join(missing)}")
        lines += [f".nodeset v({node})={nodesets[node]:.6f}"
                  for node in wanted]
        lines += [".options reltol=1e-4 method=gear",
                  ".control",
                  "set num_threads=1",
                  f"option temp={c.temp:g}"]
        if bounded:
            # a plain Newton solve from the nodesets, with every npn13G2
            # starting off; classic gmin and source stepping, ten steps each,
            # where it fails; no transient operating point
            lines.append("optran 1 10 10 0 10u 0")
            lines += [f"alter @{q}[off]=1" for q in self.bipolars]
        lines += control
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def _fixed(self, c, ramp=False):
        """Supply, and each control pin through 1 kohm from a share of VDDA,
        so that a sweep of VDDA moves the pins with it."""
        level = (f"pwl(0 1e-6 1u {c.supply:.6g})" if ramp
                 else f"{c.supply:.6g}")
        # VDDA's ramp starts at 1 uV: with every source at exactly 0 V the
        # first operating point of some mismatch samples is singular
        lines = [f"vdda vdda 0 {level}"]
        for pin, share in c.pins().items():
            lines.append(f"e{pin} s{pin} 0 vdda 0 {share:.6g}")
            lines.append(f"r{pin} s{pin} {pin} 1k")
        return lines

    @staticmethod
    def _alter(c):
        """Control lines that move the pins to c's code, at its mode."""
        return [f"alter e{pin} gain={share:.6g}"
                for pin, share in c.pins().items()]

    # runs

    def _run(self, deck, tag):
        self.runs += 1
        stem = self.workdir / f"{self.name}_{self.runs:03d}_{tag}"
        path = stem.with_suffix(".sp")
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        stem.with_suffix(".log").write_text(log)
        if done.returncode != 0:
            raise PointError(f"{path.name}: ngspice exited with "
                             f"{done.returncode}")
        if re.search(r"transient op", log, re.I):
            raise PointError(f"{path.name}: ngspice fell back to a transient "
                             f"operating point")
        for line in log.splitlines():
            if re.search(r"\bnan\b", line, re.I):
                raise PointError(f"{path.name}: {line.strip()}")
            if not re.match(r"\s*error|.*\bfailed\b", line, re.I):
                continue
            # stepping that fails on the way to a converged op is no fault
            if re.search(r"(gmin|source) stepping failed", line, re.I):
                continue
            raise PointError(f"{path.name}: {line.strip()}")
        return log

    def _raw(self, tag):
        raw = self.workdir / f"{self.name}_{tag}.raw"
        raw.unlink(missing_ok=True)
        return raw

    def _listed(self, verb, per_line=16):
        """Control lines that save or print every net and VDDA's current."""
        names = [f"v({net})" for net in self.nets + [
            n for n in PRINTED_NETS if n not in self.nets]] + ["i(vdda)"]
        return [f"{verb} " + " ".join(names[k:k + per_line])
                for k in range(0, len(names), per_line)]

    @staticmethod
    def _points(raw):
        """Scale values and node voltages at each point of a raw file."""
        try:
            plot = read(raw)
        except RawError as err:
            raise PointError(str(err)) from None
        points = [{} for _ in plot.scale]
        for name in plot.names[1:]:
            low = name.lower()
            key = low[2:-1] if low.startswith("v(") else low
            for point, value in zip(points, plot[name]):
                point[key] = float(value.real)
        return [float(x.real) for x in plot.scale], points

    def settle(self, c, stop=8e-6):
        """A transient from zero through the start-up in c's mode; its last
        point. The start-up settles within 3 us at every corner, so 8 us
        leaves room for a slow mismatch sample.

        A stall ("timestep too small") depends on the step history, so a run
        that fails is tried again with a shorter step limit, twice at most."""
        raw = self.transient(c, self._fixed(c, ramp=True),
                             self._listed("save"), stop, "settle",
                             start=stop - 0.1e-6)
        point = self._points(raw)[1][-1]
        self.check(point, c, "settled transient")
        return point

    def transient(self, c, sources, saves, stop, tag, step=None, start=0.0,
                  limits=SETTLE_STEPS):
        """A transient from zero with the given sources, saving what the
        save lines name from start on; each step limit in turn where a run
        stalls. step is the printing step, the limit where not given.

        Returns the path of its raw file."""
        raw = self._raw(tag)
        for limit in limits:
            control = list(saves) + [
                f"tran {step or limit:.6g} {stop:.6g} {start:.6g} "
                f"{limit:.6g}",
                f"write {raw.name}"]
            try:
                self._run(self._deck(c, sources, {}, control, bounded=False),
                          tag)
                break
            except PointError:
                if limit == limits[-1]:
                    raise
        return raw

    def op(self, c, nodesets, analyses=()):
        """A plain op from nodesets taken in c's mode, then any further
        analyses in one run.

        Returns the voltage of every net at the operating point."""
        control = ["op"] + self._listed("print") + list(analyses)
        log = self._run(self._deck(c, self._fixed(c), nodesets, control),
                        "op")
        point = _values(log)
        self.check(point, c, "operating point")
        return point

    def chain(self, states, origin, solution):
        """Plain ops at each state, all in one run from the nodesets of the
        solution at origin; the states differ from origin in their code
        alone. Where that run fails, each state in a run of its own from
        the one before it.

        Returns the solution at each state."""
        for state in states:
            if (state.supply, state.fast, state.ccs, state.temp) != (
                    origin.supply, origin.fast, origin.ccs, origin.temp):
                raise PointError(f"chain from {origin} to {state}: only the "
                                 f"code may change")
        try:
            return self._chain(states, solution)
        except PointError:
            pass
        solutions = []
        for state in states:
            try:
                solution = self._chain([state], solution)[0]
            except PointError as err:
                raise PointError(f"from {origin} to {state}: {err}") \
                    from None
            origin = state
            solutions.append(solution)
        return solutions

    def _chain(self, states, nodesets):
        control = []
        for k, state in enumerate(states):
            control += self._alter(state)
            control += ["op", f"echo point {k}"] + self._listed("print")
        deck = self._deck(states[0], self._fixed(states[0]), nodesets,
                          control)
        log = self._run(deck, "chain")
        parts = re.split(r"^point (\d+)\s*$", log, flags=re.M)
        if len(parts) != 2 * len(states) + 1:
            raise PointError(f"chain from {states[0]}: {len(parts) // 2} of "
                             f"{len(states)} points printed")
        solutions = []
        for k, state in enumerate(states):
            if int(parts[2 * k + 1]) != k:
                raise PointError(f"chain from {states[0]}: point {k} out of "
                                 f"order")
            point = _values(parts[2 * k + 2])
            self.check(point, state, "chain point")
            solutions.append(point)
        return solutions

    def _sweeps(self, c, nodesets, what, stops, step):
        """dc sweeps of what ("temp" or "vdda") from c to each stop in one
        run, in equal steps of at most step, each point from the one before;
        {value: solution}."""
        start = c.temp if what == "temp" else c.supply
        control = self._listed("save")
        raws = []
        for n, stop in enumerate(stops):
            if stop == start:
                raise PointError(f"{what} sweep from {c} to {stop:g}: no "
                                 f"step to take")
            raw = self._raw(f"{what}{n}")
            steps = max(1, math.ceil(abs(stop - start) / step - 1e-9))
            signed = (stop - start) / steps
            count = steps + 1
            control += [f"dc {what} {start:.9g} {stop:.9g} {signed:.9g}",
                        f"write {raw.name}"]
            raws.append((raw, stop, count))
        self._run(self._deck(c, self._fixed(c), nodesets, control), what)
        out = {}
        for raw, stop, count in raws:
            values, solutions = self._points(raw)
            if len(solutions) != count or abs(values[-1] - stop) > 1e-6:
                raise PointError(f"{what} sweep from {c} to {stop:g}: "
                                 f"{len(solutions)} of {count} points")
            for value, solution in zip(values, solutions):
                at = (c.but(temp=value) if what == "temp"
                      else c.but(supply=value))
                self.check(solution, at, f"{what} sweep point")
                out[round(value, 6)] = solution
        return out

    def temperatures(self, c, nodesets, stops, step):
        """dc temperature sweeps from c to each stop, each point from the one
        before. Returns {temperature: solution}."""
        return self._sweeps(c, nodesets, "temp", stops, step)

    def supplies(self, c, nodesets, stops, step=SUPPLY_STEP):
        """dc sweeps of VDDA, with the pins as its shares, from c to each
        stop, each point from the one before. Returns {supply: solution}."""
        return self._sweeps(c, nodesets, "vdda", stops, step)

    def move(self, c, solution, to, temp_step=5.0):
        """The solution at to, from c's by a temperature sweep at c's supply
        and then a supply sweep at to's temperature; c and to share mode and
        code."""
        if (c.fast, c.ccs, c.code) != (to.fast, to.ccs, to.code):
            raise PointError(f"from {c} to {to}: only supply and temperature "
                             f"may change")
        if to.temp != c.temp:
            solution = self.temperatures(c, solution, [to.temp],
                                         temp_step)[round(to.temp, 6)]
            c = c.but(temp=to.temp)
        if to.supply != c.supply:
            solution = self.supplies(c, solution,
                                     [to.supply])[round(to.supply, 6)]
        return solution

    @staticmethod
    def check(point, c, what):
        """The core conducts: VREF near 1.2 V, start-up released, PTAT on."""
        vref = point.get("vref")
        run = point.get("xdut.run")
        emitter = point.get("xdut.xcore.e1")
        if vref is None or run is None or emitter is None:
            raise PointError(f"{what} at {c}: vref, run or the emitter node "
                             f"is missing from the solution")
        if abs(vref - NOMINAL) > 0.1:
            raise PointError(f"{what} at {c}: VREF {vref:.4f} V is not a "
                             f"working point")
        if run < c.supply - 0.3:
            raise PointError(f"{what} at {c}: start-up not released "
                             f"(run {run:.3f} V)")
        if emitter < 0.15:
            raise PointError(f"{what} at {c}: core current too low (R2 "
                             f"carries {emitter:.3f} V)")


def corner():
    """Temperature, supply and VREF load of the corner that signoff runs;
    5 pF where the row sets no load."""
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    cload = float(os.environ.get("SIGNOFF_CLOAD", "5e-12"))
    if not (-50 < temp < 150 and 2.5 < supply < 4.0):
        raise PointError(f"corner temperature {temp} or supply {supply} "
                         f"not set")
    return temp, supply, cload


def _values(text):
    """The "name = value" lines that ngspice's print writes for scalars."""
    point = {}
    for line in text.splitlines():
        found = re.match(r"^([^\s=#]+)\s+=\s+(\S+)\s*$", line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                continue
            name = found.group(1).lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            point[name] = value
    return point


def trim(top, start, solution):
    """Bisection for the code nearest 1.200 V at start's supply, mode and
    temperature; vref rises with the code. start is solved already.

    Returns (that code, its solution, VREF by code for the codes solved,
    0 and 31 among them)."""
    seen = {start.code: solution}

    def vref(code):
        if code not in seen:
            near = min(seen, key=lambda known: abs(known - code))
            seen[code] = top.chain([start.but(code=code)],
                                   start.but(code=near), seen[near])[0]
        return seen[code]["vref"]

    low, high = 0, CODES - 1
    vref(low)
    vref(high)
    while high - low > 1:
        middle = (low + high) // 2
        if vref(middle) >= NOMINAL:
            high = middle
        else:
            low = middle
    code = min((low, high), key=lambda k: (abs(vref(k) - NOMINAL), k))
    return code, seen[code], {k: point["vref"] for k, point in seen.items()}


def figure(name, value):
    if value != value or value in (float("inf"), float("-inf")):
        raise PointError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}")


def run(main):
    """Runs a bench's main; a failed point prints its reason and exits 1."""
    try:
        main()
    except PointError as err:
        print(f"Error: {err}", file=sys.stderr)
        sys.exit(1)
