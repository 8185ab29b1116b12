#!/usr/bin/env python3

import math
import os
import random
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODEL = ROOT / "model" / "slicer_model.sv"
LOGIC = ROOT / "rtl" / "cal_ctrl.sv"
TB = HERE / "model_tb.sv"
TOP = ROOT / "cells" / "slicer_analog.spice"

# DELAY AGAINST OVERDRIVE
# The 10 mV cycles come first (two to warm up, then two of each edge), then each fitting
# overdrive as one rising and one falling decision. 10 mV itself is never fitted.
REF_MV = 10.0
REF_CYCLES = 6
FIT_MV = (7.0, 5.0, 3.0, 14.0, 20.0, 40.0)
PERIOD_PS = 800.0
FIRST_EDGE_PS = 100.0
TSTEP = "10p"               # largest step; 1p moved no delay by more than 1 ps at tt

# OFFSETS AND WEIGHTS (DC)
# Points are (differential input in V, code, half). The order avoids flipping many bits at
# once, which costs the solver a gmin stepping.
GAIN_STEP_V = 5e-3
DC_POINTS = [(-GAIN_STEP_V, 32, 0), (GAIN_STEP_V, 32, 0), (0.0, 32, 0), (0.0, 32, 1),
             (0.0, 33, 0), (0.0, 34, 0), (0.0, 36, 0), (0.0, 40, 0), (0.0, 48, 0),
             (0.0, 63, 0), (0.0, 31, 0)]
SLICING_POINT = 3           # code 32, rounding cell final: the noise and the transient
DC_INSTANCES = 24

# The mismatched copies step through the same points in a transient, each point held 1.5 ns.
# A DC sweep turns a bit on in one copy only by gmin stepping, which with 24 copies took twice
# as long at ss_cold. The sigmas need no full settling.
MM_POINTS = [p for p in DC_POINTS if p[1] != 63]
MM_HOLD_PS = 1500.0

# LATCH OFFSET
# Measured on the latch alone, driven from a bench-side source that stands in for the preamp's
# output, and referred to the input by the nominal preamp gain.
LATCH_INSTANCES = 16
LATCH_RANGE_V = 0.064       # bisection reach at the latch input, over 5 sigma
LATCH_DECISIONS = 6         # last step 1 mV at the latch, about 0.3 mV at the slicer input
LATCH_PERIOD_PS = 1200.0    # clock high 400 ps as in slicing, a longer precharge settles the source
LATCH_SOURCE_OHM = 1800     # about the preamp's output
LATCH_SOURCE_F = 20e-15
LATCH_SAMPLE_PS = (-50.0, -10.0)   # from the end of evaluation: the split's sign is taken
LATCH_UPDATE_PS = (50.0, 150.0)    # and the input stepped, in the precharge

# YIELD
SAMPLES = 500
SAMPLE_SEED = 1
NOISE_SEED = 1000
RESIDUAL_LIMIT_MV = 1.5


class BenchError(Exception):
    """A simulation, fit or parse that failed."""


# WAVEFORMS AND DELAYS

def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    out = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0.0 <= b) if rising else (a > 0.0 >= b):
            out.append(times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a))
    return out


def first_after(events, start, stop):
    for t in events:
        if start <= t < stop:
            return t
    return None


def edge_delays(times, clk, dout, vdd, signs, period):
    """Delay from each clock rising crossing to the dout crossing that its input asks for
    (sign > 0: dout rises), within the same period. A missing crossing fails."""
    edges = crossings(times, clk, vdd / 2.0, True)
    if len(edges) < len(signs):
        raise BenchError("%d clock edges, %d decisions expected" % (len(edges), len(signs)))
    rises = crossings(times, dout, vdd / 2.0, True)
    falls = crossings(times, dout, vdd / 2.0, False)
    delays = []
    for k, sign in enumerate(signs):
        t = first_after(rises if sign > 0 else falls, edges[k], edges[k] + period)
        if t is None:
            raise BenchError("decision %d (%s) did not reach dout within its period"
                             % (k, "rise" if sign > 0 else "fall"))
        delays.append(t - edges[k])
    return edges, delays


def worse_edge(rise_delays, fall_delays):
    """The delay that counts, as benches/delay.sp takes it: the worse of each edge's worst."""
    if not rise_delays or not fall_delays:
        raise BenchError("a delay needs both edges")
    return max(max(rise_delays), max(fall_delays))


