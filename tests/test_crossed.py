import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "crossed.py"

CONFIG = """
[[spec]]
name = "swing"
figure = "fullscale.swing_vppd"
min = 1.6

[[spec]]
name = "vce_run"
figure = "fullscale.vce_max_v"
max = 1.6

[[spec]]
name = "fom"
figure = "fullscale.fom_gbd"
stretch = true
"""
VIEWS = "Not a sign-off. Schematic of clock_buffer, retimer; runs in build/crossed/x/spec"


def write_case(folder, lines, corner="slow_cold_high"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crossed.toml").write_text(CONFIG)
    (folder / f"{corner}.cmd").write_text(f"signoff sim crossed.toml fullscale --corner {corner}\n")
    (folder / f"{corner}.log").write_text("\n".join(lines + [VIEWS]) + "\n")
    return folder


def run(folder, corners="slow_cold_high"):
    out = folder / "crossed.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", corners,
                             "--benches", "fullscale", "--config", str(folder / "crossed.toml"),
                             "--out", str(out)], capture_output=True, text=True, timeout=60)
    return result.returncode, out.read_text() if out.exists() else "", result.stderr


def test_all_met(tmp_path):
    code, table, error = run(write_case(tmp_path, [
        "fullscale slow_cold_high: swing_vppd=1.81, vce_max_v=1.48, fom_gbd=0.14, bias_vbn_v=1.02"]))
    assert code == 0, error
    assert "| fullscale | swing_vppd | 1.81 | at least 1.6 | met |" in table
    assert "| fullscale | vce_max_v | 1.48 | at most 1.6 | met |" in table
    assert "| fullscale | bias_vbn_v | 1.02 |  |  |" in table
    assert "fom_gbd" not in table
    assert VIEWS in table


@pytest.mark.parametrize("figures, missed", [
    ("swing_vppd=1.59, vce_max_v=1.48", "swing_vppd"),
    ("swing_vppd=1.81, vce_max_v=1.61", "vce_max_v"),
])
def test_one_missed(tmp_path, figures, missed):
    code, table, error = run(write_case(tmp_path, [f"fullscale slow_cold_high: {figures}"]))
    assert code == 1
    assert f"fullscale.{missed} at slow_cold_high" in table
    assert f"| {missed} |" in table and "| missed |" in table


@pytest.mark.parametrize("figures", ["vce_max_v=1.2..1.7", "vce_max_v=1.7..1.2"])
def test_range_judged_at_its_worst_end(tmp_path, figures):
    code, table, _ = run(write_case(tmp_path, [f"fullscale slow_cold_high: swing_vppd=1.7, {figures}"]))
    assert "| missed |" in table
    assert code == 1


def test_range_of_a_minimum_judged_at_its_low_end(tmp_path):
    code, table, _ = run(write_case(tmp_path, ["fullscale slow_cold_high: swing_vppd=1.5..1.9"]))
    assert code == 1 and "| missed |" in table


def test_not_a_number_fails(tmp_path):
    code, table, _ = run(write_case(tmp_path, ["fullscale slow_cold_high: swing_vppd=nan"]))
    assert code == 1
    assert "not a number" in table


def test_run_without_figures_fails(tmp_path):
    code, table, _ = run(write_case(tmp_path, ["fullscale slow_cold_high could not be simulated"]))
    assert code == 1
    assert "| fullscale | | no figures: no line in the log | | run failed |" in table


def test_run_that_signoff_reports_failed(tmp_path):
    code, table, _ = run(write_case(tmp_path, [
        "fullscale slow_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"]))
    assert code == 1
    assert "| fullscale | | no figures: ngspice: doAnalyses: TRAN:  Timestep too small" in table


def test_garbled_figure_fails(tmp_path):
    code, table, error = run(write_case(tmp_path, ["fullscale slow_cold_high: swing_vppd=1.8x, vce"]))
    assert code == 1
    assert "can't read" in error or "could not convert" in error
    assert table == ""


def test_missing_corner_fails(tmp_path):
    write_case(tmp_path, ["fullscale slow_cold_high: swing_vppd=1.81"])
    code, table, error = run(tmp_path, corners="slow_cold_high fast_hot_low")
    assert code == 1 and "fast_hot_low" in error
    assert table == ""
