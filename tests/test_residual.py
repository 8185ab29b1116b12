import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RUN = REPO / "benches" / "residual" / "run.py"
_spec = importlib.util.spec_from_file_location("residual_run", RUN)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# STAND-IN (mV)
# The end-to-end runs use tests/cases/residual_standin.spice in place of slicer_analog and the
# real picker. Phase 1 runs without presets, so its offsets carry whichever memory term the last
# decision left; phase 2 presets the stored bit to 0 and to 1.
W = [1.02, 2.11, 4.05, 8.3, 16.4, 32.9]
WH = 0.55

# TOLERANCES AND GRID OFFSET (mV)
# The 25 uV bisection interval puts each offset within 12.5 uV of the stand-in's.
TOL = 0.03                  # on an offset
OFF_GRID = 0.00173          # off the input DAC's 6.25 uV grid
TOL_DIFF = 0.05             # on a difference of two offsets


def standin(tmp_path, vos32, a45=0.6, m1=0.0, m0=0.0, w=W):
    """The stand-in netlist with its parameters (mV in, V in the deck)."""
    # OFF_GRID keeps the trip points off the input DAC's 6.25 uV grid: with a settled input the
    # stand-in would tie there exactly and read unknown, as a real latch would hang
    par = {"sa_vos0": vos32 - w[5] + OFF_GRID, "sa_a45": a45, "sa_wh": WH, "sa_m1": m1,
           "sa_m0": m0}
    par.update({"sa_w%d" % k: w[k] for k in range(6)})
    text = ".param " + " ".join("%s=%.6gm" % kv for kv in par.items()) + "\n"
    text += (CASES / "residual_standin.spice").read_text()
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def run_bench(tmp_path, netlist, header=CASES / "residual_header.spice"):
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"})
    proc = subprocess.run([sys.executable, str(RUN)], cwd=REPO, env=env, capture_output=True,
                          text=True, timeout=300)
    figs = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return proc, figs


def check_common(figs, vos32_read, a45):
    """Offset at 32 as read; w4 and w5 both read a45 above the stand-in's 16.4 and 32.9.

    w4 is read from code 32, where b5 = 1. w5 is read at the carry, where Vos(31, 0) = vos0 +
    31.88 has no a45 term, so the picker's model is exact from code 16 up and a45 low below 16.
    """
    assert figs["untrimmed_mv"] == pytest.approx(vos32_read, abs=TOL)
    for k, w in enumerate(W[:4] + [W[4] + a45, W[5] + a45]):
        assert figs["w%d_mv" % k] == pytest.approx(w, abs=TOL_DIFF), k
    assert figs["wh_mv"] == pytest.approx(WH, abs=TOL_DIFF)
    assert figs["step_mv"] == pytest.approx((sum(W) + 2 * a45) / 63, abs=0.005)
    assert figs["half"] == 1
    assert figs["cal_cycles_pick"] > 0


# ---------------------------------------------------------------- end to end on the stand-in

def test_positive_offset(tmp_path):
    # Vos(32, 0) = +4.30 and a45 = 0.6 (w4 reads 17.0, w5 33.5), no memory.
    # Codes tried: 32 +4.30, 16 -12.2, 24 -3.9, 28 +0.15, 26 -1.79, 27 -0.77 -> 27.
    # Vos(27, 1) = -28.6 + 1.02 + 2.11 + 8.3 + 16.4 + 0.55 = -0.22, as the model predicts
    # (-0.77 + 0.55). A w5 taken as Vos(32, 0) - Vos(0, 0) would predict +0.38.
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30))
    assert proc.returncode == 0, proc.stderr
    check_common(figs, 4.30, 0.6)
    assert figs["code"] == 27
    assert figs["residual_p0_mv"] == pytest.approx(-0.22, abs=TOL)
    assert figs["residual_p1_mv"] == pytest.approx(-0.22, abs=TOL)
    assert figs["residual_mv"] == pytest.approx(0.22, abs=TOL)


def test_run_folder_with_capitals(tmp_path):
    """A run folder whose path holds capitals, as a user's checkout or --out folder may."""
    folder = tmp_path / "Signoff" / "ResidualRun"
    folder.mkdir(parents=True)
    proc, figs = run_bench(folder, standin(folder, 4.30))
    assert proc.returncode == 0, proc.stderr
    assert figs["code"] == 27
    assert figs["residual_mv"] == pytest.approx(0.22, abs=TOL)


