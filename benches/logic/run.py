import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "logic_tb.sv"
MODEL = ROOT / "model" / "slicer_model.sv"
RTL = ROOT / "rtl" / "cal_ctrl.sv"

# MODEL'S DAC
# Unequal bit weights, as a drawn DAC's are: the local step runs from 0.67 mV (carry 31 to 32)
# to 1.12 mV (carry 15 to 16) about a 1 mV step.
WEIGHTS_MV = (1.02, 1.97, 4.04, 7.93, 16.08, 31.71)
HALF_MV = 0.48

# LIMITS
MAX_CYCLES = 128            # divided cycles from rst_n's release to cal_done
RESIDUAL_LIMIT_MV = 0.85    # half the 1 mV step, plus 0.35 mV for the weights' spread at a carry
DEAD_BAND_MV = 0.1          # the model leaves smaller offsets undecided: cases keep clear of it

# CASES
# name, scenario, offset and the offset after the reset in mV, decision errors (the first
# burst of every period of clk decisions inverted), divided cycles into the search at the reset,
# reset pulse in ps (0: held 3 clk cycles)
NONE = (0, 0)
SPREAD = (3, 1)      # 2 or 3 wrong votes of each bit's 7
THREE = (14, 6)      # exactly 3 wrong votes in any 7 in a row
CASES = [
    ("carry_below", "basic", 0.3, 0.0, NONE, 0, 0),           # 31
    ("carry_above", "basic", -0.3, 0.0, NONE, 0, 0),          # 32
    ("positive", "basic", 5.2, 0.0, NONE, 0, 0),              # 26
    ("negative", "basic", -9.4, 0.0, NONE, 0, 0),             # 41
    ("negative_large", "basic", -17.3, 0.0, NONE, 0, 0),      # 49
    ("boundary_below", "basic", -13.11, 0.0, NONE, 0, 0),     # 45, Vos(45) = -0.12 mV
    ("boundary_above", "basic", -12.87, 0.0, NONE, 0, 0),     # 44, Vos(45) = +0.12 mV
    ("carry16_at", "basic", 15.5, 0.0, NONE, 0, 0),           # 16
    ("carry16_under", "basic", 16.9, 0.0, NONE, 0, 0),        # 14
    ("end_low", "basic", 31.2, 0.0, NONE, 0, 0),              # 0
    ("end_low_next", "basic", 30.5, 0.0, NONE, 0, 0),         # 1
    ("end_high", "basic", -31.3, 0.0, NONE, 0, 0),            # 63
    ("end_high_next", "basic", -30.6, 0.0, NONE, 0, 0),       # 62
    ("beyond_low", "basic", 40.0, 0.0, NONE, 0, 0),           # 0
    ("beyond_high", "basic", -40.0, 0.0, NONE, 0, 0),         # 63
    ("spread_carry_below", "basic", 0.3, 0.0, SPREAD, 0, 0),
    ("spread_carry_above", "basic", -0.3, 0.0, SPREAD, 0, 0),
    ("spread_positive", "basic", 5.2, 0.0, SPREAD, 0, 0),
    ("spread_negative", "basic", -9.4, 0.0, SPREAD, 0, 0),
    ("three_carry_below", "basic", 0.3, 0.0, THREE, 0, 0),
    ("three_carry_above", "basic", -0.3, 0.0, THREE, 0, 0),
    ("three_positive", "basic", 5.2, 0.0, THREE, 0, 0),
    ("three_negative_large", "basic", -17.3, 0.0, THREE, 0, 0),
    ("three_end_low_next", "basic", 30.5, 0.0, THREE, 0, 0),
    ("three_small", "basic", -2.4, 0.0, THREE, 0, 0),         # 34
    ("second_reset", "second_reset", 3.3, -7.6, NONE, 0, 0),          # 28, then 39
    ("second_reset_three", "second_reset", 8.8, -24.6, THREE, 0, 0),  # 22, then 56
    ("reset_at_start", "mid_reset", 3.3, -7.6, NONE, 1, 0),
    ("reset_early", "mid_reset", 3.3, -7.6, NONE, 20, 0),
    ("reset_mid", "mid_reset", 3.3, -7.6, NONE, 37, 0),
    ("reset_last_bit", "mid_reset", 3.3, -7.6, NONE, 66, 0),
    ("reset_pulse", "mid_reset", 3.3, -7.6, NONE, 37, 150),
]


class BenchError(Exception):
    pass


