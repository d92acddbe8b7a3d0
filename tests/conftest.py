import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# tests that find a real bug not yet fixed: node id -> reason
KNOWN_MISSES = {}


def pytest_collection_modifyitems(config, items):
    for item in items:
        if item.nodeid in KNOWN_MISSES:
            item.add_marker(pytest.mark.xfail(
                reason=KNOWN_MISSES[item.nodeid], strict=True))


def ngspice(deck, cwd, outputs):
    """Run one deck of tests/cases in cwd; fail, never skip, without
    ngspice."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not installed; raw files cannot be made")
    run = subprocess.run([exe, "-b", str(CASES / deck)], cwd=cwd,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log
    paths = [Path(cwd) / o for o in outputs]
    for p in paths:
        assert p.is_file(), f"{deck} wrote no {p.name}\n{log}"
    return paths


@pytest.fixture(scope="session")
def rc_raws(tmp_path_factory):
    """(binary, ascii) raw files of the rc step."""
    return ngspice("rc.sp", tmp_path_factory.mktemp("rc"),
                   ["rc_bin.raw", "rc_asc.raw"])


@pytest.fixture(scope="session")
def twopole_raw(tmp_path_factory):
    return ngspice("twopole.sp", tmp_path_factory.mktemp("twopole"),
                   ["twopole.raw"])[0]


@pytest.fixture(scope="session")
def tian_raws(tmp_path_factory):
    return ngspice("tian.sp", tmp_path_factory.mktemp("tian"),
                   ["tian_v.raw", "tian_i.raw"])


@pytest.fixture(scope="session")
def dctemp_raws(tmp_path_factory):
    return ngspice("dctemp.sp", tmp_path_factory.mktemp("dctemp"),
                   ["dc_up.raw", "dc_down.raw"])


def write_raw(path, vectors, ascii=False, plotname="Transient Analysis",
              types=None, points=None, title="test"):
    """Write vectors (name -> array, the scale first) in ngspice's raw
    layout. points overrides the header's No. Points."""
    names = list(vectors)
    cols = [np.asarray(vectors[n]) for n in names]
    is_complex = any(np.iscomplexobj(c) for c in cols)
    npts = len(cols[0])
    if types is None:
        kind = {"time": "time", "frequency": "frequency",
                "temp-sweep": "temp-sweep"}
        types = [kind.get(names[0], "voltage")] + ["voltage"] * (
            len(names) - 1)
    head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {npts if points is None else points}",
            "Variables:"]
    head += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(names,
                                                              types))]
    if not ascii:
        head.append("Binary:")
        table = np.stack([c.astype(complex if is_complex else float)
                          for c in cols], axis=1)
        if is_complex:
            table = np.stack([table.real, table.imag], axis=2)
        body = table.astype("<f8").tobytes()
        Path(path).write_bytes(("\n".join(head) + "\n").encode() + body)
        return Path(path)

    def fmt(x):
        if is_complex:
            x = complex(x)
            return f"{x.real:.15e},{x.imag:.15e}"
        return f"{float(x):.15e}"

    lines = head + ["Values:"]
    for p in range(npts):
        lines.append(f" {p}\t{fmt(cols[0][p])}")
        lines += [f"\t{fmt(c[p])}" for c in cols[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def meas_cli(*args, env=None):
    """Run python3 -m meas; return (exit code, stdout)."""
    full = dict(os.environ)
    full["PYTHONPATH"] = str(ROOT)
    if env:
        full.update(env)
    run = subprocess.run([sys.executable, "-m", "meas", *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True, env=full,
                         timeout=60)
    return run.returncode, run.stdout


def figure(stdout, name):
    """The number printed as 'name = number'."""
    for line in stdout.splitlines():
        left, sep, right = line.partition(" = ")
        if sep and left.strip() == name:
            return float(right)
    raise AssertionError(f"no figure {name} in {stdout!r}")