def test_negative_offset(tmp_path):
    # Vos(32, 0) = -6.5 and a45 = 0.6. Above 32, w5 plays no part.
    # Codes tried: 32 -6.5, 48 +10.5, 40 +1.8, 36 -2.45, 38 -0.34, 39 +0.68 -> 38.
    # Vos(38, 1) = -39.4 + 32.9 + 4.05 + 2.11 + 0.55 = +0.21
    proc, figs = run_bench(tmp_path, standin(tmp_path, -6.5))
    assert proc.returncode == 0, proc.stderr
    check_common(figs, -6.5, 0.6)
    assert figs["code"] == 38
    assert figs["residual_p0_mv"] == pytest.approx(0.21, abs=TOL)
    assert figs["residual_mv"] == pytest.approx(0.21, abs=TOL)


def standin_vos(vos32, code, half, a45=0.6, w=W):
    """The stand-in's offset at a code without its memory term, mV."""
    b = [(code >> k) & 1 for k in range(6)]
    return (vos32 - w[5] + sum(wk * bk for wk, bk in zip(w, b)) + a45 * b[4] * b[5]
            + WH * half)


def check_memory(figs, vos32, a45, m1, m0, codes):
    """Phase 1 runs without presets, so each of its offsets lies between Vos + m0 and Vos + m1
    (the stored bit is whatever the last decision left); phase 2's presets give Vos + m0 and
    Vos + m1 exactly at the picked code."""
    low, high = min(m0, m1), max(m0, m1)
    assert vos32 + low - TOL <= figs["untrimmed_mv"] <= vos32 + high + TOL
    assert figs["code"] in codes
    at_code = standin_vos(vos32, int(figs["code"]), 1, a45)
    assert figs["residual_p0_mv"] == pytest.approx(at_code + m0, abs=TOL)
    assert figs["residual_p1_mv"] == pytest.approx(at_code + m1, abs=TOL)
    assert figs["memory_mv"] == pytest.approx(abs(m1 - m0), abs=2 * TOL)
    worse = max(abs(at_code + m0), abs(at_code + m1))
    assert figs["residual_mv"] == pytest.approx(worse, abs=TOL)


def test_standin_vos_known_answers():
    # the hand sums of the memoryless cases: Vos(27, 1) = -0.22, Vos(38, 1) at -6.5 = +0.21
    assert standin_vos(4.30, 27, 1) == pytest.approx(-0.22, abs=1e-9)
    assert standin_vos(-6.5, 38, 1) == pytest.approx(0.21, abs=1e-9)
    assert standin_vos(4.30, 28, 1) == pytest.approx(0.70, abs=1e-9)


def test_memory_preset1_worse(tmp_path):
    # Vos(32, 0) = +4.30, a45 = 0.6, m1 = +1.3 and m0 = -0.2. Phase 1 reads every offset
    # somewhere between Vos - 0.2 and Vos + 1.3, so the pick lies within a code or so of the
    # memoryless search's 27; at the picked code the presets give Vos + m0 and Vos + m1, and
    # the stored bit moves the threshold by m1 - m0 = 1.5 mV.
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30, m1=1.3, m0=-0.2))
    assert proc.returncode == 0, proc.stderr
    check_memory(figs, 4.30, 0.6, 1.3, -0.2, {26, 27, 28})


def test_memory_bit4_interaction(tmp_path):
    # Vos(32, 0) = +4.30, a45 = 1.5, m1 = +0.3 and m0 = -0.2: a45 cancels below 32, so the
    # search runs on as in the preset-1 case; w4 reads a45 above the stand-in's 16.4 to within
    # the memory.
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30, a45=1.5, m1=0.3, m0=-0.2))
    assert proc.returncode == 0, proc.stderr
    check_memory(figs, 4.30, 1.5, 0.3, -0.2, {26, 27, 28})
    assert figs["w4_mv"] == pytest.approx(W[4] + 1.5, abs=0.5 + TOL_DIFF)


