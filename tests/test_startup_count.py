import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests/cases/startup_fake_slicer.spice"


def build_vvp(tmp):
    (tmp / "image").mkdir()
    vvp = tmp / "image" / "startup_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches/startup/startup_top.v"),
                    str(ROOT / "benches/startup/stim.v"), str(ROOT / "rtl/cal_ctrl.sv")], check=True)
    return vvp


def run_deck(tmp, fake_params="", edit=None, delay=None):
    vvp = build_vvp(tmp)
    # the deck under test is benches/startup.sp itself, with the stand-in in place of the analog
    # circuit and the parameters that signoff would supply
    deck = (ROOT / "benches/startup.sp").read_text()
    fake = FAKE.read_text()
    if fake_params:
        fake = fake.replace(".param VOS=0 POL=1", ".param " + fake_params)
    if delay:
        fake = fake.replace("clk_delay=450p", "clk_delay=" + delay)
    (tmp / "fake.spice").write_text(fake)
    deck = deck.replace(".include cells/slicer_analog.spice",
                        ".include fake.spice\n.param vdd=1.2 vcm=0.8\n.option method=gear reltol=1e-4")
    deck = deck.replace("$ROOT/build/sim/startup_top.vvp", str(vvp))
    deck = deck.replace(".ic v(x1.gp)=0 v(x1.gn)=0", "")
    if edit:
        deck = edit(deck)
    (tmp / "run.sp").write_text(deck)
    (tmp / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, capture_output=True, text=True,
                         timeout=600)
    figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out.stdout, re.M))
    return figs, out.stdout


@pytest.fixture
def tmp(tmp_path):
    if not shutil.which("ngspice") or not shutil.which("iverilog"):
        pytest.fail("ngspice and iverilog are needed")
    return tmp_path


def test_right_slicer_no_errors(tmp):
    # the stand-in has no offset and no DAC, so the code is not judged here; every decision is right
    figs, log = run_deck(tmp)
    assert "errors" in figs, log[-2000:]
    assert float(figs["errors"]) == 0
    assert float(figs["compared"]) == 80
    # 68 logic cycles from rst_n rising to cal_done rising (1.6 ns each)
    assert 67.5 < float(figs["cal_cycles"]) < 68.5
    assert 67.5 < float(figs["cal2_cycles"]) < 68.5


def test_inverted_slicer_all_wrong(tmp):
    figs, log = run_deck(tmp, "VOS=0 POL=-1")
    assert float(figs["errors"]) == 80, log[-2000:]


def test_offset_slicer_errors_on_one_sign(tmp):
    # an offset of -15 mV (larger than the 10 mV PRBS) makes every '1' wrong: about half the bits
    figs, log = run_deck(tmp, "VOS=-15m POL=1")
    n = float(figs["errors"])
    assert 25 <= n <= 55, n


def test_slow_slicer_is_counted_wrong(tmp):
    # a decision later than the next edge is read as the previous one: errors about half
    figs, log = run_deck(tmp, delay="900p")
    n = float(figs["errors"])
    assert 25 <= n <= 55, n


def test_too_few_decisions_not_measured(tmp):
    # the run ends before 64 decisions could be compared: no errors figure may be printed
    figs, log = run_deck(tmp, edit=lambda d: d.replace("tran 5p 330n", "tran 5p 160n")
                         .replace("meas tran trst2 when v(rst_a)=0.5 rise=2", "let trst2 = 160n")
                         .replace("meas tran tdone2 when v(done_a)=0.5 rise=2", "let tdone2 = 160n")
                         .replace("meas tran code2 find v(code) at=329n", "let code2 = 0"))
    assert "errors" not in figs
    assert "errors not measured" in log
