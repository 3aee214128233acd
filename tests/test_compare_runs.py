import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "compare_runs.py"

ROWS = """
[[spec]]
name = "swing"
figure = "fullscale.swing_vppd"
min = 1.6

[[spec]]
name = "swing_margin"
figure = "fullscale.swing_vppd"
min = 1.7

[[spec]]
name = "ripple"
figure = "fullscale.ripple_mv"
max = 15
"""


def write_run(root, bench, point, run_text, post_text=None):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_text)
    if post_text is not None:
        (folder / "post.log").write_text(post_text)


def compare(tmp_path, first, second, rows=ROWS, *extra):
    config = tmp_path / "rows.toml"
    config.write_text(rows)
    done = subprocess.run([sys.executable, str(SCRIPT), str(first), str(second), str(config), *extra],
                          capture_output=True, text=True, timeout=60)
    return done


@pytest.fixture
def folders(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write_run(first, "fullscale", "tt", "power_mw = 470\nTotal elapsed time (seconds) = 40\n",
              "swing_vppd = 1.80\nripple_mv = 30\n")
    write_run(second, "fullscale", "tt", "power_mw = 471\n", "swing_vppd = 1.81\nripple_mv = 31.5\n")
    return first, second


def line_of(text, figure):
    return next(line for line in text.splitlines() if f"| {figure} |" in line)


def test_share_of_the_tightest_row(tmp_path, folders):
    done = compare(tmp_path, *folders)
    assert done.returncode == 0, done.stderr
    # The 1.7 V row is the tighter one: 0.01 V of a 0.1 V margin
    assert line_of(done.stdout, "swing_vppd").endswith("| +0.01 | 0.1 | 10.00% |")
    assert line_of(done.stdout, "ripple_mv").endswith("| +1.5 | -15 (missed) | 10.00% |")
    assert line_of(done.stdout, "power_mw").endswith("| +1 |  |  |")
    assert "Largest change: 10.00% of the margin" in done.stdout


def test_rows_in_either_order(tmp_path, folders):
    rows = ROWS.split("\n\n")
    swapped = "\n\n".join([rows[1], rows[0], rows[2]])
    done = compare(tmp_path, *folders, swapped)
    assert line_of(done.stdout, "swing_vppd").endswith("| 0.1 | 10.00% |")


def test_folders_in_either_order(tmp_path, folders):
    done = compare(tmp_path, folders[1], folders[0])
    assert done.returncode == 0, done.stderr
    # The margin is the reference run's: 1.81 V sits 0.11 V over 1.7 V
    assert line_of(done.stdout, "swing_vppd").endswith("| -0.01 | 0.11 | 9.09% |")


def test_command_bench_figures(tmp_path, folders):
    for folder, value in zip(folders, ("51.36", "51.40")):
        run = folder / "spec" / "model" / "tt"
        run.mkdir(parents=True)
        (run / "run.log").write_text("model started\n")
        (run / "command.log").write_text(f"sfdr_dbc = {value}\n")
    done = compare(tmp_path, *folders)
    assert done.returncode == 0, done.stderr
    assert "| model | tt | sfdr_dbc | 51.36 | 51.4 | +0.04 |" in done.stdout


def test_points_pick_runs(tmp_path, folders):
    write_run(folders[0], "pam4", "tt_sample_1", "rlm = 0.98\n")
    assert compare(tmp_path, *folders).returncode == 1
    done = compare(tmp_path, *folders, ROWS, "--points", "tt")
    assert done.returncode == 0, done.stderr
    assert "pam4" not in done.stdout


@pytest.mark.parametrize("broken", ["garbled", "figure missing", "run missing", "folder missing"])
def test_bad_input_fails(tmp_path, folders, broken):
    first, second = folders
    if broken == "garbled":
        (second / "spec" / "fullscale" / "tt" / "post.log").write_text("swing_vppd = 1.8x\nripple_mv = 31\n")
    elif broken == "figure missing":
        (second / "spec" / "fullscale" / "tt" / "post.log").write_text("swing_vppd = 1.81\n")
    elif broken == "run missing":
        write_run(second, "fullscale", "ff_hot", "power_mw = 520\n")
    else:
        second = tmp_path / "absent"
    done = compare(tmp_path, first, second)
    assert done.returncode == 1 and "compare_runs:" in done.stderr
