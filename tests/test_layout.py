import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "output_core.py"


def constant(name):
    tree = ast.parse(SCRIPT.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            return ast.literal_eval(node.value)
    raise KeyError(name)


def places(stage):
    return [(row, column) for row, line in enumerate(constant("STAGE_MAP"))
            for column, value in enumerate(line) if value == stage]


def test_unit_counts():
    assert [len(places(stage)) for stage in (16, 4, 1)] == [16, 4, 1]
    assert sorted(places(0)) == [(0, 0), (0, 4), (4, 0), (4, 4)]


def test_common_centroid():
    for stage in (16, 4, 1):
        cells = places(stage)
        centre = (sum(r for r, c in cells) / len(cells), sum(c for r, c in cells) / len(cells))
        assert centre == (2.0, 2.0), stage


def test_every_stage_has_a_track_in_its_columns():
    tracks = constant("TRACKS")
    for stage in (16, 4, 1):
        for row, column in places(stage):
            assert stage in [track_stage for track_stage, offset in tracks[column]], (stage, column)


def test_steering_columns_match_the_stage_weights():
    stages = constant("STAGES")
    assert [stages.count(stage) for stage in (16, 4, 1)] == [8, 2, 1]


# RETIMER
RETIMER = ROOT / "layout" / "retimer.py"
RETIMER_SCHEMATIC = ROOT / "circuits" / "retimer.sp"


def retimer_constants():
    values = {}
    for node in ast.parse(RETIMER.read_text()).body:
        if not isinstance(node, ast.Assign):
            continue
        for target in node.targets:
            if isinstance(target, ast.Name):
                values[target.id] = node.value
            elif isinstance(target, ast.Tuple) and isinstance(node.value, ast.Tuple):
                for name, value in zip(target.elts, node.value.elts):
                    values[name.id] = value
    constants = {}
    for name, value in values.items():
        try:
            constants[name] = ast.literal_eval(value)
        except ValueError:
            pass
    return constants


def schematic_sizes(instance):
    for line in RETIMER_SCHEMATIC.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == instance:
            return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    raise KeyError(instance)


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def test_retimer_sizes_follow_the_schematic():
    constants = retimer_constants()
    for latch in ("master", "slave"):
        for side in ("p", "n"):
            load = schematic_sizes(f"x{latch}load{side}")
            assert (microns(load["w"]), microns(load["l"])) == (constants["LOAD_W"], constants["LOAD_L"])
        bleed = schematic_sizes(f"x{latch}bleed")
        assert (microns(bleed["w"]), microns(bleed["l"])) == (constants["BLEED_W"], constants["BLEED_L"])
        tail = schematic_sizes(f"x{latch}tail")
        assert (microns(tail["w"]), microns(tail["l"]), int(tail["ng"])) == (
            constants["TAIL_W"], constants["TAIL_L"], constants["TAIL_NG"])


def test_retimer_tail_splits_into_equal_halves():
    assert retimer_constants()["TAIL_NG"] % 2 == 0


def test_retimer_pairs_are_drawn_as_two_copies_each():
    constants = retimer_constants()
    assert len(constants["LATCH_X"]) == len(constants["DATA_X"]) == 2
    for instance in ("xmasterdatap", "xmasterlatchn", "xslavedatan", "xslavelatchp"):
        assert schematic_sizes(instance)["m"] == "2"


def test_schematic_sizes_fail_on_a_missing_device():
    with pytest.raises(KeyError):
        schematic_sizes("xnodevice")
