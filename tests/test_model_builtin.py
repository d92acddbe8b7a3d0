"""benches/model_builtin.py: a parameter file typed into the model's built-in
set gives the model the same VREF as the file itself."""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model_builtin  # noqa: E402


def params_text(drop=None):
    """A parameter file of the model bench's form, with made-up values."""
    lines = [f"vref {code} {1.172 + 1.73e-3 * code:.9g} "
             f"{-4.1e-5 + 2.7e-6 * code:.6g} {-1.9e-7 + 1e-9 * code:.6g}"
             for code in range(32)]
    lines += ["lp_offset 0.00052",
              "pole 1 -2.1e7 0 -1.1e10 0",
              "pole 1 -2.5e7 2.7e7 1.8e10 6.1e9",
              "pole 1 -9.9e7 0 1.4e10 0",
              "pole 0 -4.9e6 0 -8.3e9 0",
              "pole 0 -2.4e7 1.1e7 2.3e10 -3.8e9",
              "start 1610",
              "glitch 1 -0.111 1670",
              "glitch 0 0.0893 2270"]
    return "\n".join(line for line in lines
                     if drop is None or not line.startswith(drop)) + "\n"


def tools():
    found = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if None in found:
        pytest.fail("iverilog and vvp are needed to run the model")
    return found


def compiled(model, bench, out):
    iverilog, _ = tools()
    vvp = out / f"{bench}.vvp"
    done = subprocess.run([iverilog, "-g2012", "-o", str(vvp), str(model),
                           str(ROOT / f"benches/{bench}.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return vvp


def run(vvp, out, params, *plusargs):
    _, exe = tools()
    given = [] if params is None else [f"+trabrok_params={params}"]
    done = subprocess.run([exe, "-n", str(vvp), *given, *plusargs,
                           f"+out={out}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "FATAL" not in text, text
    return out.read_text()


def test_typed_set_runs_as_the_file(tmp_path):
    params = tmp_path / "model.params"
    params.write_text(params_text())
    model = tmp_path / "trabrok.sv"
    shutil.copy(ROOT / "model/trabrok.sv", model)
    model_builtin.main(["model_builtin.py", str(params), "a test", model])
    assert "(a test)" in model.read_text()

    kick = compiled(model, "model_kick", tmp_path)
    for fast in (1, 0):
        args = (f"+fast={fast}", "+temperature=40", "+before_ns=100",
                "+after_ns=600")
        typed = run(kick, tmp_path / "typed.txt", None, *args)
        read = run(kick, tmp_path / "read.txt", params, *args)
        assert typed == read
        assert len(typed.splitlines()) == 701
    sweep = compiled(model, "model_sweep", tmp_path)
    typed = run(sweep, tmp_path / "typed.txt", None)
    read = run(sweep, tmp_path / "read.txt", params)
    assert typed == read
    assert len(typed.splitlines()) == 32 * 23


@pytest.mark.parametrize("drop", ["vref 7 ", "lp_offset", "pole 0",
                                  "start", "glitch 1"])
def test_incomplete_file_is_refused(tmp_path, drop):
    params = tmp_path / "model.params"
    params.write_text(params_text(drop))
    with pytest.raises(model_builtin.ParamsError):
        model_builtin.read_params(params)


def test_unknown_line_is_refused(tmp_path):
    params = tmp_path / "model.params"
    params.write_text(params_text() + "slew 1 2\n")
    with pytest.raises(model_builtin.ParamsError):
        model_builtin.read_params(params)


def test_file_without_markers_is_left_alone(tmp_path):
    params = tmp_path / "model.params"
    params.write_text(params_text())
    model = tmp_path / "trabrok.sv"
    model.write_text("module trabrok; endmodule\n")
    with pytest.raises(SystemExit):
        model_builtin.main(["model_builtin.py", str(params), "a test", model])
    assert model.read_text() == "module trabrok; endmodule\n"
