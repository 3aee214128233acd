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


# CURRENT DENSITY
# Limits of the SG13G2 Process Specification (section 2.15) and currents of the held
# operating point at ff_hot.
METAL1_LINE_MA = 0.36                           # Metal1 of 0.16 to 0.36 um
METAL1_MA_PER_UM = 1.0                          # Metal1 over 0.36 um
THIN_METAL_MA_PER_UM = 2.0                      # Metal2 to Metal5 over 0.3 um
RISER_MA = 0.6                                  # a 0.3 um Metal2 or Metal3 riser
UNIT_MA = 0.605
CLOCK_TAIL_MA = 4.76
CLOCK_SINK_MA = 3.31
CLOCK_SUPPLY_MA = 11.6


def test_output_core_tail_bars_carry_their_stage():
    heights = constant("TAIL_HEIGHT")
    assert 2 * THIN_METAL_MA_PER_UM * heights[16] >= 16 * UNIT_MA    # Metal3 and Metal4
    for stage in (4, 1):
        assert THIN_METAL_MA_PER_UM * heights[stage] >= stage * UNIT_MA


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
        load = (constants[f"{latch.upper()}_LOAD_W"], constants[f"{latch.upper()}_LOAD_L"])
        for side in ("p", "n"):
            assert size(RETIMER_SCHEMATIC, f"x{latch}load{side}", "w", "l") == load
        bleed = (constants[f"{latch.upper()}_BLEED_W"], constants[f"{latch.upper()}_BLEED_L"])
        assert size(RETIMER_SCHEMATIC, f"x{latch}bleed", "w", "l") == bleed
        assert size(RETIMER_SCHEMATIC, f"x{latch}tail", "w", "l", "ng") == (
            constants["TAIL_W"], constants["TAIL_L"], constants["TAIL_NG"])


def test_retimer_slave_load_is_read_apart_from_the_master_load(tmp_path):
    length = schematic_sizes(RETIMER_SCHEMATIC, "xslaveloadp")["l"]
    lines = [line.replace(f"l={length}", f"l={microns(length) + 0.05:g}u") if line.startswith("xslaveloadp") else line
             for line in RETIMER_SCHEMATIC.read_text().splitlines()]
    schematic = tmp_path / "retimer.sp"
    schematic.write_text("\n".join(lines))
    constants = script_constants(RETIMER)
    assert size(schematic, "xmasterloadp", "w", "l") == (constants["MASTER_LOAD_W"], constants["MASTER_LOAD_L"])
    assert size(schematic, "xslaveloadp", "w", "l") != (constants["SLAVE_LOAD_W"], constants["SLAVE_LOAD_L"])


def test_retimer_tail_splits_into_equal_halves():
    assert script_constants(RETIMER)["TAIL_NG"] % 2 == 0


def test_retimer_pairs_are_drawn_as_their_copies():
    constants = script_constants(RETIMER)
    copies = {"xmasterdata": constants["MASTER_DATA_X"], "xslavedata": constants["SLAVE_DATA_X"],
              "xmasterlatch": constants["LATCH_X"], "xslavelatch": constants["LATCH_X"]}
    for device, places in copies.items():
        for side in ("p", "n"):
            assert schematic_sizes(RETIMER_SCHEMATIC, f"{device}{side}")["m"] == str(len(places))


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


def test_clock_buffer_fingers_lie_on_the_grid():
    constants = script_constants(CLOCK_BUFFER)
    for device in ("PAIR", "SINK", "TAIL"):
        finger = constants[f"{device}_W"] / constants[f"{device}_NG"]
        assert abs(finger * 200 - round(finger * 200)) < 1e-9, device    # 5 nm grid


def test_clock_buffer_stripes_carry_their_current():
    constants = script_constants(CLOCK_BUFFER)
    # The pair's stacked risers carry two fingers of the whole tail, at the peak of the clock.
    assert 2 * CLOCK_TAIL_MA / constants["PAIR_NG"] <= 2 * RISER_MA
    # The sink's sources stay on bare Metal1 stripes.
    assert 2 * CLOCK_SINK_MA / constants["SINK_NG"] <= METAL1_LINE_MA
    assert 2 * CLOCK_TAIL_MA / constants["TAIL_NG"] <= RISER_MA


def test_clock_buffer_supply_lines_carry_the_block():
    constants = script_constants(CLOCK_BUFFER)
    assert THIN_METAL_MA_PER_UM * constants["SUPPLY_W"] >= CLOCK_SUPPLY_MA
    assert (METAL1_MA_PER_UM + 2 * THIN_METAL_MA_PER_UM) * constants["RAIL_H"] >= 2 * CLOCK_SINK_MA


def test_schematic_sizes_fail_on_a_missing_device():
    with pytest.raises(KeyError):
        schematic_sizes(RETIMER_SCHEMATIC, "xnodevice")