def offset_mv(offset, code, half, weights=WEIGHTS_MV, half_mv=HALF_MV):
    """Vos(c, h) = offset + sum_k w_k (b_k(c) - b_k(32)) + wh h, as the model has it."""
    total = offset + half_mv * half
    for k, weight in enumerate(weights):
        total += weight * (((code >> k) & 1) - ((32 >> k) & 1))
    return total


def best_code(offset, weights=WEIGHTS_MV):
    """The largest code whose Vos(c, 0) is at or below zero, else 0."""
    best = 0
    for code in range(64):
        if offset_mv(offset, code, 0, weights) <= 0.0:
            best = code
    return best


def in_range(offset, weights=WEIGHTS_MV):
    """Whether the offset lies within the trim range, where the residual is bounded."""
    return offset_mv(offset, 0, 0, weights) <= 0.0 < offset_mv(offset, 63, 0, weights) + weights[0]


def check_cases(cases=CASES, weights=WEIGHTS_MV, half_mv=HALF_MV):
    """The case table's own limits: no offset in the model's dead band, and room for the
    residual at every step of the weights."""
    names = [case[0] for case in cases]
    if len(set(names)) != len(names):
        raise BenchError("case names repeat")
    for name, scenario, first, second, flip, mid, pulse in cases:
        if scenario not in ("basic", "second_reset", "mid_reset"):
            raise BenchError(f"{name}: unknown scenario {scenario}")
        offsets = [first] if scenario == "basic" else [first, second]
        for offset in offsets:
            closest = min(abs(offset_mv(offset, code, 0, weights)) for code in range(64))
            if closest < DEAD_BAND_MV:
                raise BenchError(f"{name}: offset {offset} mV lies {closest:.3f} mV from a "
                                 f"decision threshold")
    steps = [offset_mv(0, c + 1, 0, weights) - offset_mv(0, c, 0, weights) for c in range(63)]
    if max(half_mv, max(steps) - half_mv) > RESIDUAL_LIMIT_MV:
        raise BenchError("the weights' largest step leaves no room for the residual limit")


def write_cases(path, cases=CASES, weights=WEIGHTS_MV, half_mv=HALF_MV):
    lines = []
    for name, scenario, first, second, flip, mid, pulse in cases:
        numbers = [first, second, *weights, half_mv]
        lines.append(" ".join([name, scenario] + [f"{x:.6f}" for x in numbers]
                              + [str(flip[0]), str(flip[1]), str(mid), str(pulse)]))
    Path(path).write_text("\n".join(lines) + "\n")


# OUTPUT OF THE BENCH
RESET = re.compile(r"^reset (\w+) (\d+) where=(\w+) done_low=([01]) reset_state=([01]) "
                   r"held=([01])$")
CALIBRATION = re.compile(r"^calibration (\w+) (\d+) code=(\S+) half=(\S+) short=(\S+) iso=(\S+) "
                         r"cycles=(\d+) best=(\d+) residual_mv=(\S+) gclk_edges=(\d+) "
                         r"output_changes=(\d+) search_errors=(\d+) narrow_pulses=(\d+)$")
TIMEOUT = re.compile(r"^timeout (\w+) (\d+)$")
KEYWORDS = ("reset", "calibration", "timeout", "cases", "unknown_outputs", "logic bench",
            "bench error")


def parse_output(text):
    """Records of the Icarus run, in order; a garbled or missing part raises BenchError."""
    records = []
    totals = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(KEYWORDS):
            continue
        if line.startswith("bench error"):
            raise BenchError(line)
        if ended:
            raise BenchError(f"output after the end: {line}")
        if line == "logic bench end":
            ended = True
            continue
        match = re.match(r"^(cases|unknown_outputs) = (\d+)$", line)
        if match:
            if match.group(1) in totals:
                raise BenchError(f"{match.group(1)} printed twice")
            totals[match.group(1)] = int(match.group(2))
            continue
        for kind, pattern in (("reset", RESET), ("calibration", CALIBRATION),
                              ("timeout", TIMEOUT)):
            match = pattern.match(line)
            if match:
                records.append((kind, match.groups()))
                break
        else:
            raise BenchError(f"garbled line: {line}")
    if not ended:
        raise BenchError("the bench did not reach its end")
    for name in ("cases", "unknown_outputs"):
        if name not in totals:
            raise BenchError(f"{name} not printed")
    return records, totals


def expected_records(case):
    """(kind, index, where or offset) in the order the scenario gives them."""
    name, scenario, first, second = case[:4]
    if scenario == "basic":
        return [("reset", 0, "start"), ("calibration", 1, first)]
    if scenario == "second_reset":
        return [("reset", 0, "start"), ("calibration", 1, first),
                ("reset", 1, "after_done"), ("calibration", 2, second)]
    return [("reset", 0, "start"), ("reset", 1, "mid_search"), ("calibration", 2, second)]


