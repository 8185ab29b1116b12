import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
PICKER = REPO / "benches" / "residual" / "picker.py"
sys.path.insert(0, str(PICKER.parent))
import picker  # noqa: E402

NONLINEAR = [1.0, 2.0, 3.2, 8.0, 27.2, 32.0]     # bit 4 at 1.7 and bit 2 at 0.8 of ideal
IDEAL = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
CYCLES_TO_DONE = 68


def uniform_step_code(offset32_mv, step_mv=1.0):
    """What the old picker did: largest c with offset32 + (c - 32) * step <= 0."""
    return max([c for c in range(64) if offset32_mv + (c - 32) * step_mv <= 0], default=0)


# EXPECTED SEARCH
# The search keeps a bit while Vos(c, 0) = offset32 + sum_k w_k * (b_k(c) - b_k(32)) <= 0.
# Codes tried and Vos(c, 0) in mV:
#   +5.5 mV   32 +5.5, 16 +0.7, 8 -18.5, 12 -15.3, 14 -13.3, 15 -12.3     -> 15
#   -5.5 mV   32 -5.5, 48 +21.7, 40 +2.5, 36 -2.3, 38 -0.3, 39 +0.7       -> 38
# Every code from 16 to 31 sits above zero at +5.5 mV, because the oversized bit 4 leaves a
# gap, and the light bit 2 keeps 38 below zero at -5.5 mV. A uniform 1 mV step gives 26 and 37.
@pytest.mark.parametrize("offset32,code,uniform", [(5.5, 15, 26), (-5.5, 38, 37)])
def test_nonlinear_weights(tmp_path, offset32, code, uniform):
    result = picker.pick(offset32, NONLINEAR, 0.5, tmp_path)
    assert result == {"code": code, "half": 1, "cycles": CYCLES_TO_DONE}
    assert uniform_step_code(offset32) == uniform != code


def test_reversed_weight_list_differs(tmp_path):
    assert picker.pick(5.5, NONLINEAR[::-1], 0.5, tmp_path)["code"] == 0


@pytest.mark.parametrize("offset32,weights,code", [
    (5.5, IDEAL, 26),                          # Vos(26) = -0.5, Vos(27) = +0.5
    (5.5, [2 * w for w in IDEAL], 29),         # 2 mV steps: Vos(29) = -0.5, Vos(30) = +1.5
    (-5.5, IDEAL, 37),
    (30.6, IDEAL, 1),                          # Vos(1) = -0.4, Vos(2) = +0.6
    (31.6, IDEAL, 0),                          # Vos(0) = -0.4
    (45.0, IDEAL, 0),                          # beyond the range
    (-30.6, IDEAL, 62),                        # Vos(62) = -0.6, Vos(63) = +0.4
    (-31.4, IDEAL, 63),                        # Vos(63) = -0.4
    (-45.0, IDEAL, 63),                        # beyond the range
])
def test_offsets_and_range_ends(tmp_path, offset32, weights, code):
    assert picker.pick(offset32, weights, 0.5, tmp_path)["code"] == code


def test_command_line(tmp_path):
    run = subprocess.run([sys.executable, str(PICKER), str(CASES / "picker_nonlinear_pos.txt"),
                          str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["code = 15", "half = 1", f"cycles = {CYCLES_TO_DONE}"]


def test_read_inputs():
    offset32, weights, wh = picker.read_inputs(CASES / "picker_nonlinear_neg.txt")
    assert (offset32, weights, wh) == (-5.5, NONLINEAR, 0.5)


@pytest.mark.parametrize("name", ["picker_missing.txt", "picker_garbled.txt",
                                  "picker_unknown_line.txt", "picker_duplicate.txt",
                                  "picker_empty.txt", "picker_no_such_file.txt"])
def test_bad_input_fails(tmp_path, name):
    with pytest.raises(picker.PickerError):
        picker.read_inputs(CASES / name)
    run = subprocess.run([sys.executable, str(PICKER), str(CASES / name), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "code =" not in run.stdout


@pytest.mark.parametrize("weights", [IDEAL[:5], IDEAL + [64.0], IDEAL[:4] + [float("nan"), 32.0]])
def test_bad_arguments_fail(tmp_path, weights):
    with pytest.raises(picker.PickerError):
        picker.pick(0.0, weights, 0.5, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(picker.PickerError, match="iverilog"):
        picker.pick(5.5, IDEAL, 0.5, tmp_path)


def test_unfinished_run_fails(tmp_path):
    # the bench's cycle bound stops the run before cal_done
    with pytest.raises(picker.PickerError, match="no cal_done"):
        picker.pick(5.5, IDEAL, 0.5, tmp_path, max_clk_cycles=50)


def fake_vvp(tmp_path, body):
    """A PATH with the real iverilog and a stand-in vvp that prints BODY."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH: this check cannot run"
    os.symlink(iverilog, bindir / "iverilog")
    vvp = bindir / "vvp"
    vvp.write_text("#!/bin/sh\n" + body + "\n")
    vvp.chmod(0o755)
    return str(bindir)


@pytest.mark.parametrize("body", [
    "exit 0",                                                           # prints nothing
    "echo 'code = 15'; echo 'half = 1'; echo 'cycles = 68'",            # no end marker
    "echo 'code = x'; echo 'half = 1'; echo 'cycles = 68'; echo 'PICKER END'",   # X in code
    "echo 'code = 15'; echo 'cycles = 68'; echo 'PICKER END'",          # half missing
    "echo 'code = 15'; echo 'half = 1'; echo 'cycles = 68'; echo 'PICKER END'; exit 3",
])
def test_bad_run_output_fails(tmp_path, monkeypatch, body):
    monkeypatch.setenv("PATH", fake_vvp(tmp_path, body))
    with pytest.raises(picker.PickerError):
        picker.pick(5.5, IDEAL, 0.5, tmp_path / "work")


def test_parallel_workdirs_share_nothing(tmp_path):
    a = picker.pick(5.5, NONLINEAR, 0.5, tmp_path / "a")
    b = picker.pick(-5.5, NONLINEAR, 0.5, tmp_path / "b")
    assert (a["code"], b["code"]) == (15, 38)
    assert (tmp_path / "a" / "picker.vvp").exists() and (tmp_path / "b" / "picker.vvp").exists()
