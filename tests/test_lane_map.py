import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WEIGHTS = (16, 4, 1)
CELLS_FOR_COUNT = {0: set(), 1: {2}, 2: {1, 3}, 3: {1, 2, 3}}


def run_map(source, folder):
    binary = folder / "lane_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source),
                    str(CASES / "lane_map_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True,
                            capture_output=True, text=True)
    table = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            table[int(fields[0])] = fields[1]
    return table


def map_errors(table):
    errors = []
    if sorted(table) != list(range(64)):
        return ["codes missing from the table"]
    for code, bits in table.items():
        if len(bits) != 9 or set(bits) - {"0", "1"}:
            errors.append(f"code {code}: lanes {bits}")
            continue
        lanes = [int(bit) for bit in reversed(bits)]
        total = 0
        for index, weight in enumerate(WEIGHTS):
            count = (code // weight) % 4
            cells = {cell for cell in (1, 2, 3) if lanes[3 * (cell - 1) + index]}
            total += weight * len(cells)
            if cells != CELLS_FOR_COUNT[count]:
                errors.append(f"code {code}: weight {weight} in cells {sorted(cells)}")
        if total != code:
            errors.append(f"code {code}: weights sum to {total}")
    return errors


def test_product_map(tmp_path):
    assert map_errors(run_map(ROOT / "rtl" / "lane_map.sv", tmp_path)) == []


def test_wrong_map_is_caught(tmp_path):
    errors = map_errors(run_map(CASES / "lane_map_wrong.sv", tmp_path))
    assert any("weight 4 in cells [1]" in error for error in errors)


def test_garbled_table_fails():
    assert map_errors({0: "000000000"}) == ["codes missing from the table"]
    table = {code: "000000000" for code in range(64)}
    assert len(map_errors(table)) > 60