def test_memory_preset0_worse(tmp_path):
    # Vos(32, 0) = -6.8, a45 = 0.6, m1 = 0 and m0 = -0.2: the search ends near 38, where
    # Vos(38, 1) = -0.09, so preset 0 gives the worse -0.29.
    proc, figs = run_bench(tmp_path, standin(tmp_path, -6.8, m1=0.0, m0=-0.2))
    assert proc.returncode == 0, proc.stderr
    check_memory(figs, -6.8, 0.6, 0.0, -0.2, {37, 38, 39})
    if figs["code"] == 38:
        assert figs["residual_mv"] == pytest.approx(0.29, abs=TOL)


def test_phase1_has_no_preset_edges(tmp_path):
    # with a memoryless stand-in every preset edge belongs to phase 2, which presets each of
    # its two bisections at least once
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30))
    assert proc.returncode == 0, proc.stderr
    text = (tmp_path / "run" / bench.RESULTS).read_text()
    for line in text.splitlines():
        if line.startswith("bisect vos"):
            assert " preset -1 " in line, line
    done = [l for l in text.splitlines() if l.startswith("done at")]
    assert len(done) == 1
    presets = int(done[0].split(" measured and ")[1].split()[0])
    assert 2 <= presets <= 2 * 17


def test_phase1_preset_line_refused():
    # a results file whose phase 1 was preset (the controller before P1_PRESET = -1) is not read
    text = (CASES / "residual_results_ok.txt").read_text()
    text = text.replace("bisect vos32 code 32 half 0 preset -1 ", "bisect vos32 code 32 half 0 preset 0 ")
    with pytest.raises(bench.BenchError):
        bench.parse_results(text)


def test_compressed_msb_carry(tmp_path):
    # The MSB is compressed as on the circuit at tt. With a45 = 1.02 = 32.9 - 31.88, Vos(32) -
    # Vos(0) equals w0 + ... + w4 as read (1.02 + 2.11 + 4.05 + 8.3 + 17.42), so a w5 taken
    # from it sees no step across 31 -> 32 and picks 30. The carry gives w5 = 33.92.
    # Codes tried, on the stand-in and in the model alike: 32 +0.70, 16 -15.8, 24 -7.5,
    # 28 -3.45, 30 -1.34, 31 -0.32 -> 31. Vos(31, 1) = -0.32 + 0.55 = +0.23 with either preset.
    proc, figs = run_bench(tmp_path, standin(tmp_path, 0.70, a45=1.02))
    assert proc.returncode == 0, proc.stderr
    check_common(figs, 0.70, 1.02)
    assert figs["w5_mv"] == pytest.approx(33.92, abs=TOL_DIFF)
    # the model at 31 is Vos(31,0) as bisected
    model31 = figs["untrimmed_mv"] - figs["w5_mv"] + sum(figs["w%d_mv" % k] for k in range(5))
    assert model31 == pytest.approx(-0.32, abs=TOL_DIFF)
    assert figs["code"] == 31
    assert figs["residual_p0_mv"] == pytest.approx(0.23, abs=TOL)
    assert figs["residual_p1_mv"] == pytest.approx(0.23, abs=TOL)
    assert figs["residual_mv"] == pytest.approx(0.23, abs=TOL)


def test_guess_missed(tmp_path):
    # a45 = 6 mV: bit 4 reads 22.4 mV, 5.8 mV off its guess of twice bit 3's weight
    # (2 * 8.3), beyond the fine guess's 0.8 mV half-width; the bisection must fall back and
    # still close. Below 32 a45 cancels, so the pick is the pos case's.
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30, a45=6.0))
    assert proc.returncode == 0, proc.stderr
    check_common(figs, 4.30, 6.0)
    assert figs["code"] == 27
    assert figs["residual_mv"] == pytest.approx(0.22, abs=TOL)


def test_bracket_low_end_fails(tmp_path):
    # Vos(32,0) = +110 mV: the trip point -110 mV lies below the -102.4 mV bracket end
    proc, figs = run_bench(tmp_path, standin(tmp_path, 110.0))
    assert proc.returncode != 0
    assert "bracket low end" in proc.stderr
    assert "residual_mv" not in figs


