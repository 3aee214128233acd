import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WARMUP = [0, 0, 0, 0, 63, 63, 0, 0]


@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    binary = tmp_path_factory.mktemp("stim") / "stimulus.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), "-s", "stimulus",
                    str(ROOT / "benches" / "stim" / "stimulus.sv"), str(ROOT / "rtl" / "lane_map.sv")],
                   check=True)
    return binary


def play(stimulus, folder, plusarg):
    result = subprocess.run(["vvp", "-n", str(stimulus), plusarg], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    if result.returncode:
        return result.returncode, None
    rows = [line.split() for line in (folder / "codes.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(len(rows)))
    assert [float(row[2]) for row in rows] == [62.5 * index for index in range(len(rows))]
    return 0, [int(row[1]) for row in rows]


def prbs7_bits(count):
    state = [1] * 7
    bits = []
    for _ in range(count):
        bit = state[6] ^ state[5]
        state = [bit] + state[:6]
        bits.append(bit)
    return bits


def test_fixed_patterns(stimulus, tmp_path):
    assert play(stimulus, tmp_path, "+fullscale") == (0, WARMUP + ([0] * 4 + [63] * 4) * 2)
    assert play(stimulus, tmp_path, "+staircase") == (0, WARMUP + list(range(64)))
    assert play(stimulus, tmp_path, "+hold") == (0, [0] * 8)


@pytest.mark.parametrize("plusarg, symbols, step, width", [("+pam4", 64, 21, 2), ("+eye", 127, 21, 2),
                                                           ("+eye8", 127, 9, 3)])
def test_prbs_patterns(stimulus, tmp_path, plusarg, symbols, step, width):
    code, codes = play(stimulus, tmp_path, plusarg)
    assert code == 0 and codes[:8] == WARMUP and len(codes) == 8 + symbols
    bits = prbs7_bits(width * symbols)
    expected = [step * int("".join(map(str, bits[width * n:width * (n + 1)])), 2)
                for n in range(symbols)]
    assert codes[8:] == expected


def test_no_pattern_fails(stimulus, tmp_path):
    assert play(stimulus, tmp_path, "+fullscal")[0] != 0


@pytest.mark.parametrize("width", [2, 3])
def test_eye_pattern_is_one_prbs7_period(width):
    bits = prbs7_bits(width * 254)
    symbols = [bits[width * n:width * (n + 1)] for n in range(254)]
    assert symbols[127:] == symbols[:127]
    assert all(symbols[n:n + 127] != symbols[:127] for n in range(1, 127))
