import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl" / "cal_ctrl.sv"
CASES = REPO / "tests" / "cases"
TB = CASES / "cal_ctrl_tb.sv"
DECK = CASES / "cal_ctrl_cosim.cir"

CYCLES_TO_DONE = 68     # divided cycles, rst_n rising to cal_done: sync 2 clk + divider
                        # 1 clk + 1 cycle to open iso + 6 bits * (4 wait + 7 votes)
MAX_CYCLES = 128        # specification: done within 128 logic cycles


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not on PATH: this check cannot run"
    return path


@pytest.fixture(scope="module")
def tb_image(tmp_path_factory):
    work = tmp_path_factory.mktemp("cal_ctrl_tb")
    image = work / "tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(TB)],
                   check=True)
    return image


def run_tb(image, *plusargs):
    run = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                         capture_output=True, text=True, check=True)
    out = run.stdout
    assert "ERROR" not in out, out
    assert "PASS" in out.splitlines(), out
    codes = [int(x) for x in re.findall(r"^code = (\d+)$", out, re.M)]
    halves = [int(x) for x in re.findall(r"^half = (\d+)$", out, re.M)]
    cycles = [int(x) for x in re.findall(r"^cycles = (\d+)$", out, re.M)]
    return codes, halves, cycles


# (offset mV, code): both signs, near mid, and both range ends (just inside and beyond).
# The bench's comparator has Vos(c, h) = offset + 1 mV * (c - 32) + 0.5 mV * h and dout = 1
# when Vos > 0. The search must end at the largest c with Vos(c, 0) <= 0 (0 if none), then
# set half.
OFFSETS = [
    (0.3, 31),     # Vos(31) = -0.7, Vos(32) = +0.3
    (-0.3, 32),    # Vos(32) = -0.3, Vos(33) = +0.7
    (5.2, 26),     # Vos(26) = -0.8
    (-20.7, 52),   # Vos(52) = -0.7
    (30.6, 1),     # Vos(1) = -0.4, Vos(2) = +0.6
    (31.6, 0),     # Vos(0) = -0.4
    (40.0, 0),     # beyond the range: every code above zero, all bits cleared
    (-30.6, 62),   # Vos(62) = -0.6, Vos(63) = +0.4
    (-31.4, 63),   # Vos(63) = -0.4
    (-40.0, 63),   # beyond the range: every bit kept
]


@pytest.mark.parametrize("offset,code", OFFSETS)
def test_code_and_half(tb_image, offset, code):
    codes, halves, cycles = run_tb(tb_image, f"+offset_mv={offset}")
    assert codes == [code]
    assert halves == [1]
    assert cycles == [CYCLES_TO_DONE]
    assert cycles[0] <= MAX_CYCLES


@pytest.mark.parametrize("offset,code", [(5.2, 26), (-9.4, 41), (0.3, 31), (-0.3, 32)])
def test_majority_outvotes_flipped_decisions(tb_image, offset, code):
    # every 3rd clk cycle's decision inverted: 2 or 3 of each 7 votes wrong
    codes, _, _ = run_tb(tb_image, f"+offset_mv={offset}", "+flip_period=3")
    assert codes == [code]


def test_second_reset_after_done_recalibrates(tb_image):
    # the bench also checks that cal_done falls at once on rst_n low and the reset state
    codes, halves, cycles = run_tb(tb_image, "+scenario=second_reset", "+offset_mv=3.3",
                                   "+offset2_mv=-7.6")
    assert codes == [28, 39]
    assert halves == [1, 1]
    assert cycles == [CYCLES_TO_DONE, CYCLES_TO_DONE]


@pytest.mark.parametrize("mid_cycles", [3, 37, 66])
def test_reset_during_search_restarts(tb_image, mid_cycles):
    codes, halves, cycles = run_tb(tb_image, "+scenario=mid_reset", "+offset_mv=3.3",
                                   "+offset2_mv=-7.6", f"+mid_cycles={mid_cycles}")
    assert codes == [39]
    assert halves == [1]
    assert cycles == [CYCLES_TO_DONE]


def test_bench_catches_wrong_code(tb_image):
    # the bench's own check must fail when the comparator is inverted on every sample
    run = subprocess.run([tool("vvp"), "-n", str(tb_image), "+offset_mv=5.2",
                          "+flip_period=2"], capture_output=True, text=True, check=True)
    assert "ERROR" in run.stdout and "PASS" not in run.stdout.splitlines()


def test_cosim_port_order(tmp_path):
    # cal_ctrl under ngspice d_cosim; offset 7.3 mV: code 24 (a reversed trim bus reads 6)
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "cal_ctrl.vvp"),
                    str(RTL)], check=True)
    run = subprocess.run([tool("ngspice"), "-b", str(DECK)], cwd=tmp_path,
                         capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out

    def value(name):
        m = re.search(rf"^{name} = (\S+)$", out, re.M)
        assert m, f"{name} not printed:\n{out}"
        return float(m.group(1))

    assert value("code_end") == pytest.approx(24, abs=0.01)
    assert value("half_end") == pytest.approx(1.2, abs=0.01)
    assert value("short_end") == pytest.approx(0, abs=0.01)
    assert value("iso_end") == pytest.approx(0, abs=0.01)
    assert value("iso_mid") == pytest.approx(1.2, abs=0.01)
    assert value("short_mid") == pytest.approx(1.2, abs=0.01)
    cycles = value("cycles")
    assert CYCLES_TO_DONE - 1 < cycles < CYCLES_TO_DONE + 1
    assert cycles <= MAX_CYCLES


def test_synthesis_one_latch(tmp_path):
    run = subprocess.run([tool("yosys"), "-p",
                          f"read_slang {RTL}; synth -top cal_ctrl; stat"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    stat = run.stdout[run.stdout.rindex("Printing statistics"):]
    latches = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DLATCH\w*", stat, re.M))
    assert latches == 1, stat          # the clock gate's latch only
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_S?DFF\w*", stat, re.M))
    assert flops >= 20, stat
