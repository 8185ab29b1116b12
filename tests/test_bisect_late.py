import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CONTROLLER = REPO / "benches" / "residual" / "bisect_ctl.v"
STUB = REPO / "tests" / "cases" / "bisect_late_tb.sv"
TRIP = -688          # counts: -4.3 mV of the stub's offset at 6.25 uV


def run(tmp_path, **params):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH: this check cannot run"
    (tmp_path / "residual_code.txt").write_text("28 1\n")
    image = tmp_path / "late.vvp"
    args = [f"-Pbisect_late_tb.{k}={v}" for k, v in params.items()]
    subprocess.run(["iverilog", "-g2012", *args, "-o", str(image), str(CONTROLLER), str(STUB)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    return out, (tmp_path / "residual_results.txt").read_text()


def intervals(results):
    return {m[0]: (int(m[1]), int(m[2]))
            for m in re.findall(r"^bisect (\w+) .* lo (-?\d+) hi (-?\d+)$", results, re.M)}


# LATE READS
def test_late_decisions_are_read_again(tmp_path):
    out, results = run(tmp_path, X_EDGE=20, X_COUNT=3, X_HOLD_PS=2400)
    assert "FINISHED" in out
    assert re.search(r"^done at \d+ ps, \d+ measured and \d+ preset edges, 3 late reads$",
                     results, re.M)
    found = intervals(results)
    assert len(found) == 10
    for lo, hi in found.values():
        assert lo <= TRIP <= hi and hi - lo == 4


def test_no_late_read_without_need(tmp_path):
    out, results = run(tmp_path, X_COUNT=0)
    assert "FINISHED" in out
    assert ", 0 late reads" in results


def test_still_unknown_after_the_late_read_fails(tmp_path):
    out, results = run(tmp_path, X_EDGE=20, X_COUNT=1, X_HOLD_PS=3000)
    assert "ERROR" in out
    assert re.search(r"^error unknown dout", results, re.M)
    assert "done at" not in results
