import json
import math
import os
import re
import statistics
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "scout_slicer.toml")

# Benches whose figures come from the real-number model or the routed logic, not from the
# transistor netlists that a run folder's cells.spice lists.
SOURCE_OF_BENCH = {"model": "model", "logic": "model", "flow": "extraction"}

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_RUN_DIR = re.compile(r"^(\w+?)(?:_sample_(\d+))?$")
_EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by ")


class RunError(Exception):
    """A run folder, log or report that is missing or can't be read."""


# ---------------------------------------------------------------- CONFIGURATION

def load_config(path=CONFIG):
    """Rows and corners of a configuration and the files it includes, included rows first."""
    rows, corners = [], []
    _load(path, rows, corners, set())
    if not corners:
        raise RunError("%s: no [[corner]] in it or its includes" % path)
    return rows, corners


def _load(path, rows, corners, seen):
    if path in seen:
        raise RunError("%s is included twice" % path)
    seen.add(path)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise RunError("configuration %s: %s" % (path, e))
    if "include" in data:
        _load(os.path.join(ROOT, data["include"]), rows, corners, seen)
    corners += [c["name"] for c in data.get("corner", [])]
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise RunError("row %s: figure %r is not BENCH.NAME" % (spec["name"], spec["figure"]))
        rows.append({
            "name": spec["name"], "bench": bench, "figure": figure,
            "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
            "corners": spec.get("corners"), "samples": spec.get("samples", 0),
            "statistic": spec.get("statistic"), "stretch": spec.get("stretch", False),
        })


# ---------------------------------------------------------------- LOGS

def parse_figures(text):
    """Every "name = number" line of a log, as name -> list of values in printed order.

    A name printed with something other than a number maps to None in its list, so a figure
    that is asked for and garbled fails in figure(), while ngspice's other lines pass by.
    """
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        out.setdefault(m.group(1), []).append(value)
    return out


def log_path(run_dir):
    """run.log of a deck, command.log of a command bench, or None."""
    for name in ("run.log", "command.log"):
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            return path
    return None


def run_log(run_dir):
    """The figures a run printed."""
    path = log_path(run_dir)
    if path is None:
        raise RunError("%s: no run.log or command.log" % run_dir)
    with open(path, errors="replace") as f:
        return parse_figures(f.read())


def figure(figures, name, where):
    """The value printed under name; None when it was not printed (the run stopped first).
    A garbled value, or two values under one name that differ by more than their rounding
    (a meas line and an echo of it), raise RunError."""
    values = figures.get(name)
    if values is None:
        return None
    if any(v is None for v in values):
        raise RunError("%s: %s is printed with a value that is not a number" % (where, name))
    if max(values) - min(values) > 1e-5 * max(abs(v) for v in values):
        raise RunError("%s: %s is printed %d times with different values" % (where, name, len(values)))
    return values[0]


def extracted_cells(run_dir):
    """Cells that a run simulated from their extraction, from its cells.spice; None if absent."""
    path = os.path.join(run_dir, "cells.spice")
    if not os.path.exists(path):
        return None
    with open(path, errors="replace") as f:
        return sorted(m.group(1) for m in map(_EXTRACTED.match, f) if m)


# ---------------------------------------------------------------- RUN FOLDERS

def bench_runs(run_root, bench):
    """{(corner, sample): folder} of a bench's runs (sample 0 for a nominal run); {} if the bench
    did not run."""
    top = os.path.join(run_root, "spec", bench)
    if not os.path.isdir(top):
        return {}
    out = {}
    for name in sorted(os.listdir(top)):
        path = os.path.join(top, name)
        if not os.path.isdir(path):
            continue
        m = _RUN_DIR.match(name)
        if not m:
            raise RunError("%s: run folder name %r is not CORNER or CORNER_sample_N" % (top, name))
        out[(m.group(1), int(m.group(2) or 0))] = path
    return out


def sample_values(run_root, bench, name, corner, samples):
    """[(sample, value or None, folder)] of one figure at one corner: samples 1..N, or the
    nominal run (sample 0)."""
    runs = bench_runs(run_root, bench)
    wanted = range(1, samples + 1) if samples else [0]
    out = []
    for s in wanted:
        path = runs.get((corner, s))
        if path is None:
            raise RunError("%s/spec/%s: no run at %s%s" % (run_root, bench, corner,
                                                          " sample %d" % s if s else ""))
        out.append((s, figure(run_log(path), name, path), path))
    return out


def failure_line(run_dir):
    """The last line of a run's log that reports a failure, to say why a figure is missing."""
    path = log_path(run_dir)
    if path is None:
        return "no log"
    with open(path, errors="replace") as f:
        lines = [l.strip() for l in f if "FAILED" in l or "rror" in l]
    return lines[-1] if lines else "no failure reported in %s" % os.path.basename(path)


def worst(values, low=None, high=None):
    """The value nearest to failing its bounds: the largest under a lone max, the smallest under
    a lone min, the one with the least margin under both."""
    if not values:
        raise RunError("no values to take the worst of")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is not None and high is not None:
        return min(values, key=lambda v: min(v - low, high - v))
    raise RunError("a row with no bound has no worst value")


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise RunError("sigma needs two values or more, got %d" % len(values))
    return statistics.stdev(values)


# ---------------------------------------------------------------- REPORT

def load_report(run_root):
    path = os.path.join(run_root, "report.json")
    try:
        with open(path) as f:
            report = json.load(f)
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
    except OSError as e:
        raise RunError("no report: %s" % e)
    except (ValueError, KeyError, TypeError) as e:
        raise RunError("%s is not a sign-off report with a spec check: %s" % (path, e))
    return {"items": {i["name"]: i for i in items}, "notes": notes, "figures": figures,
            "verdict": report.get("verdict")}


def row_status(report, row):
    """met, unmet, not yet run, or for a stretch row printed or not measured, as signoff judged it."""
    if row["stretch"]:
        for note in report["notes"]:
            if note.startswith("stretch row %s, " % row["name"]):
                if "no [[bench]] named" in note:
                    return "not yet run"
                if "not measured" in note.split(":")[0]:
                    return "not measured (stretch)"
                if "(no limit)" in note:
                    return "reported (stretch)"
                if " met " in note.split(":")[0] + " ":
                    return "met (stretch)"
                return "missed (stretch)"
        raise RunError("report: no note for stretch row %s" % row["name"])
    item = report["items"].get(row["name"])
    if item is None:
        raise RunError("report: no item for row %s" % row["name"])
    if "no [[bench]] named" in item.get("text", ""):
        return "not yet run"
    if item["status"] == "pass":
        return "met"
    if item["status"] in ("fail", "error"):
        return "unmet, pending" if item.get("pending") else "unmet"
    raise RunError("report: row %s has status %r" % (row["name"], item["status"]))