def fit_log(overdrives_v, delays_ps, vref_v):
    """Least squares of delay = t0 + tau * ln(vref / v); returns t0, tau and the rms error."""
    if len(overdrives_v) != len(delays_ps) or len(overdrives_v) < 3:
        raise BenchError("a fit needs at least three overdrives")
    if min(overdrives_v) <= 0.0:
        raise BenchError("overdrive must be positive")
    xs = [math.log(vref_v / v) for v in overdrives_v]
    n = float(len(xs))
    mx, my = sum(xs) / n, sum(delays_ps) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0.0:
        raise BenchError("a fit needs distinct overdrives")
    tau = sum((x - mx) * (y - my) for x, y in zip(xs, delays_ps)) / sxx
    t0 = my - tau * mx
    rms = math.sqrt(sum((t0 + tau * x - y) ** 2 for x, y in zip(xs, delays_ps)) / n)
    if not tau > 0.0:
        raise BenchError("fitted tau %.3g ps is not positive" % tau)
    return t0, tau, rms


def input_sequence():
    """Differential inputs of the transient's decisions, in V, and the cycles they fill."""
    seq = [REF_MV * 1e-3 * (1 if k % 2 == 0 else -1) for k in range(REF_CYCLES)]
    for mv in FIT_MV:
        seq += [mv * 1e-3, -mv * 1e-3]
    return seq


def delays_by_overdrive(seq, delays):
    """{overdrive in mV: (rise delays, fall delays)}, the warm-up cycles left out."""
    out = {}
    for k, (v, d) in enumerate(zip(seq, delays)):
        if k < 2:
            continue
        mv = round(abs(v) * 1e3, 6)
        rise, fall = out.setdefault(mv, ([], []))
        (rise if v > 0 else fall).append(d)
    return out


# OFFSETS AND WEIGHTS

def offsets(diffs, points=DC_POINTS):
    """Input-referred offsets from the differential outputs (op - on) at the DC points.
    Vos = (op - on) / gain at zero input: dout = 1 when vin + Vos > 0."""
    if len(diffs) != len(points):
        raise BenchError("%d DC points, %d expected" % (len(diffs), len(points)))
    gain = (diffs[1] - diffs[0]) / (points[1][0] - points[0][0])
    if not gain > 0.0:
        raise BenchError("preamp gain %.3g is not positive" % gain)
    vos = {}
    for (vin, code, half), d in zip(points, diffs):
        if vin == 0.0:
            vos[(code, half)] = d / gain
    return gain, vos


def weights(vos):
    """Offset at 32, weights w0..w5 and wh in V, as the residual bench defines them: w5 is
    the weight at the major carry, so Vos(31, 0) comes out exact."""
    base = vos[(32, 0)]
    w = [vos[(32 + (1 << k), 0)] - base for k in range(5)]
    w.append(base - vos[(31, 0)] + sum(w))
    return base, w, vos[(32, 1)] - base


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise BenchError("a sigma needs two values")
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def draw_samples(nominal, sigmas, count, seed):
    """Offsets and weights drawn independently about the nominal values at the measured
    sigmas: each sample is (vos, [w0..w5], wh), in V."""
    vos0, w0, wh0 = nominal
    svos, sw, swh = sigmas
    rng = random.Random(seed)
    out = []
    for _ in range(count):
        vos = rng.gauss(vos0, svos)
        w = [rng.gauss(m, s) for m, s in zip(w0, sw)]
        out.append((vos, w, rng.gauss(wh0, swh)))
    return out


