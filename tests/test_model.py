import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "benches" / "model"))
import run as bench  # noqa: E402

IDEAL_MV = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def need_icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog and vvp are needed")


# ---------------------------------------------------------------- fit and delays

def test_fit_known_answer():
    ods = [3e-3, 5e-3, 7e-3, 14e-3, 20e-3, 40e-3]
    delays = [300.0 + 40.0 * math.log(10e-3 / v) for v in ods]
    t0, tau, rms = bench.fit_log(ods, delays, 10e-3)
    assert t0 == pytest.approx(300.0, abs=1e-6)
    assert tau == pytest.approx(40.0, abs=1e-6)
    assert rms < 1e-6


def test_fit_other_reference_and_scatter():
    ods = [3e-3, 5e-3, 20e-3, 40e-3]
    rng = random.Random(3)
    delays = [250.0 + 30.0 * math.log(1.0 / v) + rng.uniform(-0.5, 0.5) for v in ods]
    t0, tau, rms = bench.fit_log(ods, delays, 1.0)
    assert tau == pytest.approx(30.0, abs=0.5)
    assert t0 == pytest.approx(250.0, abs=2.0)
    assert 0.0 < rms < 0.5


def test_fit_rejects_rising_delay_and_bad_input():
    ods = [3e-3, 5e-3, 20e-3]
    with pytest.raises(bench.BenchError):
        bench.fit_log(ods, [300.0 - 40.0 * math.log(10e-3 / v) for v in ods], 10e-3)
    with pytest.raises(bench.BenchError):
        bench.fit_log(ods[:2], [300.0, 290.0], 10e-3)
    with pytest.raises(bench.BenchError):
        bench.fit_log([0.0, 5e-3, 20e-3], [300.0, 290.0, 280.0], 10e-3)
    with pytest.raises(bench.BenchError):
        bench.fit_log([5e-3, 5e-3, 5e-3], [300.0, 290.0, 280.0], 10e-3)


def test_worse_edge_both_orders():
    assert bench.worse_edge([276.0, 280.0], [290.0, 275.0]) == 290.0
    assert bench.worse_edge([290.0, 275.0], [276.0, 280.0]) == 290.0
    assert bench.worse_edge([300.0, 1.0], [290.0]) == 300.0
    assert bench.worse_edge([290.0], [300.0, 1.0]) == 300.0
    with pytest.raises(bench.BenchError):
        bench.worse_edge([], [300.0])


def ramp_wave(times, events, vdd, start_high=False):
    """A 0/vdd waveform with 30 ps linear edges starting at each event (time, rising)."""
    out = []
    for t in times:
        level = vdd if start_high else 0.0
        for te, rising in events:
            if t >= te:
                frac = min(1.0, (t - te) / 30e-12)
                target = vdd if rising else 0.0
                level = level + (target - level) * frac
        out.append(level)
    return out


def synthetic_tran(rise_ps=250.0, fall_ps=270.0, cycles=4):
    vdd = 1.2
    times = [i * 2e-12 for i in range(int(cycles * 800 / 2) + 200)]
    clk_events, dout_events = [], []
    for k in range(cycles):
        edge = 100e-12 + k * 800e-12
        clk_events += [(edge, True), (edge + 400e-12, False)]
        mid = edge + 15e-12
        dout_events.append((mid + (rise_ps if k % 2 == 0 else fall_ps) * 1e-12 - 15e-12,
                            k % 2 == 0))
    return times, ramp_wave(times, clk_events, vdd), ramp_wave(times, dout_events, vdd), vdd


def test_edge_delays_known_answer():
    times, clk, dout, vdd = synthetic_tran()
    _, delays = bench.edge_delays(times, clk, dout, vdd, [1, -1, 1, -1], 800e-12)
    assert [round(d * 1e12, 1) for d in delays] == [250.0, 270.0, 250.0, 270.0]


def test_edge_delays_swapped_edge_fails():
    times, clk, dout, vdd = synthetic_tran()
    with pytest.raises(bench.BenchError):
        bench.edge_delays(times, clk, dout, vdd, [-1, 1, -1, 1], 800e-12)
    with pytest.raises(bench.BenchError):
        bench.edge_delays(times, clk, dout, vdd, [1, -1, 1, -1, 1, -1], 800e-12)


