import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
BUILD = ROOT / "build" / "flow"


class FlowError(Exception):
    pass


def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={BUILD}", *targets]


def flow_variables(names):
    run = subprocess.run(make_command(*(f"print-{name}" for name in names)),
                         capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): ?(.*)$", run.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if run.returncode != 0 or missing:
        raise FlowError(f"flow variables not readable: {missing or run.stderr[-2000:]}")
    return {name: values[name].strip() for name in names}


def count_drc(report_text, log_text):
    """Detailed-route violations, from the report and from the router's last count."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"router counts {counts[-1]} violations, its report lists {listed}")
    return listed


def count_antenna(log_text):
    """Nets that break an antenna rule after routing (check_antennas' last count)."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", log_text)
    if not counts:
        raise FlowError("the router's log gives no antenna check")
    return int(counts[-1])


def parse_timing(text):
    """Figures printed by flow/timing.tcl for one corner."""
    names = ["unconstrained_endpoints", "check_setup_items", "electrical_violations",
             "setup_slack_ns", "hold_slack_ns"]
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]}")
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {found[0]}: no path was timed")
    for name in names[:3]:
        if figures[name] != int(figures[name]) or figures[name] < 0:
            raise FlowError(f"{name} is not a count: {figures[name]}")
    return figures


def worst(per_corner):
    """Worst figures over corners: the smallest slack, the largest count."""
    if not per_corner:
        raise FlowError("no corner was timed")
    counts = ["unconstrained_endpoints", "check_setup_items", "electrical_violations"]
    slacks = ["setup_slack_ns", "hold_slack_ns"]
    figures = {name: max(c[name] for c in per_corner.values()) for name in counts}
    figures.update({name: min(c[name] for c in per_corner.values()) for name in slacks})
    return figures


def summary(routing, antenna, per_corner):
    figures = worst(per_corner)
    return [
        f"route_violations = {routing}",
        f"antenna_violations = {antenna}",
        f"electrical_violations = {figures['electrical_violations']:g}",
        f"unconstrained_endpoints = {figures['unconstrained_endpoints']:g}",
        f"check_setup_items = {figures['check_setup_items']:g}",
        f"drc_errors = {routing + antenna}",
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
    ]


def check_constrained(per_corner):
    """Finding R7: an unconstrained endpoint makes every slack above meaningless."""
    figures = worst(per_corner)
    for name in ["unconstrained_endpoints", "check_setup_items"]:
        if figures[name] > 0:
            raise FlowError(f"{name} = {figures[name]:g} (see {BUILD}/timing_*.log)")


def run_flow():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    log = BUILD / "flow.log"
    with open(log, "w") as out:
        run = subprocess.run(make_command("finish"), stdout=out, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def time_corner(corner, liberty, variables):
    results = Path(variables["RESULTS_DIR"])
    for name in ["6_final.odb", "6_final.spef"]:
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    env = dict(os.environ, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
               LIBERTY=liberty, SDC=variables["SDC_FILE"])
    run = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                         capture_output=True, text=True, env=env)
    (BUILD / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed:\n{run.stderr[-2000:]}")
    return parse_timing(run.stdout)


def main():
    run_flow()

    variables = flow_variables(["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
                                "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = variables["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is '{variables['CORNERS']}', not slow and fast")

    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    for path in [reports / "5_route_drc.rpt", logs / "5_2_route.log"]:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    route_log = (logs / "5_2_route.log").read_text()
    routing = count_drc((reports / "5_route_drc.rpt").read_text(), route_log)
    antenna = count_antenna(route_log)

    per_corner = {}
    for corner in corners:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner}: one Liberty file expected, got {liberty}")
        per_corner[corner] = time_corner(corner, liberty[0], variables)
        for name, value in per_corner[corner].items():
            print(f"{corner}_{name} = {value:g}")

    for line in summary(routing, antenna, per_corner):
        print(line)
    check_constrained(per_corner)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
