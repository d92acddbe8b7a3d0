"""Plain operating points of the analog top, for the trim, drift and loop benches.

A fresh `op` of the analog top needs nodesets near its working point. Each
sample finds its own: a transient from zero through the start-up settles the
circuit, and its last point gives the nodesets of a plain `op`. Other supplies,
modes and codes are plain ops too, run one after another in one ngspice run
from the nodesets of a solved point; where such a chain fails, each point is
solved in a run of its own from the point before it. Temperature is swept by
a dc sweep, each point from the one before. ngspice's fallback to a transient
operating point voids a run, as does any error, a sweep cut short, or a point
where the core does not conduct.
"""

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

# nets that pin the working point: start-up, bias legs, mirror, collectors.
# Never the dummies' trickle node, whose nodeset stalls the op when hot, nor
# nets that a mode or a code switches between rails or moves by a step.
NODESET_NETS = (
    "vref xdut.vb xdut.out1 xdut.c1 xdut.nbias xdut.pbias xdut.run "
    "xdut.xcore.c2 xdut.xcore.c3 xdut.xcore.d1 xdut.xcore.e1 xdut.xcore.e2 "
    "xdut.xcore.e3 xdut.xcore.s1 xdut.xcore.s2 xdut.xcore.s3 xdut.xcore.s3m "
    "xdut.xcore.s4 xdut.xcore.s4m xdut.xcore.vcas xdut.xstage2.ncl "
    "xdut.xstage2.nhm xdut.xstage2.vhold xdut.xstart.enl xdut.xstart.nd "
    "xdut.xstart.ndb xdut.xstart.ninj xdut.xstart.ns xdut.xstart.nsat "
    "xdut.xstart.nsb xdut.xstart.nst xdut.xstart.rn xdut.xstart.s5 "
    "xdut.xstart.s5m"
).split()
# nets that follow VDDA: a nodeset taken at one supply moves with it
SUPPLY_NETS = (
    "xdut.out1 xdut.pbias xdut.run xdut.xcore.d1 xdut.xcore.s1 xdut.xcore.s2 "
    "xdut.xcore.s3 xdut.xcore.s3m xdut.xcore.s4 xdut.xcore.s4m "
    "xdut.xstage2.ncl xdut.xstage2.nhm xdut.xstage2.vhold xdut.xstart.ninj "
    "xdut.xstart.nd xdut.xstart.ns xdut.xstart.rn xdut.xstart.s5 "
    "xdut.xstart.s5m"
).split()

# step limits of the settling transient, tried in turn where one stalls
SETTLE_STEPS = (50e-9, 20e-9, 10e-9)

# a long step of a chain is halved at most this often
HALVINGS = 4

# nets printed at each point besides those
PRINTED_NETS = ("xdut.xcore.t4 xdut.xcore.t3 xdut.xcore.t2 xdut.xcore.t1 "
                "xdut.xcore.t0").split()


class PointError(Exception):
    """A simulation that failed or left the core outside its working state."""


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise PointError(f"{name} is not set; run this bench through signoff")
    return value


