import ast
from pathlib import Path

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