# PARSING

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_columns(path, count):
    """wrdata output: one row a point, each vector as (scale, value); returns count value
    columns and the scale of the first."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise BenchError("no simulation output: %s" % err)
    scale, cols = [], [[] for _ in range(count)]
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * count:
            raise BenchError("%s: %d columns, %d expected" % (path, len(parts), 2 * count))
        try:
            nums = [float(p) for p in parts]
        except ValueError:
            raise BenchError("%s: unreadable line %r" % (path, line[:60]))
        if not all(math.isfinite(x) for x in nums):
            raise BenchError("%s: a value is not finite" % path)
        scale.append(nums[0])
        for j in range(count):
            cols[j].append(nums[2 * j + 1])
    if not scale:
        raise BenchError("%s is empty" % path)
    return scale, cols


def named_values(text, names):
    """'name = number' lines of a log, each name exactly once."""
    out = {}
    for name in names:
        found = re.findall(r"^\s*%s\s*=\s*(%s)\s*$" % (re.escape(name), _NUMBER), text, re.M)
        if len(found) != 1:
            raise BenchError("%s: found %d times in the log" % (name, len(found)))
        out[name] = float(found[0])
    return out


def parse_model_delay(text, cycles):
    """The delay run's lines 'edge K rise|fall PS' for every cycle, in order."""
    rise, fall = {}, {}
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line.startswith("error"):
            raise BenchError("model bench: " + line)
        m = re.fullmatch(r"edge (\d+) (rise|fall) (%s|none)" % _NUMBER, line)
        if m:
            k = int(m.group(1))
            if m.group(3) == "none":
                raise BenchError("the model did not decide at edge %d" % k)
            if k in rise or k in fall:
                raise BenchError("edge %d twice" % k)
            if (m.group(2) == "rise") != (k % 2 == 0):
                raise BenchError("edge %d went the wrong way" % k)
            (rise if m.group(2) == "rise" else fall)[k] = float(m.group(3))
            continue
        m = re.fullmatch(r"done (\d+)", line)
        if m:
            done = int(m.group(1))
            continue
        raise BenchError("model bench: unreadable line %r" % line)
    if done != cycles or sorted(list(rise) + list(fall)) != list(range(cycles)):
        raise BenchError("the model's delay run is incomplete")
    return rise, fall


def parse_yield(text, count):
    """The calibration run's lines 'sample I code C half H cycles N residual_mv R'; every
    sample exactly once; returns {index: (code, half, cycles, residual_mv)}."""
    out, done = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish" in line:
            continue
        if line.startswith("error"):
            raise BenchError("model bench: " + line)
        m = re.fullmatch(r"sample (\d+) code (\d+) half ([01]) cycles (\d+) residual_mv (%s)"
                         % _NUMBER, line)
        if m:
            k = int(m.group(1))
            if k in out:
                raise BenchError("sample %d twice" % k)
            code = int(m.group(2))
            if code > 63:
                raise BenchError("sample %d: code %d" % (k, code))
            out[k] = (code, int(m.group(3)), int(m.group(4)), float(m.group(5)))
            continue
        m = re.fullmatch(r"sample (\d+) (timeout|unknown)", line)
        if m:
            raise BenchError("sample %s: calibration %s" % (m.group(1), m.group(2)))
        m = re.fullmatch(r"done (\d+)", line)
        if m:
            done = int(m.group(1))
            continue
        raise BenchError("model bench: unreadable line %r" % line)
    if done != count or sorted(out) != list(range(count)):
        raise BenchError("%d of %d samples reported" % (len(out), count))
    return out


def yield_pct(results, limit_mv):
    if not results:
        raise BenchError("no samples")
    good = sum(1 for (_, half, _, r) in results.values() if half == 1 and abs(r) <= limit_mv)
    return 100.0 * good / len(results)


# HEADERS AND DECKS

