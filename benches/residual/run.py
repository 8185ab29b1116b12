#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
CONTROLLER = os.path.join(HERE, "bisect_ctl.v")
TEMPLATE = os.path.join(HERE, "residual.sp.in")
TOP = os.path.join("cells", "slicer_analog.spice")   # from the project's root

LSB_V = 6.25e-6          # input DAC step: 16 bits, +/-204.8 mV
TSTEP = "100p"           # also ngspice's largest time step
RELTOL = "3e-4"          # with trtol 7 (residual.sp.in): at 1e-3 the residual of a ff_hot and
                         # of a ss_cold sample moved by 1 to 1.5 mV
COSIM_DELAY_PS = 150     # d_cosim output delay: longer than the largest step, so no step is cut
                         # back behind the controller's time (Icarus reports time reversal)

# Controller parameters (passed to iverilog with -P). A decision is read T_SAMP after its edge
# as the controller sees it, i.e. 1500 ps after the edge reaches the circuit: a decision that
# lands as the stretched evaluation ends (about 590 ps after the edge at ss) leaves the output
# latch a short set pulse, which it can take several hundred ps more to resolve.
CTL = {
    "T_HIGH": 400, "T_IN": 250, "T_SET": 1750, "T_PSET": 800, "T_CODE": 3000,
    "T_SAMP": COSIM_DELAY_PS + 1500, "WARMUP": 4, "BRACKET": 16384, "HALVINGS": 13,
    "PRESET_MARGIN": 3200, "GUESS": 512, "GUESS_FINE": 128, "STEP_GUESS": 160,
    "P1_PRESET": -1, "PICK_WAIT": 2000,
}

# BISECTIONS
# One transient runs both phases. ngspice stops after phase 1 while --pick has cal_ctrl choose
# the code from these offsets, then phase 2 bisects at that code with the output latch's stored
# bit preset to 0 and to 1.
# Phase-1 bisections: name -> (code, half); phase 2: name -> preset.
PHASE1 = {"vos32": (32, 0), "vos31": (31, 0), "vos33": (33, 0), "vos34": (34, 0),
          "vos36": (36, 0), "vos40": (40, 0), "vos48": (48, 0), "vos32h": (32, 1)}
PHASE2 = {"res_p0": 0, "res_p1": 1}

VVP_NAME = "bisect_ctl.vvp"
RESULTS = "residual_results.txt"
CODE = "residual_code.txt"
PICK = "residual_pick.txt"


class BenchError(Exception):
    """A simulation, pick or parse that failed."""


# ---------------------------------------------------------------- parsing and figures

_BISECT = re.compile(r"^bisect (\w+) code (-?\d+) half (-?\d+) preset (-?\d+) "
                     r"lo (-?\d+) hi (-?\d+)$")


def parse_results(text, ctl=CTL, need_phase2=True):
    """Parse the controller's results file; return {name: dict(code, half, preset, vos_mv)}.

    Any error line, unknown or repeated line, missing bisection, an interval that is not the
    one the halvings give, or a code that is not the one asked for raises BenchError.
    """
    width = 2 * ctl["BRACKET"] >> ctl["HALVINGS"]
    out, started, p1done, done = {}, False, False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("error"):
            raise BenchError("controller: " + line)
        if line.startswith("start "):
            if started:
                raise BenchError("repeated start line")
            started = True
            continue
        if line.startswith("phase1 done"):
            p1done = True
            continue
        if line.startswith("done"):
            done = True
            continue
        m = _BISECT.match(line)
        if not m:
            raise BenchError("unreadable result line: %r" % line)
        name = m.group(1)
        code, half, preset, lo, hi = (int(g) for g in m.groups()[1:])
        if name in out:
            raise BenchError("repeated bisection %s" % name)
        if name not in PHASE1 and name not in PHASE2:
            raise BenchError("unknown bisection %s" % name)
        if hi - lo != width:
            raise BenchError("bisection %s: interval %d counts, expected %d" % (name, hi - lo, width))
        if name in PHASE1 and (code, half, preset) != PHASE1[name] + (ctl["P1_PRESET"],):
            raise BenchError("bisection %s at code %d half %d preset %d" % (name, code, half, preset))
        if name in PHASE2 and preset != PHASE2[name]:
            raise BenchError("bisection %s with preset %d" % (name, preset))
        # dout = 1 when vin + Vos > 0, so Vos is minus the trip point (lo + hi) / 2 counts
        out[name] = {"code": code, "half": half, "preset": preset,
                     "vos_mv": -(lo + hi) / 2.0 * LSB_V * 1e3}
    if not started:
        raise BenchError("no start line")
    missing = [k for k in PHASE1 if k not in out]
    if missing or not p1done:
        raise BenchError("phase 1 incomplete, missing %s" % (missing or "its end line"))
    if need_phase2:
        missing = [k for k in PHASE2 if k not in out]
        if missing or not done:
            raise BenchError("residual phase incomplete, missing %s" % (missing or "its end line"))
        if (out["res_p0"]["code"], out["res_p0"]["half"]) != (out["res_p1"]["code"],
                                                              out["res_p1"]["half"]):
            raise BenchError("the two residual bisections ran at different codes")
    return out


