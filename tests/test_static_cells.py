import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "static_cells.py"
sys.path.insert(0, str(ROOT / "benches"))
import static_cells  # noqa: E402

TOP = (ROOT / "circuits" / "pailine.sp").read_text()
CELL = (ROOT / "circuits" / "dac_cell.sp").read_text()
CELL2 = "xcell2 vdd vss clk2p clk2n d16_2p d16_2n d4_2p d4_2n d1_2p d1_2n tap2p tap2n vtail vcg vcas vbn dac_cell"


def lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}


def generate(tmp_path, top_text, cell_text=CELL):
    top, cell, out = tmp_path / "pailine.sp", tmp_path / "dac_cell.sp", tmp_path / "cells.inc"
    top.write_text(top_text)
    cell.write_text(cell_text)
    done = subprocess.run([sys.executable, str(SCRIPT), "--top", str(top), "--cell", str(cell), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    return done, out


def test_product_wiring(tmp_path):
    done, out = generate(tmp_path, TOP)
    assert done.returncode == 0, done.stderr
    found = lines(out.read_text())
    assert found["xlane16c2"] == "xlane16c2 code vdd d16_2p d16_2n lane_source weight=16 outer=0"
    assert found["xlane1c3"] == "xlane1c3 code vdd d1_3p d1_3n lane_source weight=1 outer=1"
    assert found["xdrive4c1"] == "xdrive4c1 vdd 0 d4_1p d4_1n s4c1p s4c1n vbn lane_driver_x4"
    assert found["xcore3"].startswith("xcore3 core3p core3n s16c3p s16c3n s4c3p s4c3n s1c3p s1c3n vcas vcg vtail 0 ")
    assert found["vsense3n"] == "vsense3n tap3n core3n dc 0"


def test_crossed_cell_follows_the_top_level(tmp_path):
    crossed = TOP.replace(CELL2, CELL2.replace("d16_2p d16_2n d4_2p d4_2n", "d4_2p d4_2n d16_2p d16_2n"))
    assert crossed != TOP
    done, out = generate(tmp_path, crossed)
    assert done.returncode == 0, done.stderr
    found = lines(out.read_text())
    assert found["xdrive16c2"].split()[3:5] == ["d4_2p", "d4_2n"]
    assert found["xdrive4c2"].split()[3:5] == ["d16_2p", "d16_2n"]
    assert found["xdrive16c1"].split()[3:5] == ["d16_1p", "d16_1n"]


def test_port_order_comes_from_dac_cell():
    # Swapping two ports of dac_cell swaps what the cell's drivers take
    cell = CELL.replace("d16p d16n d4p d4n", "d4p d4n d16p d16n", 1)
    wiring = static_cells.cell_wiring(TOP, cell)
    assert wiring[2]["d16p"] == "d4_2p"
    assert wiring[2]["d4n"] == "d16_2n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(CELL2 + "\n", ""), "xcell1 to xcell3"),
    (lambda text: text.replace(CELL2, CELL2.replace(" tap2n", "")), "nodes"),
    (lambda text: text.replace(CELL2, CELL2.replace("d1_2n", "d1_9n")), "which no lane drives"),
    (lambda text: text.replace(".ends pailine", ""), "no .ends"),
    (lambda text: "", "no .subckt pailine"),
])
def test_broken_top_level_fails(tmp_path, change, message):
    done, out = generate(tmp_path, change(TOP))
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--top", str(tmp_path / "absent.sp"),
                           "--out", str(tmp_path / "cells.inc")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "cells.inc").exists()


def test_built_include_matches_the_generator():
    built = ROOT / "build" / "static" / "cells.inc"
    if not built.exists():
        pytest.fail("build/static/cells.inc is missing; run make all")
    assert built.read_text() == static_cells.include_text(static_cells.cell_wiring(TOP, CELL))
