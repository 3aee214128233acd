import copy
import json
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import floorplan  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "floorplan_blocks.json"

# Round numbers, so that each answer below can be worked by hand.
TECH = "variants ()\n" + "".join(
    f" defaultareacap allm{n} metal{n} 10\n defaultperimeter allm{n} metal{n} 20\n defaultsidewall allm{n} metal{n} 40 0\n"
    for n in range(1, 6)) + "".join(
    f" defaultoverlap allm{upper} metal{upper} allm{lower} metal{lower} 50\n"
    f" defaultsideoverlap allm{upper} metal{upper} allm{lower} metal{lower} 30\n"
    for upper in range(2, 6) for lower in range(1, upper)) + "variants (lvs)\n defaultareacap allm5 metal5 999\n"


@pytest.fixture
def tech(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text(TECH)
    return floorplan.read_tech(path)


def kit_tech():
    return floorplan.read_tech(Path(os.environ["PDK_ROOT"]) / floorplan.TECH)


def wire(layer, width, start, end):
    return (layer, width, start, end)


def test_lone_wire_over_the_substrate(tech):
    result = floorplan.capacitance({}, {}, {"a": [wire("m5", 1.0, (0, 0), (100, 0))]}, tech)
    assert result["a"]["fF"] == pytest.approx(5.0, rel=1e-3)
    assert result["a"]["length"] == {"m5": 100}


def test_half_over_a_plate(tech):
    blocks = {"plate": {"box": [0, -5, 50, 5], "pins": {}, "metal": {"m4": [[0, -5, 50, 5]]}}}
    placement = {"plate": ("plate", 0.0, 0.0, False)}
    result = floorplan.capacitance(blocks, placement, {"a": [wire("m5", 1.0, (0, 0), (100, 0))]}, tech)
    assert result["a"]["fF"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("names, coupling", [(("xp", "xn"), 2), (("xa", "xb"), 1)])
def test_side_by_side(tech, names, coupling):
    nets = {names[0]: [wire("m5", 1.0, (0, 0), (100, 0))], names[1]: [wire("m5", 1.0, (0, 3), (100, 3))]}
    result = floorplan.capacitance({}, {}, nets, tech)
    shielded = 100 * 20 * (1 - 2 / math.pi * math.atan(2 / floorplan.SHIELD))
    expected = (5000 + coupling * 100 * 40 / 2 - shielded) / 1000
    for name in names:
        assert result[name]["fF"] == pytest.approx(expected, rel=1e-3)
    assert result[names[0]]["fF"] == pytest.approx(7.359 if coupling == 2 else 5.359, abs=2e-3)


def test_crossing(tech):
    nets = {"a": [wire("m5", 1.0, (0, 0), (100, 0))], "b": [wire("m4", 0.8, (50, -10), (50, 10))]}
    result = floorplan.capacitance({}, {}, nets, tech)
    assert result["a"]["fF"] == pytest.approx(5.088, rel=1e-3)
    assert result["b"]["fF"] == pytest.approx(1.048, rel=1e-3)
    assert result["a"]["crossings"] == result["b"]["crossings"] == 1


def test_kit_tech():
    tech = kit_tech()
    assert tech["area"]["m5"] == 7.136
    assert tech["perimeter"]["m5"] == 27.527
    assert tech["sidewall"]["m5"] == (53.129, 0.021)
    assert tech["overlap"][("m5", "m4")] == 67.225
    assert floorplan.per_um(tech, "m4", 0.8) == pytest.approx(65.32, abs=0.01)


def test_floorplan_of_the_drawn_blocks():
    blocks = json.loads(BLOCKS.read_text())
    _, result = floorplan.estimate(blocks, kit_tech())
    known = {"ckp": 16.67, "ckn": 19.32, "q16p": 5.70, "q4n": 5.19, "s16p": 6.82, "s4p": 12.58, "s1n": 14.23}
    for net, value in known.items():
        assert result[net]["fF"] == pytest.approx(value, rel=0.01), net
    assert result["ckp"]["length"]["m5"] == pytest.approx(150.6, abs=0.1)
    assert [result[f"q{weight}{side}"]["crossings"] for weight in (16, 4, 1) for side in "pn"] == [1] * 6
    assert result["s16p"]["crossings"] == 2
    assert set(result) == set(floorplan.CAPACITORS.values())


def test_a_missing_pin_fails():
    blocks = json.loads(BLOCKS.read_text())
    del blocks["retimer"]["pins"]["qp"]
    with pytest.raises(floorplan.FloorplanError, match="qp"):
        floorplan.estimate(blocks, kit_tech())


def test_a_missing_block_fails(tech):
    blocks = json.loads(BLOCKS.read_text())
    del blocks["lane_driver_x4"]
    with pytest.raises(floorplan.FloorplanError, match="lane_driver_x4"):
        floorplan.estimate(blocks, tech)


def test_overlapping_blocks_fail(tech):
    blocks = json.loads(BLOCKS.read_text())
    wider = copy.deepcopy(blocks)
    wider["lane_driver_x16"]["box"][0] -= 40
    with pytest.raises(floorplan.FloorplanError, match="overlap"):
        floorplan.estimate(wider, tech)


def test_two_nets_touching_fail(tech):
    nets = {"a": [wire("m5", 1.0, (0, 0), (100, 0))], "b": [wire("m5", 1.0, (50, -10), (50, 10))]}
    with pytest.raises(floorplan.FloorplanError, match="touch"):
        floorplan.check({}, {}, nets, {"a": [], "b": []})


@pytest.mark.parametrize("change", [
    lambda text: text.replace(" defaultperimeter allm3 metal3 20\n", ""),
    lambda text: text.replace("defaultareacap allm2 metal2 10", "defaultareacap allm2 metal2 ten"),
    lambda text: text.replace("variants ()", "variants (lvs)", 1),
    lambda text: text.replace(" defaultoverlap allm5 metal5 allm4 metal4 50\n", ""),
])
def test_a_garbled_tech_fails(tmp_path, change):
    path = tmp_path / "extract.tech"
    path.write_text(change(TECH))
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_tech(path)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "extract.tech"
    path.write_text(TECH)
    assert floorplan.main(["--tech", str(path), "--blocks", str(tmp_path / "none.json")]) == 1
    assert "none.json" in capsys.readouterr().err
