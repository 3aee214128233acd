import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import corner_table as table  # noqa: E402

LIMITS = """
[[spec]]
name = "swing"
min = 1.6
unit = "V"

[[spec]]
name = "dnl"
max = 0.5
unit = "LSB"
"""


def write(tmp_path, rows):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return values, config


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = ["swing,tt sample 1,1.90,V,schematic", "swing,tt sample 2,1.70,V,schematic",
            "dnl,ff_hot sample 1,0.02,LSB,schematic", "dnl,ff_hot sample 2,0.04,LSB,schematic"]
    values, config = write(tmp_path, rows[::order])
    text = table.render(table.read_rows([config]), table.read_values(values))
    assert "| swing | at least 1.6 | V | 1.7 |  |  |" in text
    assert "| dnl | at most 0.5 | LSB |  |  | 0.04 |" in text


def test_nominal_point_is_read(tmp_path):
    values, config = write(tmp_path, ["dnl,ss_cold,0.25,LSB,schematic"])
    assert table.read_values(values) == {"dnl": {"ss_cold": [0.25]}}


@pytest.mark.parametrize("rows", [["dnl,tt sample 1,abc,LSB,schematic"], ["dnl,,0.1,LSB,schematic"], []])
def test_garbled_values_fail(tmp_path, rows):
    values, config = write(tmp_path, rows)
    with pytest.raises(table.InputError):
        table.read_values(values)


def test_missing_file_fails(tmp_path):
    assert table.main([str(tmp_path / "values.csv"), str(tmp_path / "limits.toml")]) == 1
