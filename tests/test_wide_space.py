import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "wide_space.py"
CASES = ROOT / "tests" / "cases" / "wide_space_layouts.py"
BLOCKS = ["output_core", "retimer", "clock_buffer", "lane_driver_x16", "lane_driver_x4", "lane_driver_x1"]


def check(gds, *extra):
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", *extra, "-r", str(CHECK)],
                            capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\w+/(M\d\.[ef]): (\d+) at (.*)$", line)
        if match:
            places = [tuple(float(v) for v in pair) for pair in re.findall(r"\(([-\d.e]+), ([-\d.e]+)\)", match[3])]
            assert len(places) == int(match[2])
            found[match[1]] = places
    return result.returncode, found, result.stdout


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wide_space")
    subprocess.run(["klayout", "-zz", "-rd", f"folder={folder}", "-r", str(CASES)],
                   check=True, capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("name, rule, place", [
    ("straps_0.225", "M2.e", (0.925, 2.1125)),
    ("wide_under_narrow", "M2.e", (1.5, 0.615)),
    ("narrow_under_wide", "M2.e", (1.5, 0.315)),
    ("run_1.01", "M2.e", (0.505, 1.1125)),
    ("m1_0.21", "M1.e", (1.5, 0.455)),
    ("plates", "M3.f", (6.0, 12.25)),
    ("notch", "M2.e", (1.65, 0.615)),
    ("shielded", "M1.f", (6.0, 12.11)),
])
def test_one_known_fault(cases, name, rule, place):
    code, found, out = check(cases / f"{name}.gds")
    assert code == 1, out
    assert found == {rule: [place]}, out
    assert "wide space: 1 faults in case" in out


@pytest.mark.parametrize("name", ["straps_0.24", "both_0.38", "both_0.39", "run_1.0", "m1_0.22", "m2_0.21"])
def test_no_fault(cases, name):
    code, found, out = check(cases / f"{name}.gds")
    assert (code, found) == (0, {}), out
    assert "wide space: 0 faults in case" in out


def test_missing_layout_fails(tmp_path):
    code, _, out = check(tmp_path / "none.gds")
    assert code == 2 and "no layout" in out


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream\n")
    code, _, out = check(gds)
    assert code == 2 and "can't read" in out


def test_layout_without_metal_fails(cases):
    code, _, out = check(cases / "empty.gds")
    assert code == 2 and "no Metal1 to Metal5" in out


def test_two_top_cells_fail(cases):
    code, _, out = check(cases / "two_tops.gds")
    assert code == 2 and "2 top cells" in out


def test_rule_table_without_a_rule_fails(cases, tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text('{"drc_rules": {"M1_e": 0.22}}')
    code, _, out = check(cases / "straps_0.225.gds", "-rd", f"rules={rules}")
    assert code == 2 and "can't read the rule table" in out


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_blocks_have_no_fault(block):
    gds = ROOT / "build" / "gds" / f"{block}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make all")
    code, found, out = check(gds)
    assert (code, found) == (0, {}), out
    assert f"wide space: 0 faults in {block}" in out


def test_planted_emitter_gap_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "wide_space_emitter.patch")],
                   cwd=copy, check=True)
    gds = tmp_path / "lane_driver_x4.gds"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    script = copy / "layout" / "lane_driver.py"
    subprocess.run(["klayout", "-zz", "-rd", "size=4", "-rd", f"output={gds}", "-r", str(script)],
                   check=True, capture_output=True, timeout=120, env={**os.environ, "KLAYOUT_PATH": str(kit)})
    code, found, out = check(gds)
    assert code == 1, out
    assert found == {"M2.e": [(x, 24.8975) for x in (-20.0, -12.0, -4.0, 4.0, 12.0, 20.0)]}, out
