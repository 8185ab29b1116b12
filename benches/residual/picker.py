#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
RTL = REPO / "rtl" / "cal_ctrl.sv"
TB = Path(__file__).resolve().parent / "picker_tb.sv"

# INPUTS (mV)
# offset32 is Vos(32, 0). For k < 5, w_k is Vos(32 + 2^k, 0) - Vos(32, 0), and wh is
# Vos(32, 1) - Vos(32, 0). Bit 5 is weighed at the carry, where the search decides it, as
# w5 = Vos(32, 0) - Vos(31, 0) + w0 + ... + w4. The linear comparator of picker_tb.sv then
# gives Vos(31, 0) exactly.
KEYS = ["offset32_mv"] + [f"w{k}_mv" for k in range(6)] + ["wh_mv"]
MAX_CLK_CYCLES = 1000   # bound of the Icarus run (clk cycles); done is due within 256
MAX_CODE = 63

_LINE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")
_RESULT = re.compile(r"^(code|half|cycles) = (\S+)$")


class PickerError(Exception):
    """The picker could not give a trustworthy code."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PickerError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PickerError(f"{what}: not finite: {text!r}")
    return value


def read_inputs(path):
    """Read FILE of "key = value" lines into (offset32_mv, [w0..w5], wh_mv).

    Every key must appear exactly once. Blank lines and # comments are skipped, and any other
    line fails.
    """
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise PickerError(f"cannot read {path}: {err}") from None
    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _LINE.match(line)
        if not m or m.group(1) not in KEYS:
            raise PickerError(f"{path}:{n}: garbled line: {line!r}")
        key = m.group(1)
        if key in values:
            raise PickerError(f"{path}:{n}: {key} given twice")
        values[key] = _number(m.group(2), f"{path}:{n}: {key}")
    missing = [k for k in KEYS if k not in values]
    if missing:
        raise PickerError(f"{path}: missing {', '.join(missing)}")
    return values["offset32_mv"], [values[f"w{k}_mv"] for k in range(6)], values["wh_mv"]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise PickerError(f"{name} not found on PATH")
    return path


def pick(offset32_mv, weights_mv, wh_mv, workdir, max_clk_cycles=MAX_CLK_CYCLES):
    """Run cal_ctrl in Icarus against the sample's comparator; return code, half, cycles."""
    weights = list(weights_mv)
    if len(weights) != 6:
        raise PickerError(f"6 weights needed (bit 0 first), got {len(weights)}")
    values = [_number(repr(offset32_mv), "offset32_mv")]
    values += [_number(repr(w), f"w{k}_mv") for k, w in enumerate(weights)]
    values.append(_number(repr(wh_mv), "wh_mv"))
    iverilog, vvp = _tool("iverilog"), _tool("vvp")

    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "picker.vvp"
    if image.exists():
        image.unlink()
    comp = subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(TB)],
                          capture_output=True, text=True)
    if comp.returncode != 0 or not image.exists():
        raise PickerError(f"iverilog failed:\n{comp.stdout}{comp.stderr}")

    args = [f"+{k}={float(v)!r}" for k, v in zip(KEYS, values)]
    args.append(f"+max_clk_cycles={int(max_clk_cycles)}")
    run = subprocess.run([vvp, "-n", str(image)] + args, capture_output=True, text=True,
                         cwd=work)
    out = run.stdout
    if run.returncode != 0:
        raise PickerError(f"vvp exited {run.returncode}:\n{out}{run.stderr}")
    errors = [l for l in out.splitlines() if l.startswith("ERROR") or "WARNING" in l]
    errors += [l for l in run.stderr.splitlines() if "WARNING" in l or "ERROR" in l]
    if errors:
        raise PickerError("Icarus run failed:\n" + "\n".join(errors))
    if "PICKER END" not in out.splitlines():
        raise PickerError(f"Icarus run ended without a result:\n{out}{run.stderr}")
    result = {}
    for line in out.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        key, text = m.groups()
        if key in result:
            raise PickerError(f"{key} printed twice")
        if not re.fullmatch(r"[0-9]+", text):
            raise PickerError(f"{key} is not a number (X or Z?): {text!r}")
        result[key] = int(text)
    if set(result) != {"code", "half", "cycles"}:
        raise PickerError(f"incomplete result: {result}\n{out}")
    if not 0 <= result["code"] <= MAX_CODE or result["half"] not in (0, 1):
        raise PickerError(f"result out of range: {result}")
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: picker.py FILE [WORKDIR]", file=sys.stderr)
        return 2
    try:
        offset32, weights, wh = read_inputs(argv[1])
        if len(argv) == 3:
            result = pick(offset32, weights, wh, argv[2])
        else:
            with tempfile.TemporaryDirectory(prefix="picker_") as work:
                result = pick(offset32, weights, wh, work)
    except PickerError as err:
        print(f"picker: {err}", file=sys.stderr)
        return 1
    for key in ("code", "half", "cycles"):
        print(f"{key} = {result[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
