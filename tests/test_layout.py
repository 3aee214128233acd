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


# RETIMER AND CLOCK BUFFER
RETIMER = ROOT / "layout" / "retimer.py"
RETIMER_SCHEMATIC = ROOT / "circuits" / "retimer.sp"
CLOCK_BUFFER = ROOT / "layout" / "clock_buffer.py"
CLOCK_BUFFER_SCHEMATIC = ROOT / "circuits" / "clock_buffer.sp"


def script_constants(path):
    values = {}
    for node in ast.parse(path.read_text()).body:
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


def schematic_sizes(path, instance):
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == instance:
            return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    raise KeyError(instance)


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def size(path, instance, *keys):
    sizes = schematic_sizes(path, instance)
    return tuple(int(sizes[key]) if key == "ng" else microns(sizes[key]) for key in keys)


def test_retimer_sizes_follow_the_schematic():
    constants = script_constants(RETIMER)
    for latch in ("master", "slave"):
        for side in ("p", "n"):
            assert size(RETIMER_SCHEMATIC, f"x{latch}load{side}", "w", "l") == (constants["LOAD_W"], constants["LOAD_L"])
        assert size(RETIMER_SCHEMATIC, f"x{latch}bleed", "w", "l") == (constants["BLEED_W"], constants["BLEED_L"])
        assert size(RETIMER_SCHEMATIC, f"x{latch}tail", "w", "l", "ng") == (
            constants["TAIL_W"], constants["TAIL_L"], constants["TAIL_NG"])


def test_retimer_tail_splits_into_equal_halves():
    assert script_constants(RETIMER)["TAIL_NG"] % 2 == 0


def test_retimer_pairs_are_drawn_as_two_copies_each():
    constants = script_constants(RETIMER)
    assert len(constants["LATCH_X"]) == len(constants["DATA_X"]) == 2
    for instance in ("xmasterdatap", "xmasterlatchn", "xslavedatan", "xslavelatchp"):
        assert schematic_sizes(RETIMER_SCHEMATIC, instance)["m"] == "2"


def test_clock_buffer_sizes_follow_the_schematic():
    constants = script_constants(CLOCK_BUFFER)
    for side in ("p", "n"):
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xpair{side}", "w", "l", "ng") == (
            constants["PAIR_W"], constants["PAIR_L"], constants["PAIR_NG"])
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xsink{side}", "w", "l", "ng") == (
            constants["SINK_W"], constants["SINK_L"], constants["SINK_NG"])
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xload{side}", "w", "l") == (constants["LOAD_W"], constants["LOAD_L"])
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xrgate{side}", "w", "l") == (constants["GATE_W"], constants["GATE_L"])
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xcouple{side}", "w", "l") == (constants["COUPLE_SIDE"],) * 2
    assert size(CLOCK_BUFFER_SCHEMATIC, "xtail", "w", "l", "ng") == (
        constants["TAIL_W"], constants["TAIL_L"], constants["TAIL_NG"])
    for index in (1, 2):
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xcbias{index}", "w", "l") == (constants["BIAS_CAP_SIDE"],) * 2
    for index, length in enumerate(constants["BIAS_L"], start=1):
        assert size(CLOCK_BUFFER_SCHEMATIC, f"xrbias{index}", "w", "l") == (constants["BIAS_W"], length)


def test_clock_buffer_pair_splits_into_two_units_each():
    assert script_constants(CLOCK_BUFFER)["PAIR_NG"] % 2 == 0


def test_schematic_sizes_fail_on_a_missing_device():
    with pytest.raises(KeyError):
        schematic_sizes(RETIMER_SCHEMATIC, "xnodevice")