_LIB = re.compile(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", re.I | re.M)


def header_with(text, mismatch):
    """The corner's header with (or without) the kit's mismatch sections, whichever it had."""
    out, n = _LIB.subn(lambda m: m.group(1) + ("_mismatch" if mismatch else ""), text)
    if n == 0 or not re.search(r"^\.lib\s+\S+\s+mos_", out, re.M | re.I):
        raise BenchError("the header names no MOS section")
    return out


def header_vdd(text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(%s)\s*$" % _NUMBER, text, re.M)
    if len(found) != 1:
        raise BenchError("the header does not set vdd once")
    return float(found[0])


def selector(values):
    """pwl of the DC selector v(s): values[i] at s = i, with short ramps between."""
    pts = []
    for i, v in enumerate(values):
        pts += ["%g" % (i - 0.45), v, "%g" % (i + 0.45), v]
    return "pwl(v(s), %s)" % ", ".join(pts)


def control_sources(points):
    lines = ["Bhalf half 0 v = " + selector(["{vdd}" if p[2] else "0" for p in points])]
    for k in range(6):
        lines.append("Bt%d t%d 0 v = %s" % (k, k, selector(
            ["{vdd}" if (p[1] >> k) & 1 else "0" for p in points])))
    return lines


def deck_nominal(header, netlist, top):
    seq = input_sequence()
    pwl = ["0 0", "30p %.6g" % seq[0]]
    for k in range(1, len(seq)):
        t = FIRST_EDGE_PS + 400.0 + (k - 1) * PERIOD_PS
        pwl += ["%.1fp %.6g" % (t, seq[k - 1]), "%.1fp %.6g" % (t + 30.0, seq[k])]
    tstop = FIRST_EDGE_PS + len(seq) * PERIOD_PS + 50.0
    lines = [
        "model: nominal slicer, offsets at the weight codes, noise and delay against overdrive",
        ".include %s" % header, ".include %s" % netlist, top,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "",
        "* CLOCK",
        "Vclk clks 0 pulse(0 {vdd} %gp 30p 30p 370p %gp)" % (FIRST_EDGE_PS, PERIOD_PS),
        "Rclk clks clk 50",
        "",
        "* INPUT",
        "* vd carries the transient's decisions and the noise source; vo the DC gain step.",
        "* Noiseless 50 ohm a side, so that the noise figure is the IP's own.",
        "Vd vd 0 dc 0 ac 1 pwl(%s)" % " ".join(pwl),
        "Vs s 0 %d" % SLICING_POINT,
        "Bvo vo 0 v = " + selector(["%g" % p[0] for p in DC_POINTS]),
        "Bsp sp 0 v = {vcm} + 0.5 * (v(vd) + v(vo))",
        "Bsn sn 0 v = {vcm} - 0.5 * (v(vd) + v(vo))",
        "Rsp sp inp 50 noisy=0",
        "Rsn sn inn 50 noisy=0",
        "",
        "* CONTROLS",
        "* slicing mode; code and rounding cell follow the DC selector",
        "Viso iso 0 0",
        "Vshort short 0 0",
    ] + control_sources(DC_POINTS) + [
        "",
        "X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog",
        "Cdout dout 0 10f",
        ".ic v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}",
        "",
        "* RPPD REPLICA",
        "* The poly resistors must make noise before the figure is trusted, as in benches/noise.sp.",
        "Vref ref0 0 dc 0 ac 1",
        "XRREF ref0 ref 0 rppd w=2u l=9.7u",
        "Rrefl ref 0 1.5k noisy=0",
        "",
        ".control",
        "dc vs 0 %d 1" % (len(DC_POINTS) - 1),
        "wrdata nominal_dc.txt v(x1.op) v(x1.on)",
        "alter vs dc = %d" % SLICING_POINT,
        "noise v(x1.op, x1.on) vd dec 40 1meg 20g",
        "setplot noise1",
        "let noise_gain = onoise_spectrum[0] / inoise_spectrum[0]",
        "set gain_keep = \"$&noise_gain\"",
        "setplot noise2",
        "let noise_mv_rms = onoise_total / $gain_keep * 1000",
        "echo \"noise_mv_rms = $&noise_mv_rms\"",
        "noise v(ref) Vref dec 10 1meg 1g",
        "setplot noise3",
        "let gain_ref = onoise_spectrum[0] / inoise_spectrum[0]",
        "let rref = 1.5k * (1 / gain_ref - 1)",
        "let expect = sqrt(4 * 1.380649e-23 * 233.15 * rref) * gain_ref",
        "let rppd_noise_ratio = onoise_spectrum[0] / expect",
        "echo \"rppd_noise_ratio = $&rppd_noise_ratio\"",
        "tran %s %.1fp" % (TSTEP, tstop),
        "wrdata nominal_tran.txt v(clk) v(dout) v(x1.xsa.ck) v(x1.lp) v(x1.ln)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", seq


def hold_pwl(values):
    """pwl in time: values[i] through the i-th hold, 30 ps edges between."""
    pts = ["0 %s" % values[0]]
    for i in range(1, len(values)):
        t = i * MM_HOLD_PS
        pts += ["%.1fp %s" % (t, values[i - 1]), "%.1fp %s" % (t + 30.0, values[i])]
    return "pwl(%s)" % " ".join(pts)


def deck_dc(header, netlist, count, vdd):
    points = MM_POINTS
    lines = [
        "model: offsets and weights of mismatched preamps and DACs",
        ".include %s" % header, ".include %s" % netlist,
        ".option reltol=1e-3",
        "",
        "Vdd vdd 0 {vdd}",
        "Vvo vo 0 " + hold_pwl(["%g" % p[0] for p in points]),
        "Bgp gp 0 v = {vcm} + 0.5 * v(vo)",
        "Bgn gn 0 v = {vcm} - 0.5 * v(vo)",
        "Vhalf half 0 " + hold_pwl(["%g" % (vdd if p[2] else 0.0) for p in points]),
    ]
    for k in range(6):
        lines.append("Vt%d t%d 0 %s" % (k, k, hold_pwl(
            ["%g" % (vdd if (p[1] >> k) & 1 else 0.0) for p in points])))
    lines += [
        "",
        "* INSTANCES",
        "* each draws its own mismatch; the inputs and controls are shared",
    ]
    for i in range(count):
        lines += ["Ib%d vdd ib%d 20u" % (i, i),
                  "XB%d ib%d vbn%d vbp%d vbu%d vbc%d vdd 0 bias" % ((i,) * 6),
                  "XP%d gp gn op%d on%d vbn%d vbp%d vdd 0 preamp" % ((i,) * 5),
                  "XD%d op%d on%d t0 t1 t2 t3 t4 t5 half vbu%d vbc%d vdd 0 trimdac" % ((i,) * 5)]
    lines += [
        "",
        ".option noopiter",
        ".save " + " ".join("v(op%d) v(on%d)" % (i, i) for i in range(count)),
        ".control",
        "tran 100p %.1fp" % (len(points) * MM_HOLD_PS),
        "wrdata mismatch_dc.txt " + " ".join("v(op%d) v(on%d)" % (i, i) for i in range(count)),
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def at_hold_ends(times, values):
    """The value at the end of each hold (1 ps before the next change), interpolated."""
    out = []
    for j in range(len(MM_POINTS)):
        t = ((j + 1) * MM_HOLD_PS - 1.0) * 1e-12
        i = next((i for i in range(1, len(times)) if times[i] >= t), None)
        if i is None:
            raise BenchError("the transient ends before hold %d" % j)
        a = (t - times[i - 1]) / (times[i] - times[i - 1])
        out.append(values[i - 1] + a * (values[i] - values[i - 1]))
    return out


def latch_schedule(t_eval):
    """pwls of the bisection: the sampling pulse just before the evaluation ends, and after
    each decision k (k = 1..) the step R / 2^k spread over the update window, which the
    integrator turns into a step of the latch's input. Times from each clock's 50 % crossing."""
    samp, step = ["0 0"], ["0 0"]
    s0, s1 = t_eval + LATCH_SAMPLE_PS[0], t_eval + LATCH_SAMPLE_PS[1]
    u0, u1 = t_eval + LATCH_UPDATE_PS[0], t_eval + LATCH_UPDATE_PS[1]
    if u1 > LATCH_PERIOD_PS - 200.0:
        raise BenchError("the latch's evaluation ends too late for the bisection's period")
    for k in range(1, LATCH_DECISIONS + 1):
        t = FIRST_EDGE_PS + 15.0 + k * LATCH_PERIOD_PS
        v = LATCH_RANGE_V / 2 ** k
        samp += ["%.1fp 0" % (t + s0), "%.1fp 1" % (t + s0 + 2), "%.1fp 1" % (t + s1 - 2),
                 "%.1fp 0" % (t + s1)]
        step += ["%.1fp 0" % (t + u0), "%.1fp %.6g" % (t + u0 + 5, v),
                 "%.1fp %.6g" % (t + u1 - 5, v), "%.1fp 0" % (t + u1)]
    tstop = FIRST_EDGE_PS + 15.0 + LATCH_DECISIONS * LATCH_PERIOD_PS + u1 + 20.0
    return " ".join(samp), " ".join(step), tstop


def deck_latch(header, netlist, count, vcm_latch, t_eval):
    samp, step, tstop = latch_schedule(t_eval)
    # the update window's ramps lose 5 ps of its length: the integrator's scale makes them up
    scale = 1e-12 / ((LATCH_UPDATE_PS[1] - LATCH_UPDATE_PS[0] - 5.0) * 1e-12)
    lines = [
        "model: offsets of mismatched StrongARM latches, bisected in parallel",
        ".include %s" % header, ".include %s" % netlist,
        "",
        "Vdd vdd 0 {vdd}",
        "Vcml vcml 0 %.6g" % vcm_latch,
        "Vclk clks 0 pulse(0 {vdd} %gp 30p 30p 370p %gp)" % (FIRST_EDGE_PS, LATCH_PERIOD_PS),
        "Vsamp samp 0 pwl(%s)" % samp,
        "Vstep vstep 0 pwl(%s)" % step,
        "",
        "* INSTANCES",
        "* y holds the sign of the split lp - ln taken just before the evaluation ends, so that",
        "* the output latch's own dead band plays no part. x is the latch's differential input:",
        "* a 1 pF integrator that steps down after a 1 and up after a 0.",
    ]
    for i in range(count):
        lines += [
            "Rclk%d clks clk%d 50" % (i, i),
            "Cy%d y%d 0 1p" % (i, i),
            "Ry%d y%d 0 1e12" % (i, i),
            "By%d 0 y%d i = 0.25 * v(samp) * (tanh(50 * (v(lp%d) - v(ln%d))) - v(y%d))"
            % (i, i, i, i, i),
            "Cx%d x%d 0 1p" % (i, i),
            "Rx%d x%d 0 1e12" % (i, i),
            "Bx%d 0 x%d i = %.6g * v(vstep) * (v(y%d) > 0 ? -1 : 1)" % (i, i, scale, i),
            "Bp%d sp%d 0 v = v(vcml) + 0.5 * v(x%d)" % (i, i, i),
            "Bn%d sn%d 0 v = v(vcml) - 0.5 * v(x%d)" % (i, i, i),
            "Rp%d sp%d op%d %d" % (i, i, i, LATCH_SOURCE_OHM),
            "Rn%d sn%d on%d %d" % (i, i, i, LATCH_SOURCE_OHM),
            "Cp%d op%d 0 %g" % (i, i, LATCH_SOURCE_F),
            "Cn%d on%d 0 %g" % (i, i, LATCH_SOURCE_F),
            "XA%d op%d on%d clk%d lp%d ln%d vdd 0 strongarm" % ((i,) * 6),
            "XS%d lp%d ln%d dout%d vdd 0 srlatch" % ((i,) * 4),
            "Cd%d dout%d 0 10f" % (i, i),
        ]
    lines += [
        ".ic " + " ".join("v(xs%d.q)=0 v(xs%d.qb)={vdd}" % (i, i) for i in range(count)),
        ".save " + " ".join("v(x%d)" % i for i in range(count)),
        ".tran 20p %.1fp" % tstop,
    ]
    for i in range(count):
        lines.append(".meas tran xo%d find v(x%d) at=%.1fp" % (i, i, tstop - 1.0))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RUNNING

def need_env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError("%s is not set" % name)
    return val


def spiceinit():
    pdk = need_env("PDK_ROOT")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise BenchError("missing %s" % (osdi / name))
        lines.append("osdi '%s'" % (osdi / name))
    return "\n".join(lines) + "\n"


def ngspice(rundir, name, deck):
    (rundir / (name + ".sp")).write_text(deck)
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    with open(rundir / (name + ".log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=log,
                              stderr=subprocess.STDOUT)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write("model: ngspice %s %.1f s wall, %.1f s CPU\n" % (
        name, time.time() - t0, (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)))
    text = (rundir / (name + ".log")).read_text()
    if proc.returncode != 0:
        raise BenchError("ngspice %s exited with %d (see %s.log)" % (name, proc.returncode, name))
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(error|fatal)", l, re.I) or "timestep too small" in l.lower()
           or "simulation(s) aborted" in l.lower() or "failed!" in l]
    if bad:
        raise BenchError("ngspice %s: %s" % (name, bad[0].strip()))
    return text


def icarus(rundir, name, infile, mode):
    image = rundir / "model_tb.vvp"
    if not image.exists():
        comp = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TB), str(MODEL),
                               str(LOGIC)], capture_output=True, text=True)
        if comp.returncode != 0:
            raise BenchError("iverilog: %s" % (comp.stdout + comp.stderr).strip())
    run = subprocess.run(["vvp", "-n", str(image), "+in=" + str(infile), "+mode=" + mode],
                         capture_output=True, text=True, cwd=rundir)
    (rundir / (name + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp %s exited with %d" % (name, run.returncode))
    return run.stdout


def model_lines(t0, tau, t_min, t_cap, noise_v):
    return ["delay %.6f %.6f %.6g %.6f %.6f" % (t0, tau, REF_MV * 1e-3, t_min, t_cap),
            "noise %.6g" % noise_v]


def run():
    header_path = Path(need_env("SIGNOFF_HEADER"))
    netlist = Path(need_env("SIGNOFF_NETLIST")).resolve()
    rundir = Path(need_env("SIGNOFF_DIR")).resolve()
    for p in (header_path, netlist, MODEL, LOGIC, TB):
        if not p.is_file():
            raise BenchError("missing %s" % p)
    rundir.mkdir(parents=True, exist_ok=True)
    for old in rundir.glob("*_dc.txt"):
        old.unlink()
    for old in list(rundir.glob("*_tran.txt")) + list(rundir.glob("model_tb.vvp")):
        old.unlink()
    header = header_path.read_text()
    vdd = header_vdd(header)
    (rundir / "nominal_header.spice").write_text(header_with(header, False))
    (rundir / "mismatch_header.spice").write_text(header_with(header, True))
    (rundir / ".spiceinit").write_text(spiceinit())
    if re.search(r"^\s*\.subckt\s+slicer_analog\s", netlist.read_text(), re.I | re.M):
        top = "* slicer_analog comes with the netlist"
    elif TOP.is_file():
        top = ".include %s" % TOP
    else:
        raise BenchError("missing %s" % TOP)
    fig = {}

    # NOMINAL SLICER
    # Offsets and weights come from DC solutions (output over gain), not from decisions; the
    # noise is the .noise estimate of benches/noise.sp, the preamp's alone.
    deck, seq = deck_nominal(rundir / "nominal_header.spice", netlist, top)
    log = ngspice(rundir, "nominal", deck)
    noise = named_values(log, ["noise_mv_rms", "rppd_noise_ratio"])
    if not noise["rppd_noise_ratio"] > 0.5:
        raise BenchError("the rppd replica makes less than half its thermal noise")
    if not noise["noise_mv_rms"] > 0.0:
        raise BenchError("no noise")
    _, (op, on) = read_columns(rundir / "nominal_dc.txt", 2)
    gain, vos = offsets([p - n for p, n in zip(op, on)])
    vos32, w, wh = weights(vos)
    vos_slicing = vos[(32, 1)]
    vcm_latch = 0.5 * (op[2] + on[2])

    times, (clk, dout, ck, lp, ln) = read_columns(rundir / "nominal_tran.txt", 5)
    edges, delays = edge_delays(times, clk, dout, vdd, [1 if v > 0 else -1 for v in seq],
                                PERIOD_PS * 1e-12)
    by_od = delays_by_overdrive(seq, [d * 1e12 for d in delays])
    ref = by_od.pop(REF_MV)
    delay_ref = worse_edge(*ref)
    fit_v, fit_t = [], []
    for mv in FIT_MV:
        rise, fall = by_od[mv]
        worst = worse_edge(rise, fall)
        # the worse edge's own overdrive, the nominal offset included, as the model sees it
        sign = 1.0 if max(rise) >= max(fall) else -1.0
        fit_v.append(abs(sign * mv * 1e-3 + vos_slicing))
        fit_t.append(worst)
        fig["delay_od%g_ps" % mv] = worst
        fig["od%g_fit_mv" % mv] = fit_v[-1] * 1e3
    t0, tau, fit_rms = fit_log(fit_v, fit_t, REF_MV * 1e-3)

    # end of evaluation: the latch's internal clock falls; the output latch then needs as long
    # as it takes at 10 mV from a split of half the supply to dout
    ends, srs = [], []
    for k in range(2, REF_CYCLES):
        start, stop = edges[k], edges[k] + PERIOD_PS * 1e-12
        fall = first_after(crossings(times, ck, vdd / 2.0, False), start, stop)
        split = [abs(a - b) for a, b in zip(lp, ln)]
        t_split = first_after(crossings(times, split, vdd / 2.0, True), start, stop)
        if fall is None or t_split is None:
            raise BenchError("no end of evaluation or no split in cycle %d" % k)
        ends.append(fall - start)
        srs.append(start + delays[k] - t_split)
    t_eval = max(ends) * 1e12
    t_cap = min(t_eval + max(srs) * 1e12, PERIOD_PS - 1.0)
    t_min = t0 + tau * math.log(REF_MV / max(FIT_MV))

    # MISMATCHED PREAMPS AND DACS
    ngspice(rundir, "mismatch_dc", deck_dc(rundir / "mismatch_header.spice", netlist,
                                           DC_INSTANCES, vdd))
    mm_times, cols = read_columns(rundir / "mismatch_dc.txt", 2 * DC_INSTANCES)
    inst = []
    for i in range(DC_INSTANCES):
        diff = [p - n for p, n in zip(cols[2 * i], cols[2 * i + 1])]
        _, v = offsets(at_hold_ends(mm_times, diff), MM_POINTS)
        inst.append(weights(v))
    sigma_pre = sigma([x[0] for x in inst])
    sigma_w = [sigma([x[1][k] for x in inst]) for k in range(6)]
    sigma_wh = sigma([x[2] for x in inst])

    # MISMATCHED LATCHES
    log = ngspice(rundir, "mismatch_latch", deck_latch(rundir / "mismatch_header.spice",
                                                       netlist, LATCH_INSTANCES, vcm_latch,
                                                       t_eval))
    ends_x = named_values(log, ["xo%d" % i for i in range(LATCH_INSTANCES)])
    last = LATCH_RANGE_V / 2 ** LATCH_DECISIONS
    latch = []
    for i in range(LATCH_INSTANCES):
        x = ends_x["xo%d" % i]
        if abs(x) > LATCH_RANGE_V - 2 * last:
            raise BenchError("latch %d: offset beyond the bisection's reach" % i)
        latch.append(-x)
    sigma_latch = sigma(latch)
    sigma_vos = math.sqrt(sigma_pre ** 2 + (sigma_latch / gain) ** 2)

    # MODEL AT 10 MV
    noise_v = noise["noise_mv_rms"] * 1e-3
    head = model_lines(t0, tau, t_min, t_cap, noise_v)
    nominal_line = "nominal %.9g %s %.9g" % (vos32, " ".join("%.9g" % x for x in w), wh)
    (rundir / "model_delay.txt").write_text("\n".join(
        head + [nominal_line, "overdrive %.6g %d" % (REF_MV * 1e-3, REF_CYCLES)]) + "\n")
    rise, fall = parse_model_delay(icarus(rundir, "model_delay", rundir / "model_delay.txt",
                                          "delay"), REF_CYCLES)
    model_ref = worse_edge([rise[k] for k in rise if k >= 2], [fall[k] for k in fall if k >= 2])

    # CALIBRATION YIELD
    samples = draw_samples((vos32, w, wh), (sigma_vos, sigma_w, sigma_wh), SAMPLES, SAMPLE_SEED)
    lines = list(head)
    for i, (v, ws, h) in enumerate(samples):
        lines.append("sample %d %.9g %s %.9g %d" % (i, v, " ".join("%.9g" % x for x in ws), h,
                                                    NOISE_SEED + i))
    (rundir / "model_samples.txt").write_text("\n".join(lines + ["end"]) + "\n")
    results = parse_yield(icarus(rundir, "model_yield", rundir / "model_samples.txt", "yield"),
                          SAMPLES)

    fig.update({
        "delay_error_pct": abs(model_ref - delay_ref) / delay_ref * 100.0,
        "yield_pct": yield_pct(results, RESIDUAL_LIMIT_MV),
        "delay_od10_ps": delay_ref,
        "model_delay_od10_ps": model_ref,
        "vref_mv": REF_MV, "t0_ps": t0, "tau_ps": tau, "fit_rms_ps": fit_rms, "t_cap_ps": t_cap,
        "t_eval_ps": t_eval, "t_min_ps": t_min,
        "noise_mv_rms": noise["noise_mv_rms"],
        "gain": gain,
        "vos_mv": vos32 * 1e3, "vos_slicing_mv": vos_slicing * 1e3,
        "sigma_vos_mv": sigma_vos * 1e3, "sigma_preamp_dac_mv": sigma_pre * 1e3,
        "sigma_latch_mv": sigma_latch * 1e3,
        "latch_vcm_v": vcm_latch,
        "worst_residual_mv": max(abs(r[3]) for r in results.values()),
    })
    for k in range(6):
        fig["w%d_mv" % k] = w[k] * 1e3
    fig["wh_mv"] = wh * 1e3
    for k in range(6):
        fig["sigma_w%d_mv" % k] = sigma_w[k] * 1e3
    fig["sigma_wh_mv"] = sigma_wh * 1e3
    return fig


def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: run.py (by signoff, with its SIGNOFF_ variables)\n")
        return 2
    try:
        fig = run()
    except (BenchError, OSError, KeyError, ValueError, ZeroDivisionError) as e:
        sys.stderr.write("model: FAILED: %s: %s\n" % (type(e).__name__, e))
        return 1
    for name, val in fig.items():
        print("%s = %.4f" % (name, val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
