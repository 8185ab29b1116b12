import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RUN = REPO / "benches" / "logic" / "run.py"
RTL = REPO / "rtl" / "cal_ctrl.sv"

spec = importlib.util.spec_from_file_location("logic_run", RUN)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SMALL = [
    ("carry_below", "basic", 0.3, 0.0, bench.NONE, 0, 0),
    ("second_reset", "second_reset", 3.3, -7.6, bench.NONE, 0, 0),
    ("reset_mid", "mid_reset", 3.3, -7.6, bench.NONE, 37, 0),
]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not on PATH: this check cannot run"
    return path


# THE MODEL'S BEST CODE

@pytest.mark.parametrize("offset,code", [
    (0.3, 31), (-0.3, 32),             # a swapped sign moves the code across the carry
    (-13.11, 45), (-12.87, 44),        # either side of a threshold 0.12 mV away
    (15.5, 16), (16.9, 14),
    (31.2, 0), (30.5, 1), (-31.3, 63), (-30.6, 62),
    (40.0, 0), (-40.0, 63),            # beyond the range: the end codes
])
def test_best_code_known_answers(offset, code):
    assert bench.best_code(offset) == code


def test_offset_known_answers():
    assert bench.offset_mv(0.0, 32, 0) == pytest.approx(0.0)
    assert bench.offset_mv(0.0, 33, 0) == pytest.approx(1.02)      # a set bit raises Vos
    assert bench.offset_mv(0.3, 31, 1) == pytest.approx(0.11)      # 0.3 - 0.67 + 0.48
    assert bench.offset_mv(0.0, 0, 0) == pytest.approx(-31.71)


def test_range_ends():
    assert bench.in_range(31.2) and bench.in_range(-31.3)
    assert not bench.in_range(40.0) and not bench.in_range(-40.0)


def test_case_table_is_sound():
    bench.check_cases()
    with pytest.raises(bench.BenchError):     # Vos(45) = -0.05 mV, inside the dead band
        bench.check_cases([("close", "basic", -13.04, 0.0, bench.NONE, 0, 0)])
    with pytest.raises(bench.BenchError):
        bench.check_cases([SMALL[0], SMALL[0]])
    with pytest.raises(bench.BenchError):     # a 1.5 mV step leaves no room for the residual
        bench.check_cases(SMALL, weights=(1.0, 2.0, 4.0, 8.0, 17.5, 32.0))


# ONE CALIBRATION RECORD

GOOD = ("carry_below", "1", "31", "1", "0", "0", "68", "31", "0.1100", "0", "0", "0", "0")


def record(**changes):
    names = ["code", "half", "short", "iso", "cycles", "best", "residual", "edges", "changes",
             "search", "narrow"]
    fields = list(GOOD)
    for name, value in changes.items():
        fields[2 + names.index(name)] = value
    return tuple(fields)


def test_good_record_passes():
    assert bench.check_calibration("carry_below 1", GOOD, 0.3) == []
    assert bench.check_calibration("x", record(cycles="128"), 0.3) == []


@pytest.mark.parametrize("changes", [
    {"code": "32"}, {"code": "30"}, {"code": "x"},
    {"half": "0"}, {"short": "1"}, {"iso": "1"}, {"cycles": "129"},
    {"edges": "1"}, {"changes": "1"}, {"search": "2"}, {"narrow": "1"},
    {"residual": "0.8600"}, {"residual": "-0.8600"},
])
def test_bad_record_fails(changes):
    assert len(bench.check_calibration("x", record(**changes), 0.3)) == 1


def test_model_disagreeing_with_the_table_fails():
    assert len(bench.check_calibration("x", record(best="32"), 0.3)) == 1


def test_residual_not_judged_beyond_the_range():
    fields = record(code="0", best="0", residual="8.7700")
    assert bench.check_calibration("x", fields, 40.0) == []


def test_swapped_sign_is_caught():
    # the code of -0.3 mV reported for +0.3 mV
    failures = bench.check_calibration("x", record(code="32", residual="0.1800"), 0.3)
    assert failures == ["x: code 32, expected 31 (offset 0.3 mV)"]


# A WHOLE RUN'S OUTPUT

def test_known_output_passes():
    records, totals = bench.parse_output((CASES / "logic_output.txt").read_text())
    assert totals == {"cases": 3, "unknown_outputs": 0}
    assert bench.judge(records, totals, SMALL) == []


def test_known_output_with_a_wrong_code():
    text = (CASES / "logic_output.txt").read_text()
    text = text.replace("calibration second_reset 2 code=39", "calibration second_reset 2 code=40")
    records, totals = bench.parse_output(text)
    assert bench.judge(records, totals, SMALL) == [
        "second_reset 2: code 40, expected 39 (offset -7.6 mV)"]