def weights(res):
    """Offset at 32, weights w0..w5 (bit 0 first) and wh, in mV, from the phase-1 bisections.

    w5 is the weight at the carry, Vos(32) - Vos(31) plus the weights of the bits it clears, so
    the picker's linear model gives Vos(31) exactly. Vos(32) - Vos(0) would miss the step across
    31 -> 32 where the DAC compresses towards code 0.
    """
    v = {k: res[k]["vos_mv"] for k in PHASE1}
    w = [v["vos%d" % (32 + (1 << k))] - v["vos32"] for k in range(5)]
    w.append(v["vos32"] - v["vos31"] + sum(w))
    return v["vos32"], w, v["vos32h"] - v["vos32"]


def worse_of(p0_mv, p1_mv):
    """The residual magnitude that counts: the worse of the two presets."""
    return max(abs(p0_mv), abs(p1_mv))


def figures(res, pick):
    """All printed figures from a complete results parse and the picker's answer."""
    off32, w, wh = weights(res)
    if (res["res_p0"]["code"], res["res_p0"]["half"]) != (pick["code"], pick["half"]):
        raise BenchError("residual bisected at code %d half %d, picked %d %d"
                         % (res["res_p0"]["code"], res["res_p0"]["half"], pick["code"],
                            pick["half"]))
    p0, p1 = res["res_p0"]["vos_mv"], res["res_p1"]["vos_mv"]
    fig = {"residual_mv": worse_of(p0, p1), "untrimmed_mv": off32, "code": pick["code"],
           "half": pick["half"], "cal_cycles_pick": pick["cycles"]}
    for k in range(6):
        fig["w%d_mv" % k] = w[k]
    fig["wh_mv"] = wh
    fig["step_mv"] = sum(w) / 63.0       # mean step over the code range
    fig["residual_p0_mv"] = p0
    fig["residual_p1_mv"] = p1
    fig["memory_mv"] = abs(p1 - p0)      # threshold shift with the stored bit
    return fig


def read_pick(path):
    """The picker's answer as written by --pick: 'code half cycles'."""
    try:
        with open(path) as f:
            parts = f.read().split()
    except OSError as e:
        raise BenchError("no picker answer: %s" % e)
    if len(parts) != 3 or not all(re.fullmatch(r"-?\d+", p) for p in parts):
        raise BenchError("garbled picker answer %r" % parts)
    code, half, cycles = (int(p) for p in parts)
    if not (0 <= code <= 63 and half in (0, 1) and cycles > 0):
        raise BenchError("picker answer out of range: %r" % parts)
    return {"code": code, "half": half, "cycles": cycles}


# ---------------------------------------------------------------- pick step (inside ngspice)

def do_pick(rundir):
    """Called by the deck while ngspice is stopped: phase-1 results -> residual_code.txt."""
    with open(os.path.join(rundir, RESULTS)) as f:
        res = parse_results(f.read(), need_phase2=False)
    off32, w, wh = weights(res)
    sys.path.insert(0, HERE)
    from picker import pick   # cal_ctrl in Icarus; import failure fails the run
    work = os.path.join(rundir, "pick")
    os.makedirs(work, exist_ok=True)
    ans = pick(off32, w, wh, work)
    code, half, cycles = int(ans["code"]), int(ans["half"]), int(ans["cycles"])
    with open(os.path.join(rundir, PICK), "w") as f:
        f.write("%d %d %d\n" % (code, half, cycles))
    read_pick(os.path.join(rundir, PICK))      # range check before the controller sees it
    with open(os.path.join(rundir, CODE), "w") as f:
        f.write("%d %d\n" % (code, half))


# ---------------------------------------------------------------- the run

def need_env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError("%s is not set" % name)
    return val


def tstop_ps(ctl=CTL):
    """A bound on the transient, from the controller's counts (each decision with a preset);
    the run ends earlier, when the controller raises fin."""
    decision = ctl["T_PSET"] + ctl["T_IN"] + ctl["T_SET"] + ctl["T_SAMP"]
    bisection = ctl["T_CODE"] + (4 + ctl["HALVINGS"]) * decision     # ends, guesses, halvings
    start = (ctl["WARMUP"] + 1) * 2 * ctl["T_HIGH"]
    return start + (len(PHASE1) + len(PHASE2)) * bisection + ctl["PICK_WAIT"] + 10000


