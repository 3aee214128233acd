import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import code_ramps  # noqa: E402


def deck_points():
    deck = (ROOT / "benches" / "linearity.sp").read_text()
    start = deck.index("vcode code 0 pwl(") + len("vcode code 0 pwl(")
    return deck[start:deck.index(")", start)].replace("+", " ").split()


def test_deck_holds_the_generated_points():
    assert deck_points() == code_ramps.tokens()


def test_every_code_is_held_before_its_read_point():
    pairs = code_ramps.points()
    for code in range(64):
        read_ns = (code + 1) * code_ramps.HOLD_NS - code_ramps.RAMP_NS
        held = [value for time, value in pairs if time <= read_ns][-1]
        assert held == code
