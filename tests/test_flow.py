import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SDC = REPO / "flow" / "cal_ctrl.sdc"
TIMING = REPO / "flow" / "timing.tcl"
RTL = REPO / "rtl" / "cal_ctrl.sv"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
SLOW_LIB = PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"

spec = importlib.util.spec_from_file_location("flow_run", REPO / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not on PATH: this check cannot run"
    return path


# DRC AND ANTENNA COUNTS

def test_drc_count_known_answer():
    report = (CASES / "flow_drc.txt").read_text()
    assert flow.count_drc(report, (CASES / "flow_route.txt").read_text()) == 3


def test_drc_count_must_agree_with_the_router():
    report = (CASES / "flow_drc.txt").read_text()
    log = (CASES / "flow_route.txt").read_text().replace("= 3.", "= 2.")
    with pytest.raises(flow.FlowError):
        flow.count_drc(report, log)


def test_drc_count_needs_the_router_log():
    with pytest.raises(flow.FlowError):
        flow.count_drc("", "")


def test_clean_route_counts_zero():
    assert flow.count_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_antenna_takes_the_last_check():
    assert flow.count_antenna((CASES / "flow_route.txt").read_text()) == 2
    with pytest.raises(flow.FlowError):
        flow.count_antenna("[INFO DRT-0199]   Number of violations = 0.\n")


# TIMING FIGURES

def test_timing_known_answer():
    figures = flow.parse_timing((CASES / "flow_timing_slow.txt").read_text())
    assert figures == {"unconstrained_endpoints": 0, "check_setup_items": 0,
                       "electrical_violations": 0, "setup_slack_ns": 0.0463,
                       "hold_slack_ns": 0.2903}


@pytest.mark.parametrize("old,new", [
    ("hold_slack_ns = 0.2903\n", ""),                                    # missing
    ("setup_slack_ns = 0.0463", "setup_slack_ns = none"),                 # no path timed
    ("setup_slack_ns = 0.0463", "setup_slack_ns = INF"),
    ("setup_slack_ns = 0.0463", "setup_slack_ns = 0.04.63"),              # garbled
    ("hold_slack_ns = 0.2903", "hold_slack_ns = 0.2903\nhold_slack_ns = 0.3"),   # twice
    ("unconstrained_endpoints = 0", "unconstrained_endpoints = 1.5"),     # not a count
])
def test_timing_garbled_fails(old, new):
    text = (CASES / "flow_timing_slow.txt").read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text.replace(old, new))


def corner(setup, hold, unconstrained=0, items=0):
    return {"unconstrained_endpoints": unconstrained, "check_setup_items": items,
            "electrical_violations": 0, "setup_slack_ns": setup, "hold_slack_ns": hold}


@pytest.mark.parametrize("first,second", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(first, second):
    per_corner = {first: corner(0.05, 0.30), second: corner(0.52, 0.12)}
    figures = flow.worst(per_corner)
    assert figures["setup_slack_ns"] == 0.05
    assert figures["hold_slack_ns"] == 0.12
    per_corner = {first: corner(-0.02, 0.30, unconstrained=2), second: corner(0.52, -0.01)}
    figures = flow.worst(per_corner)
    assert figures["setup_slack_ns"] == -0.02
    assert figures["hold_slack_ns"] == -0.01
    assert figures["unconstrained_endpoints"] == 2


def test_summary_known_answer():
    lines = flow.summary(3, 2, {"slow": corner(0.0463, 0.2903), "fast": corner(0.5175, 0.1194)})
    assert "drc_errors = 5" in lines
    assert "setup_slack_ns = 0.0463" in lines
    assert "hold_slack_ns = 0.1194" in lines


@pytest.mark.parametrize("key", ["unconstrained_endpoints", "check_setup_items"])
def test_unconstrained_endpoint_fails_the_flow(key):
    clean = {"slow": corner(0.05, 0.3), "fast": corner(0.5, 0.1)}
    flow.check_constrained(clean)
    for name in ("slow", "fast"):
        per_corner = {"slow": corner(0.05, 0.3), "fast": corner(0.5, 0.1)}
        per_corner[name][key] = 1
        with pytest.raises(flow.FlowError):
            flow.check_constrained(per_corner)


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.make_command("finish")


# CONSTRAINTS ON A SYNTHESISED NETLIST

@pytest.fixture(scope="module")
def design(tmp_path_factory):
    assert SLOW_LIB.is_file(), f"{SLOW_LIB} is missing: this check cannot run"
    work = tmp_path_factory.mktemp("flow_sdc")
    netlist = work / "cal_ctrl.v"
    run = subprocess.run([tool("yosys"), "-q", "-p",
                          f"read_slang {RTL}; synth -top cal_ctrl; "
                          f"dfflibmap -liberty {SLOW_LIB}; abc -liberty {SLOW_LIB}; "
                          f"opt_clean; write_verilog -noattr {netlist}"],
                         cwd=work, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    odb = work / "cal_ctrl.odb"
    script = work / "odb.tcl"
    script.write_text(f"read_lef {PLATFORM}/lef/sg13g2_tech.lef\n"
                      f"read_lef {PLATFORM}/lef/sg13g2_stdcell.lef\n"
                      f"read_verilog {netlist}\nlink_design cal_ctrl\nwrite_db {odb}\n")
    run = subprocess.run([tool("openroad"), "-no_init", "-exit", str(script)], cwd=work,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and odb.is_file(), run.stdout + run.stderr
    return work, odb


def time_with(design, sdc_text):
    work, odb = design
    sdc = work / "constraints.sdc"
    sdc.write_text(sdc_text)
    env = dict(os.environ, ODB=str(odb), SPEF="", LIBERTY=str(SLOW_LIB), SDC=str(sdc))
    run = subprocess.run([tool("openroad"), "-no_init", "-exit", str(TIMING)], cwd=work,
                         env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return flow.parse_timing(run.stdout)


def test_constraints_leave_no_endpoint_unconstrained(design):
    figures = time_with(design, SDC.read_text())
    assert figures["unconstrained_endpoints"] == 0
    assert figures["check_setup_items"] == 0


@pytest.mark.parametrize("pattern,lines", [
    (r"^set_input_delay .*\n", 1),               # dout's crossing undeclared
    (r"^create_generated_clock .*\n", 1),        # the divided clock missing (finding R7)
    (r"^set_output_delay .*\n", 2),              # outputs unconstrained
])
def test_missing_constraint_is_found(design, pattern, lines):
    text, count = re.subn(pattern, "", SDC.read_text(), flags=re.M)
    assert count == lines
    figures = time_with(design, text)
    assert figures["unconstrained_endpoints"] + figures["check_setup_items"] > 0
