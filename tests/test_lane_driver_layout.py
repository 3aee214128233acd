import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lane_driver.py"
DEVICES = {
    "input_sink": "xsourceinp", "tail_sink": "xsourcetail", "output_sink": "xsourceoutp",
    "pair": "xpairp", "follower": "xoutputp", "load": "xloadp", "common": "xcommon", "shape": "xshape",
}


def drawn_sizes():
    tree = ast.parse(SCRIPT.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "SIZES" for target in node.targets):
            return ast.literal_eval(node.value)
    raise KeyError("SIZES")


def schematic_sizes(text):
    """Sizes of the devices named in DEVICES, in the drawing script's form."""
    lines = {line.split()[0]: line.split(";")[0] for line in text.splitlines() if line.startswith("x")}
    sizes = {}
    for key, instance in DEVICES.items():
        if instance not in lines:
            raise KeyError(f"{instance} is not in the schematic")
        params = dict(re.findall(r"(\w+)=(\S+)", lines[instance]))
        if key.endswith("sink"):
            sizes[key] = (params["w"], int(params.get("ng", 1)))
        elif key in ("pair", "follower"):
            sizes[key] = int(params.get("m", 1))
        elif key == "shape":
            if params["w"] != params["l"]:
                raise ValueError("the shaping MIM is drawn square")
            sizes[key] = params["w"]
        else:
            sizes[key] = (params["w"], params["l"])
    return sizes


@pytest.mark.parametrize("size", ["x16", "x4", "x1"])
def test_drawn_sizes_match_the_schematic(size):
    text = (ROOT / "circuits" / f"lane_driver_{size}.sp").read_text()
    assert drawn_sizes()[size] == schematic_sizes(text)


def test_known_sizes_of_the_x16_driver():
    sizes = schematic_sizes((ROOT / "circuits" / "lane_driver_x16.sp").read_text())
    assert sizes["tail_sink"] == ("80u", 8)
    assert sizes["pair"] == 2
    assert sizes["load"] == ("2u", "1.42u")


def test_a_changed_size_is_seen():
    text = (ROOT / "circuits" / "lane_driver_x4.sp").read_text().replace("w=3.07u l=3.07u", "w=2.5u l=2.5u")
    assert schematic_sizes(text) != drawn_sizes()["x4"]


def test_a_missing_device_fails():
    text = "\n".join(line for line in (ROOT / "circuits" / "lane_driver_x1.sp").read_text().splitlines()
                     if not line.startswith("xshape"))
    with pytest.raises(KeyError):
        schematic_sizes(text)
