import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "merge_devices.py"
sys.path.insert(0, str(ROOT / "benches"))
import merge_devices  # noqa: E402

BLOCK = """* pair, extracted by Magic
.subckt pair outp outn inp inn tail vss
X0 outp inp tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=1u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=3p pd=12u as=1p ps=4u w=4e-6 l=1u pre_layout=0
X2 outp inp tail vss sg13_lv_nmos ad=2p pd=5u as=3p ps=9u w=4u l=1u pre_layout=0
X3 outn inn tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1n ps=2m w=4u l=1u pre_layout=0
X5 outp inp tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 outp inp tail vss npn13g2 nx=1
X7 outp inp tail vss npn13g2 nx=1 m=2
X8 outn inn tail vss npn13g2 nx=1
Cw0 outp vss 2.5e-15
Cw1 outn vss 1.5f
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nodes[:-1], nodes[-1], params)
    return found


def test_parallel_copies_known_answer():
    found = devices(merge_devices.merge(BLOCK, "pair.spice"))
    nodes, cell, params = found["x0"]
    assert nodes == ["outp", "inp", "tail", "vss"] and cell == "sg13_lv_nmos"
    assert params["m"] == "3"
    # Per copy, with X1's source (1p, 4u) on outp and its drain (3p, 12u) on tail
    assert float(params["ad"]) == pytest.approx((1 + 1 + 2) * 1e-12 / 3)
    assert float(params["as"]) == pytest.approx((2 + 3 + 3) * 1e-12 / 3)
    assert float(params["pd"]) == pytest.approx((4 + 4 + 5) * 1e-6 / 3)
    assert float(params["ps"]) == pytest.approx((8 + 12 + 9) * 1e-6 / 3)
    assert "m" not in found["x3"][2]


def test_other_width_stays_apart():
    found = devices(merge_devices.merge(BLOCK, "pair.spice"))
    assert found["x5"][2]["w"] == "2u" and "m" not in found["x5"][2]


def test_hbt_copies_and_shorted_dummy():
    text = merge_devices.merge(BLOCK, "pair.spice")
    found = devices(text)
    assert found["x6"][2]["m"] == "3"
    assert "m" not in found["x8"][2]
    assert "x4" not in found
    assert "1 shorted dummies left out" in text
    assert sorted(found) == ["x0", "x3", "x5", "x6", "x8"]


def test_capacitors_kept():
    text = merge_devices.merge(BLOCK, "pair.spice")
    assert "cw0 outp vss 2.5e-15" in text and "cw1 outn vss 1.5f" in text
    assert text.splitlines()[2] == ".subckt pair outp outn inp inn tail vss"
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("garbled", [
    "X9 outp inp tail sg13_lv_nmos w=4u l=1u",
    "X9 outp inp tail vss sg13_lv_nmos ad=1q as=1p pd=1u ps=1u w=4u l=1u",
    "X9 outp inp tail vss sg13_lv_nmos w=4u l",
    "X9 outp inp tail vss npn13g2 m=0",
    "Cw9 outp vss",
    "M9 outp inp tail vss nmos",
    "X9 outp inp tail vss sg13_lv_nmos ad=1p pd=4u as=1p pd=4u w=4u l=1u pre_layout=0",
    "X9 outp inp tail vss sg13_lv_nmos ad=1p pd=4u as=1p w=4u l=1u pre_layout=0",
])
def test_garbled_line_fails(garbled):
    block = BLOCK.replace(".ends pair", garbled + "\n.ends pair")
    with pytest.raises(merge_devices.NetlistError):
        merge_devices.merge(block, "pair.spice")


def test_command(tmp_path):
    source, out = tmp_path / "pair.spice", tmp_path / "merged" / "pair.spice"
    source.write_text(BLOCK)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "m=3" in out.read_text()

    source.write_text(BLOCK.replace("as=1p ps=4u w=4e-6", "as=1p w=4e-6"))
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(tmp_path / "bad.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "junction" in done.stderr
    assert not (tmp_path / "bad.spice").exists()

    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