def test_delays_by_overdrive_leaves_out_warm_up():
    seq = [10e-3, -10e-3, 10e-3, -10e-3, 7e-3, -7e-3]
    got = bench.delays_by_overdrive(seq, [999.0, 998.0, 276.0, 275.0, 288.0, 289.0])
    assert got == {10.0: ([276.0], [275.0]), 7.0: ([288.0], [289.0])}


def test_input_sequence_alternates_and_covers_fit():
    seq = bench.input_sequence()
    assert all(a * b < 0 for a, b in zip(seq, seq[1:]))
    assert bench.REF_MV not in bench.FIT_MV
    mags = {round(abs(v) * 1e3, 6) for v in seq}
    assert mags == {bench.REF_MV} | set(bench.FIT_MV)


# ---------------------------------------------------------------- offsets and weights

def dc_diffs(gain, vos_mv, w_mv, wh_mv, points=bench.DC_POINTS):
    """(op - on) at each point from an exactly linear DAC: Vos(c, h) in mV."""
    def vos(code, half):
        v = vos_mv + wh_mv * half
        for k in range(6):
            v += w_mv[k] * (((code >> k) & 1) - ((32 >> k) & 1))
        return v
    return [gain * (vin + vos(code, half) * 1e-3) for vin, code, half in points]


def test_offsets_and_weights_known_answer():
    w = [1.1, 2.2, 4.4, 8.8, 17.6, 35.35]
    gain, vos = bench.offsets(dc_diffs(4.0, 2.0, w, 0.55))
    assert gain == pytest.approx(4.0, rel=1e-9)
    base, got, wh = bench.weights(vos)
    assert base * 1e3 == pytest.approx(2.0, abs=1e-9)
    assert [x * 1e3 for x in got] == pytest.approx(w, abs=1e-9)
    assert wh * 1e3 == pytest.approx(0.55, abs=1e-9)


def test_offsets_mismatch_points():
    w = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    gain, vos = bench.offsets(dc_diffs(3.5, -4.0, w, 0.5, bench.MM_POINTS), bench.MM_POINTS)
    base, got, wh = bench.weights(vos)
    assert base * 1e3 == pytest.approx(-4.0, abs=1e-9)
    assert got[5] * 1e3 == pytest.approx(32.0, abs=1e-9)


def test_offsets_reject_bad_gain_and_count():
    diffs = dc_diffs(4.0, 2.0, IDEAL_MV, 0.5)
    with pytest.raises(bench.BenchError):
        bench.offsets([-d for d in diffs])
    with pytest.raises(bench.BenchError):
        bench.offsets(diffs[:-1])


