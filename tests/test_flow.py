import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(timing=("timing_slow.rpt", "timing_fast.rpt"), drc="drc.rpt", antenna="antenna.log"):
    command = [sys.executable, str(SCRIPT), "--timing", *[str(CASES / name) for name in timing],
               "--drc", str(CASES / drc), "--antenna", str(CASES / antenna)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# KNOWN ANSWER
@pytest.mark.parametrize("timing", [("timing_slow.rpt", "timing_fast.rpt"),
                                    ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_of_both_corners(timing):
    values = figures(run(timing=timing))
    assert values["setup_slack_ns"] == "-0.8123"
    assert values["hold_slack_ns"] == "0.0412"
    assert values["setup_slack_slow_ns"] == "-0.8123" and values["hold_slack_slow_ns"] == "0.0871"
    assert values["hold_slack_fast_ns"] == "0.0412"


def test_violations_add_drc_markers_and_antenna_pins():
    assert figures(run())["route_violations"] == "5"
    assert figures(run(drc="drc_clean.rpt"))["route_violations"] == "3"


# MISSING OR GARBLED
@pytest.mark.parametrize("case", [
    dict(timing=("timing_slow.rpt", "no_such.rpt")),
    dict(timing=("timing_garbled.rpt", "timing_fast.rpt")),
    dict(timing=("timing_fast.rpt", "timing_untimed.rpt")),
    dict(timing=("timing_slow.rpt", "timing_slow.rpt")),
    dict(timing=("timing_slow.rpt", "timing_swapped.rpt")),
    dict(timing=("drc.rpt",)),
    dict(drc="drc_garbled.rpt"),
    dict(drc="no_such.rpt"),
    dict(antenna="antenna_missing.log"),
    dict(antenna="no_such.log"),
])
def test_bad_input_fails(case):
    result = run(**case)
    assert result.returncode != 0
    assert result.stdout == ""