class Conditions:
    """What one point sets: supply, mode, trim code, temperature, load."""

    def __init__(self, supply, fast, code, temp, cload=0.0):
        if not 0 <= code < CODES:
            raise PointError(f"trim code {code} out of range")
        self.supply = float(supply)
        self.fast = float(fast)
        self.code = int(code)
        self.temp = float(temp)
        self.cload = float(cload)

    def but(self, **changes):
        values = dict(supply=self.supply, fast=self.fast, code=self.code,
                      temp=self.temp, cload=self.cload)
        values.update(changes)
        return Conditions(**values)

    def pins(self):
        """Control pin levels as shares of VDDA; a trim switch closes while
        its bit is low."""
        levels = {"en": 1.0, "enb": 0.0, "bf": self.fast,
                  "bfb": 1.0 - self.fast, "ccs": self.fast}
        for bit in range(TRIM_BITS):
            levels[f"tb{bit}"] = float(1 - ((self.code >> bit) & 1))
        return levels

    def __str__(self):
        mode = {1.0: "fast", 0.0: "low power"}.get(self.fast,
                                                   f"mode {self.fast:.2f}")
        return (f"{self.supply:.2f} V, {mode}, code {self.code}, "
                f"{self.temp:g} C")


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
        lines += [f".nodeset v({node})={volts:.6f}"
                  for node, volts in sorted(nodesets.items())
                  if node in NODESET_NETS]
        lines += [".options reltol=1e-4 method=gear",
                  ".control",
                  "set num_threads=1",
                  f"option temp={c.temp:g}"]
        if bounded:
            # classic gmin and source stepping, ten steps each, and no
            # transient operating point: a failed op ends in seconds
            lines.append("optran 1 10 10 0 10u 0")
        lines += control
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    @staticmethod
    def _fixed(c, ramp=False):
        """Supply, and each control pin through 1 kohm from a source."""
        def level(volts, start=0.0):
            return (f"pwl(0 {start:.6g} 1u {volts:.6g})" if ramp
                    else f"{volts:.6g}")

        # VDDA's ramp starts at 1 uV: with every source at exactly 0 V the
        # first operating point of some mismatch samples is singular
        lines = [f"vdda vdda 0 {level(c.supply, start=1e-6)}"]
        for pin, share in c.pins().items():
            lines.append(f"v{pin} s{pin} 0 {level(share * c.supply)}")
            lines.append(f"r{pin} s{pin} {pin} 1k")
        return lines

    @staticmethod
    def _alter(c):
        """Control lines that move the fixed sources to c."""
        lines = [f"alter vdda dc={c.supply:.6g}"]
        for pin, share in c.pins().items():
            lines.append(f"alter v{pin} dc={share * c.supply:.6g}")
        lines.append(f"option temp={c.temp:g}")
        return lines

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

    @staticmethod
    def _save():
        nets = NODESET_NETS + PRINTED_NETS
        return "save " + " ".join(f"v({node})" for node in nets) + " i(vdda)"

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

    def settle(self, c, stop=12e-6):
        """A transient from zero through the start-up; its last point.

        A stall ("timestep too small") depends on the step history, so a run
        that fails is tried again with a shorter step limit, twice at most."""
        raw = self._raw("settle")
        for limit in SETTLE_STEPS:
            control = [self._save(),
                       f"tran {limit:.6g} {stop:.6g} {stop - 0.1e-6:.6g} "
                       f"{limit:.6g}",
                       f"write {raw.name}"]
            try:
                self._run(self._deck(c, self._fixed(c, ramp=True), {},
                                     control, bounded=False), "settle")
                break
            except PointError:
                if limit == SETTLE_STEPS[-1]:
                    raise
        point = self._points(raw)[1][-1]
        self.check(point, c, "settled transient")
        return point

    def op(self, c, nodesets, analyses=()):
        """A plain op from nodesets, then any further analyses in one run.

        Returns every node voltage of the operating point."""
        control = ["op", "print all"] + list(analyses)
        log = self._run(self._deck(c, self._fixed(c), nodesets, control),
                        "op")
        point = _values(log)
        self.check(point, c, "operating point")
        return point

    def chain(self, states, origin, solution):
        """Plain ops at each state, those at one supply together in one run
        from the nodesets of the solution at origin (moved to that supply);
        where a run fails, each of its states in a run of its own from the
        point before it, through midpoints of supply, mode and temperature
        where a step is too long.

        Returns the solution at each state."""
        solutions = []
        while len(solutions) < len(states):
            group = [states[len(solutions)]]
            while (len(solutions) + len(group) < len(states) and
                   states[len(solutions) + len(group)].supply ==
                   group[0].supply):
                group.append(states[len(solutions) + len(group)])
            try:
                found = self._chain(group, moved(solution, origin.supply,
                                                 group[0].supply))
            except PointError:
                found = []
                for state in group:
                    solution = self._reach(origin, solution, state, HALVINGS)
                    origin = state
                    found.append(solution)
            solutions += found
            origin, solution = group[-1], found[-1]
        return solutions

    def _reach(self, origin, solution, state, halvings):
        try:
            return self._chain([state], moved(solution, origin.supply,
                                              state.supply))[0]
        except PointError as err:
            if halvings == 0 or origin.code != state.code:
                raise PointError(f"from {origin} to {state}: {err}") from None
        middle = origin.but(supply=(origin.supply + state.supply) / 2,
                            fast=(origin.fast + state.fast) / 2,
                            temp=(origin.temp + state.temp) / 2)
        solution = self._reach(origin, solution, middle, halvings - 1)
        return self._reach(middle, solution, state, halvings - 1)

    def _chain(self, states, nodesets):
        nets = " ".join(f"v({node})"
                        for node in NODESET_NETS + PRINTED_NETS)
        control = []
        for k, state in enumerate(states):
            control += self._alter(state)
            control += ["op", f"echo point {k}", f"print {nets} i(vdda)"]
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

    def temperatures(self, c, nodesets, stops, step):
        """dc temperature sweeps from c to each stop, each point from the one
        before. Returns {temperature: solution}."""
        control = [self._save()]
        raws = []
        for n, stop in enumerate(stops):
            raw = self._raw(f"temp{n}")
            signed = step if stop >= c.temp else -step
            control += [f"dc temp {c.temp:g} {stop:g} {signed:g}",
                        f"write {raw.name}"]
            raws.append((raw, stop, signed))
        self._run(self._deck(c, self._fixed(c), nodesets, control), "temp")
        out = {}
        for raw, stop, signed in raws:
            values, solutions = self._points(raw)
            count = round((stop - c.temp) / signed) + 1
            if len(solutions) != count or abs(values[-1] - stop) > 1e-6:
                raise PointError(f"temperature sweep from {c} to {stop:g} C: "
                                 f"{len(solutions)} of {count} points")
            for value, solution in zip(values, solutions):
                self.check(solution, c.but(temp=value), "temperature point")
                out[round(value, 6)] = solution
        return out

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


def moved(solution, supply, to):
    """A solution's nodesets for another supply."""
    return {node: volts + (to - supply if node in SUPPLY_NETS else 0.0)
            for node, volts in solution.items()}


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
