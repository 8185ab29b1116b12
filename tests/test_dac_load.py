import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dac_load.sp"
STANDIN = ROOT / "tests" / "cases" / "dac_load_standin.spice"


def run_bench(tmp_path, rop, cop, ron, con, drop_dac=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing: the dac_load tests can't run")
    standin = STANDIN.read_text()
    if drop_dac:
        standin = re.sub(r"\.subckt trimdac.*?\.ends trimdac\n", "", standin, flags=re.S)
    body = BENCH.read_text().replace(".include cells/slicer_analog.spice", standin)
    header = (f".param vdd=1.2\n.param vcm=0.8\n.temp 27\n"
              f".param rop={rop} cop={cop} ron={ron} con={con}\n")
    lines = body.splitlines(keepends=True)
    deck = lines[0] + header + "".join(lines[1:])
    path = tmp_path / "dac_load.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figs = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return out.returncode, figs


def close(a, b, rel=0.01):
    return abs(a - b) <= rel * abs(b)


# (rop, cop, ron, con) and the figures expected: each output's own, then the worse of the two.
# The third case puts the larger capacitance on op and the smaller resistance on on, so that the
# two worse figures must come from different outputs.
CASES = [
    (("20k", "10f", "40k", "6f"), dict(c_op_ff=10, r_op_kohm=20, c_on_ff=6, r_on_kohm=40,
                                       c_ff=10, r_kohm=20)),
    (("40k", "6f", "20k", "10f"), dict(c_op_ff=6, r_op_kohm=40, c_on_ff=10, r_on_kohm=20,
                                       c_ff=10, r_kohm=20)),
    (("40k", "10f", "20k", "6f"), dict(c_op_ff=10, r_op_kohm=40, c_on_ff=6, r_on_kohm=20,
                                       c_ff=10, r_kohm=20)),
]


@pytest.mark.parametrize("dac, want", CASES, ids=["op_worse", "on_worse", "split"])
def test_known_answer(tmp_path, dac, want):
    rc, f = run_bench(tmp_path, *dac)
    assert rc == 0
    assert close(f["vop_v"], 0.90) and close(f["von_v"], 0.85)   # stand-in outputs, read from X1
    for name, value in want.items():
        assert close(f[name], value), (name, f.get(name), value)


def test_missing_dac_fails(tmp_path):
    rc, f = run_bench(tmp_path, "20k", "10f", "40k", "6f", drop_dac=True)
    assert rc != 0
    assert "c_ff" not in f and "r_kohm" not in f