def spiceinit():
    pdk = need_env("PDK_ROOT")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["* written by benches/residual/run.py", "set num_threads=1", "set ng_nomodcheck",
             "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise BenchError("missing %s" % path)
        lines.append("osdi '%s'" % path)
    return "\n".join(lines) + "\n"


def defines_top(netlist):
    with open(netlist) as f:
        return re.search(r"^\s*\.subckt\s+slicer_analog\s", f.read(), re.I | re.M) is not None


def run():
    header = os.path.abspath(need_env("SIGNOFF_HEADER"))
    netlist = os.path.abspath(need_env("SIGNOFF_NETLIST"))
    rundir = os.path.abspath(need_env("SIGNOFF_DIR"))
    for p in (header, netlist, CONTROLLER, TEMPLATE):
        if not os.path.isfile(p):
            raise BenchError("missing %s" % p)
    os.makedirs(rundir, exist_ok=True)
    for name in (RESULTS, CODE, PICK):
        if os.path.exists(os.path.join(rundir, name)):
            os.remove(os.path.join(rundir, name))

    # top level: the netlist has the leaf cells; the level above comes from cells/
    if defines_top(netlist):
        top = "* slicer_analog comes with the netlist"
    else:
        if not os.path.isfile(TOP):
            raise BenchError("missing %s" % TOP)
        top = ".include %s" % os.path.abspath(TOP)

    # d_cosim gets the image's name relative to the run folder: ngspice lowercases the whole
    # path of a model's sim_args, so an absolute path with a capital letter is not found
    vvp = os.path.join(rundir, VVP_NAME)
    cmd = ["iverilog", "-g2012", "-o", vvp]
    cmd += ["-Pbisect_ctl.%s=%d" % kv for kv in CTL.items()]
    comp = subprocess.run(cmd + [CONTROLLER], capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError("iverilog: %s" % (comp.stdout + comp.stderr).strip())

    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    with open(TEMPLATE) as f:
        deck = f.read()
    fill = {"HEADER": header, "NETLIST": netlist, "TOP_INCLUDE": top, "VVP": VVP_NAME,
            "LSB": repr(LSB_V), "TSTEP": TSTEP, "RELTOL": RELTOL,
            "DELAY": "%dp" % COSIM_DELAY_PS, "TSTOP": "%dp" % tstop_ps(),
            "PICK_CMD": "%s %s --pick %s" % (sys.executable, os.path.abspath(__file__), rundir)}
    for key, val in fill.items():
        deck = deck.replace("@%s@" % key, val)
    if re.search(r"@[A-Z_]+@", deck):
        raise BenchError("template field left unfilled")
    deck_path = os.path.join(rundir, "residual.sp")
    with open(deck_path, "w") as f:
        title, rest = deck.split("\n", 1)
        f.write(title + "\n* written by benches/residual/run.py from residual.sp.in\n" + rest)

    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(rundir, "residual.log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", "residual.sp"], cwd=rundir, stdout=log,
                              stderr=subprocess.STDOUT)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(rundir, "residual.log")) as f:
        log = f.read()
    counts = dict(re.findall(r"^Transient (iterations|timepoints) = (\d+)", log, re.M))
    sys.stderr.write("residual: ngspice %.1f s wall, %.1f s CPU, %s iterations, %s time points\n"
                     % (time.time() - t0, (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime),
                        counts.get("iterations", "?"), counts.get("timepoints", "?")))
    if proc.returncode != 0:
        raise BenchError("ngspice exited with %d (see residual.log)" % proc.returncode)
    bad = [l for l in log.splitlines()
           if re.match(r"\s*(error|fatal)", l, re.I) or "bisect_ctl: error" in l
           or "timestep too small" in l.lower() or "simulation(s) aborted" in l.lower()]
    if bad:
        raise BenchError("ngspice: %s" % bad[0].strip())
    try:
        with open(os.path.join(rundir, RESULTS)) as f:
            res = parse_results(f.read())
    except OSError as e:
        raise BenchError("no results: %s" % e)
    return figures(res, read_pick(os.path.join(rundir, PICK)))


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--pick":
            try:
                do_pick(argv[2])
            except Exception as e:          # the picker's own errors too: no code file
                raise BenchError("pick: %s: %s" % (type(e).__name__, e))
            return 0
        if len(argv) != 1:
            raise BenchError("usage: run.py  (or run.py --pick RUNDIR, from the deck)")
        fig = run()
    except (BenchError, OSError, ImportError, KeyError, ValueError, TypeError) as e:
        sys.stderr.write("residual: FAILED: %s\n" % e)
        return 1
    for name, val in fig.items():
        if isinstance(val, int):
            print("%s = %d" % (name, val))
        else:
            print("%s = %.4f" % (name, val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