def test_timeout_is_a_failure():
    text = (CASES / "logic_output.txt").read_text()
    text = re.sub(r"^calibration carry_below 1 .*$", "timeout carry_below 1", text, flags=re.M)
    records, totals = bench.parse_output(text)
    assert bench.judge(records, totals, SMALL) == ["carry_below 1: no cal_done"]


@pytest.mark.parametrize("old,new", [
    ("logic bench end\n", ""),                                    # cut short
    ("unknown_outputs = 0\n", ""),
    ("cycles=68 best=31", "cycles=x best=31"),                    # garbled field
    ("residual_mv=0.1100", "residual_mv=0.11.00"),
    ("cases = 3", "cases = 3\ncases = 3"),
    ("reset reset_mid 1 where=mid_search", "bench error: case line 3 has 12 fields\nreset"),
    ("calibration carry_below 1 code=31", "calibration carry_below 2 code=31"),   # out of order
    ("reset reset_mid 1 where=mid_search", "reset reset_mid 1 where=after_done"),
    ("cases = 3", "cases = 2"),
    ("logic bench end\n", "logic bench end\nunknown_outputs = 0\n"),
])
def test_garbled_output_fails(old, new):
    text = (CASES / "logic_output.txt").read_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        records, totals = bench.parse_output(text.replace(old, new, 1))
        bench.judge(records, totals, SMALL)


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_output("")


# THE BENCH IN ICARUS

def run_bench(rtl, work):
    return subprocess.run([sys.executable, str(RUN), "--rtl", str(rtl), "--work", str(work)],
                          capture_output=True, text=True, timeout=600)


def figure(out, name):
    found = re.findall(rf"^{name} = (\d+)$", out, re.M)
    assert len(found) == 1, out
    return int(found[0])


def test_bench_passes_the_logic(tmp_path):
    tool("iverilog")
    run = run_bench(RTL, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "failures") == 0
    assert figure(run.stdout, "unknown_outputs") == 0
    assert figure(run.stdout, "calibrations") == 34
    assert figure(run.stdout, "cal_cycles") == 68


# slips that a designer could make in rtl/cal_ctrl.sv, each planted in a copy
SLIPS = {
    "polarity": ("DOUT_ABOVE_ZERO = 1'b1", "DOUT_ABOVE_ZERO = 1'b0"),
    "majority_low": ("MAJORITY        = 4", "MAJORITY        = 3"),
    "majority_high": ("MAJORITY        = 4", "MAJORITY        = 5"),
    "six_votes": ("VOTES           = 7", "VOTES           = 6"),
    "short_wait": ("WAIT_CYCLES     = 4", "WAIT_CYCLES     = 3"),
    "bit_order": ("trim[bit_k] <= 1'b0;", "trim[3'd5 - bit_k] <= 1'b0;"),
    "last_bit_skipped": ("if (bit_k == 3'd0) begin", "if (bit_k == 3'd1) begin"),
    "gate_open": ("assign gate_en = (state != ST_DONE);", "assign gate_en = 1'b1;"),
    "gate_unlatched": ("assign gclk = clk_div & gate_en_l;", "assign gclk = clk_div & gate_en;"),
    "half_kept": ("                            half     <= 1'b1;\n", ""),
    "reset_synchronous": ("always_ff @(posedge clk or negedge rst_n)",
                          "always_ff @(posedge clk)"),
}


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_bench_catches_a_slip(tmp_path, name):
    old, new = SLIPS[name]
    text = RTL.read_text()
    assert text.count(old) == 1, f"{name}: the RTL no longer has '{old}'"
    rtl = tmp_path / "cal_ctrl.sv"
    rtl.write_text(text.replace(old, new))
    run = run_bench(rtl, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "failures") > 0


@pytest.mark.parametrize("old", ["            half     <= 1'b0;\n",
                                 "            trim     <= TRIM_MID;\n"])
def test_reset_test_finds_unknown_outputs(tmp_path, old):
    text = RTL.read_text()
    assert text.count(old) == 1
    rtl = tmp_path / "cal_ctrl.sv"
    rtl.write_text(text.replace(old, ""))
    run = run_bench(rtl, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "unknown_outputs") > 0


def test_missing_rtl_fails(tmp_path):
    run = run_bench(tmp_path / "none.sv", tmp_path)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "cal_ctrl.sv"
    rtl.write_text(RTL.read_text().replace("endmodule", ""))
    run = run_bench(rtl, tmp_path)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