def test_bracket_high_end_fails(tmp_path):
    # bit 5 of 150 mV: Vos(31,0) = 4.30 - 150 + 31.88 = -113.8 mV, trip point above the
    # +102.4 mV bracket end (Vos(32,0) bisects first and passes)
    proc, figs = run_bench(tmp_path, standin(tmp_path, 4.30, w=W[:5] + [150.0]))
    assert proc.returncode != 0
    assert "bracket high end" in proc.stderr
    assert "residual_mv" not in figs


def test_missing_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(RUN)], cwd=REPO, env=env, capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode != 0
    assert proc.stdout == ""


def test_broken_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt slicer_analog inp inn\nxq inp inn nosuchcell\n.ends\n")
    proc, figs = run_bench(tmp_path, bad)
    assert proc.returncode != 0
    assert figs == {}


# ---------------------------------------------------------------- parser and figures

def test_parse_known_answer():
    res = bench.parse_results((CASES / "residual_results_ok.txt").read_text())
    fig = bench.figures(res, bench.read_pick(CASES / "residual_pick_ok.txt"))
    assert fig["untrimmed_mv"] == pytest.approx(3.2)
    # w5 = Vos(32) - Vos(31) + w0 + ... + w4 = 3.2 - 1.95 + 34.1
    for k, w in enumerate([1.1, 2.2, 4.4, 8.8, 17.6, 35.35]):
        assert fig["w%d_mv" % k] == pytest.approx(w), k
    assert fig["wh_mv"] == pytest.approx(0.55)
    assert fig["step_mv"] == pytest.approx(69.45 / 63)
    assert fig["residual_p0_mv"] == pytest.approx(-0.25)
    assert fig["residual_p1_mv"] == pytest.approx(0.5)
    assert fig["residual_mv"] == pytest.approx(0.5)
    assert (fig["code"], fig["half"], fig["cal_cycles_pick"]) == (27, 1, 68)


@pytest.mark.parametrize("p0,p1,worse", [(-0.25, 0.5, 0.5), (0.5, -0.25, 0.5),
                                         (-1.7, 0.01, 1.7), (0.01, -1.7, 1.7),
                                         (1.2, 0.3, 1.2), (0.3, 1.2, 1.2)])
def test_worse_of_two_presets(p0, p1, worse):
    assert bench.worse_of(p0, p1) == pytest.approx(worse)
    res = bench.parse_results((CASES / "residual_results_ok.txt").read_text())
    res["res_p0"]["vos_mv"], res["res_p1"]["vos_mv"] = p0, p1
    fig = bench.figures(res, bench.read_pick(CASES / "residual_pick_ok.txt"))
    assert fig["residual_mv"] == pytest.approx(worse)
    assert (fig["residual_p0_mv"], fig["residual_p1_mv"]) == (p0, p1)


# code0: the code-31 bisection run at code 0; vos0: the bisection at code 0 in place of 31
@pytest.mark.parametrize("case", ["missing", "garbled", "interval", "nodone", "error", "code0",
                                  "vos0"])
def test_bad_results_fail(case):
    text = (CASES / ("residual_results_%s.txt" % case)).read_text()
    with pytest.raises(bench.BenchError):
        bench.parse_results(text)


def test_empty_results_fail():
    with pytest.raises(bench.BenchError):
        bench.parse_results("")


@pytest.mark.parametrize("case", ["short", "garbled", "absent"])
def test_bad_pick_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_pick(CASES / ("residual_pick_%s.txt" % case))


def test_pick_at_other_code_fails():
    res = bench.parse_results((CASES / "residual_results_ok.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.figures(res, {"code": 28, "half": 1, "cycles": 68})


def test_pick_step_refuses_incomplete_phase1(tmp_path):
    # the deck's pick step: no code file may appear, so the controller stops with an error
    (tmp_path / "residual_results.txt").write_text(
        (CASES / "residual_results_missing.txt").read_text())
    proc = subprocess.run([sys.executable, str(RUN), "--pick", str(tmp_path)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0
    assert not (tmp_path / "residual_code.txt").exists()


def test_tstop_covers_schedule():
    # the bound must hold if every decision needs a preset edge: 10 bisections of at most
    # 2 bracket ends + 2 guesses + 13 halvings
    ctl = bench.CTL
    worst = 10 * 17 * (ctl["T_PSET"] + ctl["T_IN"] + ctl["T_SET"] + ctl["T_SAMP"])
    assert worst < bench.tstop_ps() < 2 * worst