def test_at_hold_ends():
    times = [i * 100e-12 for i in range(int(len(bench.MM_POINTS) * bench.MM_HOLD_PS / 100) + 2)]
    got = bench.at_hold_ends(times, [t * 1e12 for t in times])
    want = [(j + 1) * bench.MM_HOLD_PS - 1.0 for j in range(len(bench.MM_POINTS))]
    assert got == pytest.approx(want, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.at_hold_ends(times[: len(times) // 2], times[: len(times) // 2])


def test_sigma_known_answer():
    assert bench.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))
    with pytest.raises(bench.BenchError):
        bench.sigma([1.0])


def test_draw_samples_statistics_and_seed():
    nominal = (0.3e-3, [x * 1e-3 for x in IDEAL_MV], 0.5e-3)
    sigmas = (4e-3, [0.02e-3 * (k + 1) for k in range(6)], 0.01e-3)
    a = bench.draw_samples(nominal, sigmas, 20000, 5)
    assert a == bench.draw_samples(nominal, sigmas, 20000, 5)
    assert a[:10] != bench.draw_samples(nominal, sigmas, 10, 6)
    vos = [s[0] for s in a]
    assert sum(vos) / len(vos) == pytest.approx(0.3e-3, abs=0.1e-3)
    assert bench.sigma(vos) == pytest.approx(4e-3, rel=0.03)
    w5 = [s[1][5] for s in a]
    assert sum(w5) / len(w5) == pytest.approx(32e-3, abs=0.01e-3)
    assert bench.sigma(w5) == pytest.approx(0.12e-3, rel=0.03)
    assert bench.sigma([s[2] for s in a]) == pytest.approx(0.01e-3, rel=0.03)


# ---------------------------------------------------------------- parsing

def test_read_columns():
    scale, (a, b) = bench.read_columns(CASES / "model_wrdata_ok.txt", 2)
    assert scale == [0.0, 1e-10, 2e-10]
    assert a == [1e-3, 1.5e-3, 2e-3] and b == [2e-3, 2.5e-3, 3e-3]
    for name in ("model_wrdata_garbled.txt", "model_wrdata_short.txt", "model_nothing.txt"):
        with pytest.raises(bench.BenchError):
            bench.read_columns(CASES / name, 2)
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_wrdata_ok.txt", 3)


def test_named_values():
    text = (CASES / "model_log_ok.txt").read_text()
    got = bench.named_values(text, ["noise_mv_rms", "rppd_noise_ratio"])
    assert got == {"noise_mv_rms": 0.3789, "rppd_noise_ratio": 1.002}
    for name in ("model_log_twice.txt", "model_log_missing.txt"):
        with pytest.raises(bench.BenchError):
            bench.named_values((CASES / name).read_text(), ["noise_mv_rms", "rppd_noise_ratio"])


def test_parse_model_delay():
    rise, fall = bench.parse_model_delay((CASES / "model_delay_ok.txt").read_text(), 4)
    assert rise == {0: 300.0, 2: 296.0} and fall == {1: 302.5, 3: 304.25}
    for name in ("model_delay_none.txt", "model_delay_wrongway.txt"):
        with pytest.raises(bench.BenchError):
            bench.parse_model_delay((CASES / name).read_text(), 4)
    with pytest.raises(bench.BenchError):
        bench.parse_model_delay((CASES / "model_delay_ok.txt").read_text(), 6)


def test_parse_yield_and_limit():
    res = bench.parse_yield((CASES / "model_yield_ok.txt").read_text(), 4)
    assert res[0] == (26, 1, 137, -0.2) and res[2][3] == 1.6
    assert bench.yield_pct(res, 1.5) == 75.0         # 1.5 mV itself is within
    assert bench.yield_pct(res, 0.1) == 0.0
    for name in ("model_yield_missing.txt", "model_yield_timeout.txt", "model_yield_nodone.txt"):
        with pytest.raises(bench.BenchError):
            bench.parse_yield((CASES / name).read_text(), 4)
    with pytest.raises(bench.BenchError):
        bench.parse_yield((CASES / "model_yield_ok.txt").read_text(), 5)


def test_header_with_mismatch_sections():
    text = (CASES / "model_header_tt.spice").read_text()
    mm = bench.header_with(text, True)
    assert "cornerMOSlv.lib mos_tt_mismatch" in mm and "cornerMOShv.lib mos_tt_mismatch" in mm
    assert "res_typ_mismatch" in mm and "cap_typ_mismatch" in mm and "hbt_typ_mismatch" in mm
    assert "dio_tt\n" in mm and "dio_tt_mismatch" not in mm
    assert bench.header_with(mm, True) == mm
    assert bench.header_with(mm, False) == text
    assert bench.header_vdd(text) == 1.2
    with pytest.raises(bench.BenchError):
        bench.header_with((CASES / "model_header_nomos.spice").read_text(), True)


def test_latch_schedule_halves_and_fits_its_period():
    samp, step, tstop = bench.latch_schedule(540.0)
    values = [float(x) for x in step.split()[1::2]]
    assert max(values) == pytest.approx(bench.LATCH_RANGE_V / 2)
    assert min(v for v in values if v > 0) == pytest.approx(
        bench.LATCH_RANGE_V / 2 ** bench.LATCH_DECISIONS)
    assert tstop < bench.FIRST_EDGE_PS + (bench.LATCH_DECISIONS + 1) * bench.LATCH_PERIOD_PS
    with pytest.raises(bench.BenchError):
        bench.latch_schedule(bench.LATCH_PERIOD_PS - 250.0)


# ---------------------------------------------------------------- the model in Icarus

def model_file(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


HEAD = ["delay 300 40 0.01 0 700", "noise 0"]    # t0 ps, tau ps, vref V, floor ps, cap ps


def nominal_line(vos_mv, w_mv=IDEAL_MV, wh_mv=0.5):
    return "nominal %g %s %g" % (vos_mv * 1e-3, " ".join("%g" % (x * 1e-3) for x in w_mv),
                                 wh_mv * 1e-3)


def test_model_delay_known_answer(tmp_path):
    need_icarus()
    # Vos(32, 1) = vos + wh = +1 mV, so with 10 mV in the rising decision sees 11 mV and the
    # falling one 9 mV. A model that took vin - Vos would make the rising edge the slower one.
    infile = model_file(tmp_path / "in.txt", HEAD + [nominal_line(0.5), "overdrive 0.01 6"])
    rise, fall = bench.parse_model_delay(bench.icarus(tmp_path, "d", infile, "delay"), 6)
    assert rise[2] == pytest.approx(300.0 - 40.0 * math.log(1.1), abs=0.01)
    assert fall[3] == pytest.approx(300.0 + 40.0 * math.log(10.0 / 9.0), abs=0.01)
    assert bench.worse_edge(list(rise.values()), list(fall.values())) == fall[3]


def test_model_delay_floor_and_hold(tmp_path):
    need_icarus()
    infile = model_file(tmp_path / "a.txt", ["delay 300 40 0.01 250 700", "noise 0",
                                             nominal_line(-0.5), "overdrive 0.1 4"])
    rise, fall = bench.parse_model_delay(bench.icarus(tmp_path, "a", infile, "delay"), 4)
    assert rise[2] == pytest.approx(250.0, abs=0.01) and fall[3] == pytest.approx(250.0, abs=0.01)
    # 9 mV needs 304.2 ps, past a 302 ps cap: the falling decision holds dout
    infile = model_file(tmp_path / "b.txt", ["delay 300 40 0.01 0 302", "noise 0",
                                             nominal_line(0.5), "overdrive 0.01 4"])
    text = bench.icarus(tmp_path, "b", infile, "delay")
    assert "edge 1 fall none" in text
    with pytest.raises(bench.BenchError):
        bench.parse_model_delay(text, 4)


def sample_line(i, vos_mv, w_mv=IDEAL_MV, wh_mv=0.5, seed=1):
    return "sample %d %g %s %g %d" % (i, vos_mv * 1e-3, " ".join("%g" % (x * 1e-3) for x in w_mv),
                                      wh_mv * 1e-3, seed)


def test_model_calibration_known_codes(tmp_path):
    need_icarus()
    # Ideal weights: +5.3 mV ends at the largest c with 5.3 + (c - 32) <= 0, so 26, and
    # Vos(26, 1) = -0.2 mV. -5.3 mV gives 37 and +0.2 mV. Doubled weights would give 29 and 35.
    # The weights of test_picker.py give 15 at +5.5 mV, with
    # Vos(15, 1) = 5.5 + 1 + 2 + 3.2 + 8 - 32 + 0.5 = -11.8 mV, and 0 in reverse order.
    infile = model_file(tmp_path / "s.txt", HEAD + [
        sample_line(0, 5.3), sample_line(1, -5.3),
        sample_line(2, 5.5, [1.0, 2.0, 3.2, 8.0, 27.2, 32.0]),
        sample_line(3, 5.5, [32.0, 27.2, 8.0, 3.2, 2.0, 1.0]), "end"])
    res = bench.parse_yield(bench.icarus(tmp_path, "y", infile, "yield"), 4)
    assert res[0][:2] == (26, 1) and res[0][3] == pytest.approx(-0.2, abs=1e-6)
    assert res[1][:2] == (37, 1) and res[1][3] == pytest.approx(0.2, abs=1e-6)
    assert res[2][0] == 15 and res[2][3] == pytest.approx(-11.8, abs=1e-6)
    assert res[3][0] == 0
    assert all(r[2] <= 256 for r in res.values())


def test_model_noise_is_seeded(tmp_path):
    need_icarus()
    lines = ["delay 300 40 0.01 0 700", "noise 0.003"]
    lines += [sample_line(i, 0.2, seed=11 + i) for i in range(8)] + ["end"]
    infile = model_file(tmp_path / "n.txt", lines)
    first = bench.parse_yield(bench.icarus(tmp_path, "n1", infile, "yield"), 8)
    again = bench.parse_yield(bench.icarus(tmp_path, "n2", infile, "yield"), 8)
    assert first == again
    assert len({r[0] for r in first.values()}) > 1


def test_model_noise_rms(tmp_path):
    need_icarus()
    # 1 mV overdrive against 1 mV rms gives ones with probability Phi(1) = 0.841. An rms of 0.5
    # or 2 mV would give 0.977 or 0.691.
    image = tmp_path / "noise.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                           str(CASES / "model_noise_tb.sv"), str(bench.MODEL)],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run(["vvp", "-n", str(image), "+overdrive_mv=1", "+rms_mv=1"],
                         capture_output=True, text=True)
    ones, count = (int(x) for x in run.stdout.split("ones ")[1].split()[0::2][:2])
    assert ones / count == pytest.approx(0.841, abs=0.03)
