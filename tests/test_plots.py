import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_run(target):
    """Write the stand-in run folder of tests/cases/plots_run.txt below target."""
    path, lines = None, []
    for line in (CASES / "plots_run.txt").read_text().splitlines() + ["=== "]:
        if line.startswith("=== "):
            if path:
                (target / path).parent.mkdir(parents=True, exist_ok=True)
                (target / path).write_text("\n".join(lines) + "\n")
            path, lines = line[4:], []
        elif path:
            lines.append(line)
    return target


RUN = write_run(Path(tempfile.mkdtemp(prefix="plots_run_")))
CONFIG = CASES / "plots_config.toml"
sys.path.insert(0, str(ROOT / "doc"))

import figure_table  # noqa: E402
import plots  # noqa: E402
import run_folder as rf  # noqa: E402


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


# ---------------------------------------------------------------- KNOWN ANSWERS

def test_table_known_answers():
    text = figure_table.table(str(RUN), "a case run", str(CONFIG))
    rows = table_rows(text)
    # Row | Limit | tt | ss_hot | Unit | Source | Status
    # The case run has residual_offset 0.3 and 1.2 mV at tt, and untrimmed_offset 3.0 and
    # -1.0 mV at tt.
    assert rows["clk_to_q"][1:7] == ["at most 400", "276", "431.7", "ps", "extraction", "unmet, pending"]
    assert rows["trim_range"][1:7] == ["at least 24", "29.83", "34.29", "mV", "schematic", "met"]
    assert rows["residual_offset, worst of 2 samples"][2:4] == ["1.2", "1.9 (1 of 2)"]
    assert rows["untrimmed_offset, sigma of 2 samples"][2:4] == ["2.828", "too few values (1 of 2)"]
    assert rows["untrimmed_offset, sigma of 2 samples"][6] == "not measured (stretch)"
    assert rows["logic_bench"][2:4] == ["not yet run", ""]
    assert rows["logic_bench"][6] == "not yet run"
    assert ("At ss_hot, 1 of 2 residual runs printed no figure (sample 2: residual: FAILED: ngspice: "
            "bisect_ctl: error: unknown dout at 362300 ps), so residual_offset, untrimmed_offset stand "
            "on the other 1 there.") in text


def test_worst_in_both_orders():
    assert rf.worst([0.3, 1.2], high=1.5) == 1.2
    assert rf.worst([1.2, 0.3], high=1.5) == 1.2
    assert rf.worst([29.8, 34.3], low=24) == 29.8
    assert rf.worst([34.3, 29.8], low=24) == 29.8
    assert rf.worst([31, 33], low=31, high=32) == 33
    assert rf.worst([33, 31.5], low=31, high=32) == 33


def test_sigma_is_the_sample_one():
    # a population sigma would give 2.0
    assert abs(rf.sigma([3.0, -1.0]) - 2.8284) < 1e-3


def test_offset_against_code():
    weights = [1, 2, 4, 8, 16, 32]
    assert plots.vos_at(0, 1.0, weights) == -31.0
    assert plots.vos_at(31, 1.0, weights) == 0.0
    assert plots.vos_at(32, 1.0, weights) == 1.0
    assert plots.vos_at(63, 1.0, weights) == 32.0
    with pytest.raises(rf.RunError):
        plots.vos_at(64, 1.0, weights)


def test_delay_fit():
    # t0 250 ps and tau 30 ps, referred to 10 mV
    assert abs(plots.delay_fit(1, 250, 30) - 319.08) < 0.01
    assert abs(plots.delay_fit(100, 250, 30) - 180.92) < 0.01
    assert abs(plots.delay_fit(-1, 250, 30) - 319.08) < 0.01


def test_overdrive_names():
    assert plots.overdrive_mv("delay_od10_ps") == 10.0
    assert plots.overdrive_mv("delay_od0p5_ps") == 0.5
    assert plots.overdrive_mv("delay_ps") is None
    assert plots.overdrive_mv("delay_od10_mv") is None


def test_delay_points():
    points, t0, tau, vref = plots.delay_points(str(RUN))["tt"]
    assert points == [(0.5, 341.2), (2.0, 300.5), (40.0, 210.0)]
    assert (t0, tau, vref) == (250.0, 30.0, 10.0)


def test_response_points_in_index_order():
    data = plots.response_points(str(RUN))["tt"]
    assert data["lo"] == [(0.1, 3.9), (0.12589, 3.8)]
    assert data["hi"] == [(0.1, 3.8), (0.12589, 3.7)]


def test_residual_samples_keep_a_stopped_run():
    data = plots.residual_samples(str(RUN))
    assert [s for s, _ in data["ss_hot"]] == [1, 2]
    assert data["ss_hot"][1][1] is None
    assert data["tt"][1][1]["residual_mv"] == 1.2


