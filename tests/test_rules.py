"""layout/rules.py on small layouts drawn by tests/cases/rules_cases.py, and
layout/png.py on one of them."""

import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import figure

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
PNG = ROOT / "layout" / "png.py"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def _cases():
    """tests/cases/rules_cases.py; it imports klayout.db, so a missing
    klayout fails the tests that use it instead of skipping them."""
    spec = importlib.util.spec_from_file_location(
        "rules_cases", Path(__file__).resolve().parent / "cases" /
        "rules_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rules(*args):
    run = subprocess.run([sys.executable, str(RULES), *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    return run.returncode, run.stdout, run.stderr


def count(stdout, name):
    """The integer printed as 'name = N'."""
    value = figure(stdout, name)
    assert value == int(value), f"{name} = {value} is not a count"
    return int(value)


CASE_NAMES = [
    "lub_19um", "lub_21um", "lub_diagonal_21um", "lub_diagonal_18um",
    "lub_in_nwell", "lub_tie_in_nwell", "lub_pwell_block", "lub_no_tie",
    "lub_two_far", "no_nplus",
    "m1_021_run2", "m1_023_run2", "m1_021_run08", "m1_021_run1",
    "m1_021_run11", "m1_narrow_021", "m1_wide_wide_021", "m1_notch_021",
    "m1_pad_flag",
    "m2_023_run2", "m2_025_run2", "m2_narrow_023", "m1_to_m5_023",
    "m3_wide10_05", "m3_wide10_06", "m1_wide10_05", "m3_exact10_05",
    "m3_wide10_05_run9", "m3_wide10_02",
    "tm2_49", "tm2_51", "tm2_49_run45", "tm2_49_ind",
    "both",
]


def test_every_case_is_run():
    assert sorted(CASE_NAMES) == sorted(_cases().CASES)


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(name, tmp_path):
    cases = _cases()
    shapes, code, lub, spaces = cases.CASES[name]
    gds = cases.write(tmp_path / f"{name}.gds", shapes)
    rc, out, err = rules(gds)
    log = f"{out}\n{err}"
    assert rc == code, log
    assert count(out, "LU.b violations") == lub, log
    assert count(out, "wide_space violations") == sum(spaces.values()), log
    for metal in METALS:
        assert count(out, f"wide_space {metal} violations") == \
            spaces.get(metal, 0), log
    # every violation is located
    located = [line for line in out.splitlines()
               if line.startswith("  ") and " at (" in line]
    assert len(located) == lub + sum(spaces.values()), log


def test_no_nplus_is_said(tmp_path):
    cases = _cases()
    gds = cases.write(tmp_path / "m.gds", cases.CASES["no_nplus"][0])
    rc, out, err = rules(gds)
    assert rc == 0, out + err
    assert "no N+ area" in out


def test_named_cell_and_hierarchy(tmp_path):
    """A tie in each of three copies 15 um apart; N+ in the top cell 21 um
    beyond the last tie: flattened, the copies are seen."""
    cases = _cases()
    gds = cases.write_hier(tmp_path / "h.gds", cases.tie(0, 0), 3, 15.0)
    rc, out, err = rules(gds, "--cell", "top")
    assert rc == 0, out + err
    assert "no N+ area" in out
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("top")
    for name, box in cases.nplus(50, 0, 52, 1):
        top.shapes(layout.layer(*cases.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(gds))
    rc, out, err = rules(gds, "--cell", "top")
    assert rc == 1, out + err
    assert count(out, "LU.b violations") == 1
    assert count(out, "LU.b substrate ties") == 3


def test_many_violations_list_twenty(tmp_path):
    cases = _cases()
    shapes = []
    for k in range(25):
        shapes += [(layer, (x1 + 20 * k, y1, x2 + 20 * k, y2))
                   for layer, (x1, y1, x2, y2) in
                   cases.pair("Metal1", 0.5, 0.21, 2.0)]
    gds = cases.write(tmp_path / "many.gds", shapes)
    rc, out, err = rules(gds)
    assert rc == 1, out + err
    assert count(out, "wide_space Metal1 violations") == 25
    located = [line for line in out.splitlines() if " at (" in line]
    assert len(located) == 20
    assert "and 5 more" in out


def test_missing_file():
    rc, out, err = rules(ROOT / "build" / "no_such_dir" / "none.gds")
    assert rc == 2
    assert "violations = 0" not in out
    assert "cannot run" in err


def test_not_a_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    rc, out, err = rules(bad)
    assert rc == 2, out + err
    assert "violations = 0" not in out


def test_no_such_cell(tmp_path):
    cases = _cases()
    gds = cases.write(tmp_path / "c.gds", cases.CASES["m1_023_run2"][0])
    rc, out, err = rules(gds, "--cell", "nokit_top")
    assert rc == 2, out + err
    assert "violations = 0" not in out


def test_two_top_cells_need_a_name(tmp_path):
    cases = _cases()
    gds = cases.write(tmp_path / "t.gds", cases.CASES["m1_021_run2"][0],
                      extra_top=True)
    rc, out, err = rules(gds)
    assert rc == 2, out + err
    rc, out, err = rules(gds, "--cell", "top")
    assert rc == 1, out + err


def test_png(tmp_path):
    cases = _cases()
    gds = cases.write(tmp_path / "p.gds", cases.CASES["both"][0])
    png = tmp_path / "p.png"
    run = subprocess.run([sys.executable, str(PNG), str(gds), str(png)],
                         cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert max(width, height) <= 900 and min(width, height) > 0
    assert len(data) < 150_000


def test_png_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(PNG),
                          str(tmp_path / "none.gds"),
                          str(tmp_path / "none.png")],
                         cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 2
    assert not (tmp_path / "none.png").exists()
