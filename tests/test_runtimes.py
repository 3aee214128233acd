import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "runtimes.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def write_log(root, bench, point, text):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("first, second", [(30.0, 120.0), (120.0, 30.0)])
def test_longest_and_total_in_either_order(tmp_path, first, second):
    write_log(tmp_path, "pam4", "tt_sample_1", f"x\nTotal elapsed time (seconds) = {first}\n")
    write_log(tmp_path, "pam4", "tt_sample_2", f"Total elapsed time (seconds) = {second}\n")
    write_log(tmp_path, "fullscale", "ss_cold", "Total elapsed time (seconds) = 5\n")
    result = run(tmp_path, "--wall", 600)
    assert result.returncode == 0, result.stderr
    name = tmp_path.name
    assert f"| {name} | pam4 | tt | 2 | 120 | 150 |" in result.stdout
    assert f"| {name} | fullscale | ss_cold | 1 | 5 | 5 |" in result.stdout
    assert "| all | | | 3 | | 155 |" in result.stdout
    assert "10.0 minutes" in result.stdout


def test_configurations_add_up(tmp_path):
    write_log(tmp_path / "pailine", "pam4", "tt", "Total elapsed time (seconds) = 100\n")
    write_log(tmp_path / "retimer", "retimer_window", "ss_cold_sample_1", "Total elapsed time (seconds) = 40\n")
    result = run(tmp_path / "pailine", tmp_path / "retimer")
    assert result.returncode == 0, result.stderr
    assert "| pailine | pam4 | tt | 1 | 100 | 100 |" in result.stdout
    assert "| retimer | retimer_window | ss_cold | 1 | 40 | 40 |" in result.stdout
    assert "| all | | | 2 | | 140 |" in result.stdout
    assert run(tmp_path / "pailine", tmp_path / "absent").returncode != 0


def test_run_without_time_is_listed(tmp_path):
    write_log(tmp_path, "pam4", "tt", "Total elapsed time (seconds) = 7\n")
    write_log(tmp_path, "startup", "ff_hot_sample_1", "ngspice aborted\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert f"Runs with no recorded time: {tmp_path.name}/startup/ff_hot_sample_1." in result.stdout


@pytest.mark.parametrize("text", ["Total elapsed time (seconds) = abc\n"])
def test_garbled_time_fails(tmp_path, text):
    write_log(tmp_path, "pam4", "tt", text)
    assert run(tmp_path).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode != 0
    (tmp_path / "spec").mkdir()
    assert run(tmp_path).returncode != 0