def test_table_written_between_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "plots_datasheet.md", sheet)
    assert figure_table.main([str(RUN), "--label", "a case run", "--config", str(CONFIG),
                              "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "old table" not in text
    assert text.startswith("# Case datasheet\n\nText before the table.")
    assert text.rstrip().endswith("Text after the table.")
    assert "| clk_to_q | at most 400 | 276 | 431.7 |" in text


def test_preamp_response_points_of_the_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing: the preamp_ac bench can't run")
    body = (ROOT / "benches" / "preamp_ac.sp").read_text()
    body = body.replace(".include cells/slicer_analog.spice",
                        (CASES / "plots_preamp_standin.spice").read_text())
    # the stand-in has no latch to start decided
    body = "".join(l for l in body.splitlines(keepends=True) if not l.startswith(".nodeset"))
    lines = body.splitlines(keepends=True)
    deck = tmp_path / "preamp_ac.sp"
    deck.write_text(lines[0] + ".param vdd=1.2\n.param vcm=0.8\n.temp 27\n" + "".join(lines[1:]))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert out.returncode == 0, out.stderr
    (tmp_path / "spec" / "preamp_ac" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "preamp_ac" / "tt" / "run.log").write_text(out.stdout)
    data = plots.response_points(str(tmp_path))["tt"]
    for phase in ("lo", "hi"):
        freqs = [f for f, _ in data[phase]]
        assert len(freqs) == 26 and abs(freqs[0] - 0.1) < 1e-6 and freqs == sorted(freqs)
        # the stand-in has a gain of 4 and a pole at 2 GHz
        near_pole = [g for f, g in data[phase] if abs(f - 1.99526) < 1e-4]
        expected = 4 / math.sqrt(1 + (1.99526 / 2) ** 2)
        assert len(near_pole) == 1 and abs(near_pole[0] - expected) < 0.01 * expected


# ---------------------------------------------------------------- MISSING OR GARBLED INPUT

def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(rf.RunError, match="no report"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_garbled_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").write_text("{ not json")
    with pytest.raises(rf.RunError):
        figure_table.table(str(run), "x", str(CONFIG))


def test_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "delay" / "tt" / "run.log"
    log.write_text(re.sub(r"delay_ps\s+=\s+\S+", "delay_ps = 2.76e+O2", log.read_text()))
    with pytest.raises(rf.RunError, match="not a number"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_missing_run_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "trim" / "ss_hot")
    with pytest.raises(rf.RunError, match="no run at ss_hot"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_missing_log_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "trim" / "tt" / "run.log").unlink()
    with pytest.raises(rf.RunError, match="no run.log or command.log"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_garbled_run_folder_name_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "trim" / "tt").rename(run / "spec" / "trim" / "tt-1")
    with pytest.raises(rf.RunError, match="run folder name"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_report_that_disagrees_with_the_runs_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.clk_to_q"] = 276.0          # the runs' worst is 431.7
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(rf.RunError, match="report.json"):
        figure_table.table(str(run), "x", str(CONFIG))


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# A datasheet with no table markers\n")
    assert figure_table.main([str(RUN), "--label", "x", "--config", str(CONFIG),
                              "--datasheet", str(sheet)]) == 1
    assert sheet.read_text() == "# A datasheet with no table markers\n"


def test_delay_plot_without_model_bench_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "model")
    with pytest.raises(rf.RunError, match="model"):
        plots.plot_delay(str(run), str(tmp_path / "delay.png"))


def test_delay_plot_without_fit_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("tau_ps = 30\n", ""))
    with pytest.raises(rf.RunError, match="tau_ps"):
        plots.delay_points(str(run))


def test_response_without_points_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "preamp_ac" / "tt" / "run.log").write_text("gain = 3.8\nbw_ghz = 2.4\n")
    with pytest.raises(rf.RunError, match="response points"):
        plots.response_points(str(run))


def test_plots_exit_nonzero_when_a_plot_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "model")
    shutil.rmtree(run / "spec" / "preamp_ac")
    shutil.rmtree(run / "spec" / "residual")
    assert plots.main([str(run), "--out", str(tmp_path / "png")]) == 1


def test_stretch_row_without_limit_is_reported():
    report = {"notes": ["stretch row untrimmed_offset, measured on the schematic: 4.78 mV (no limit) "
                        "at tt, sigma of 16 samples"], "items": {}}
    row = {"name": "untrimmed_offset", "stretch": True}
    assert rf.row_status(report, row) == "reported (stretch)"
    report["notes"] = ["stretch row input_noise, met on the schematic: 0.44 mV rms (at most 0.8) at ss_hot"]
    assert rf.row_status(report, dict(row, name="input_noise")) == "met (stretch)"