def check_reset(label, fields):
    where, done_low, state, held = fields[2:]
    failures = []
    if done_low != "1":
        failures.append(f"{label}: cal_done did not fall at once with rst_n ({where})")
    if state != "1":
        failures.append(f"{label}: outputs not in the reset state ({where})")
    if held != "1":
        failures.append(f"{label}: reset state not held ({where})")
    return failures


def as_int(text):
    return int(text) if re.fullmatch(r"\d+", text) else None


def check_calibration(label, fields, offset, weights=WEIGHTS_MV):
    code, half, short, iso, cycles, best, residual, edges, changes, search, narrow = fields[2:]
    failures = []
    expected = best_code(offset, weights)
    if as_int(best) != expected:
        failures.append(f"{label}: the model's best code {best} is not the table's {expected}")
    if as_int(code) is None:
        failures.append(f"{label}: code is {code}")
    elif int(code) != expected:
        failures.append(f"{label}: code {code}, expected {expected} (offset {offset} mV)")
    try:
        residual = float(residual)
    except ValueError:
        raise BenchError(f"{label}: residual_mv is {residual}")
    if in_range(offset, weights) and abs(residual) > RESIDUAL_LIMIT_MV:
        failures.append(f"{label}: residual {residual:.4f} mV over {RESIDUAL_LIMIT_MV} mV")
    if (half, short, iso) != ("1", "0", "0"):
        failures.append(f"{label}: after cal_done half={half} short={short} iso={iso}")
    if int(cycles) > MAX_CYCLES:
        failures.append(f"{label}: cal_done after {cycles} divided cycles (max {MAX_CYCLES})")
    if int(edges) != 0:
        failures.append(f"{label}: the gated clock ran {edges} edges after cal_done")
    if int(changes) != 0:
        failures.append(f"{label}: outputs changed {changes} times after cal_done")
    if int(search) != 0:
        failures.append(f"{label}: inputs not joined and isolated in {search} search cycles")
    if int(narrow) != 0:
        failures.append(f"{label}: {narrow} narrow pulses of the gated clock")
    return failures


def judge(records, totals, cases=CASES, weights=WEIGHTS_MV):
    """Failures, one line each, from the records of a whole run."""
    failures = []
    if totals["cases"] != len(cases):
        raise BenchError(f"the bench ran {totals['cases']} cases of {len(cases)}")
    if not records or records[0][0] != "reset" or records[0][1][:3] != ("power_up", "0", "start"):
        raise BenchError("no power-up record")
    failures += check_reset("power_up", records[0][1])
    position = 1
    for case in cases:
        for kind, index, detail in expected_records(case):
            label = f"{case[0]} {index}"
            if position >= len(records):
                raise BenchError(f"{label}: no {kind} record")
            got_kind, fields = records[position]
            position += 1
            if fields[:2] != (case[0], str(index)):
                raise BenchError(f"{label}: found the record of {fields[0]} {fields[1]}")
            if got_kind == "timeout":
                failures.append(f"{label}: no cal_done")
            elif got_kind != kind:
                raise BenchError(f"{label}: a {got_kind} record where {kind} was due")
            elif kind == "reset":
                if fields[2] != detail:
                    raise BenchError(f"{label}: reset at {fields[2]}, due at {detail}")
                failures += check_reset(label, fields)
            else:
                failures += check_calibration(label, fields, detail, weights)
    if position != len(records):
        raise BenchError(f"{len(records) - position} records left over")
    return failures


def simulate(rtl, work, cases=CASES):
    for path in (rtl, MODEL, BENCH):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    work = Path(work)
    image = work / "logic.vvp"
    cases_file = work / "logic_cases.txt"
    write_cases(cases_file, cases)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(MODEL),
                            str(BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+cases={cases_file}"],
                         capture_output=True, text=True)
    (work / "logic_icarus.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--work")
    args = parser.parse_args(argv)

    check_cases()
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if work:
        Path(work).mkdir(parents=True, exist_ok=True)
        output = simulate(args.rtl, work)
    else:
        with tempfile.TemporaryDirectory() as temporary:
            output = simulate(args.rtl, temporary)

    records, totals = parse_output(output)
    failures = judge(records, totals)
    for failure in failures:
        print(f"FAIL {failure}")
    calibrations = [fields for kind, fields in records if kind == "calibration"]
    print(f"calibrations = {len(calibrations)}")
    if calibrations:
        print(f"cal_cycles = {max(int(fields[6]) for fields in calibrations)}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
