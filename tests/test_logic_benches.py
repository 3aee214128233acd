import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENCODER = ROOT / "rtl" / "encoder.sv"
LANE_MAP = ROOT / "rtl" / "lane_map.sv"
MODEL = ROOT / "model" / "pailine_model.sv"

# Lane checks: 16 slots in every cycle but the first two of 23415 (2 reset, 4 x 64 x 68 corner,
# 6000 random and 5 flush cycles). Level checks: the two calibration checks and 16 symbols of
# every word from the first one checked, the last word cut off after its seventh symbol.
LANE_CHECKS = 16 * 23413
LEVEL_CHECKS = 2 + 16 * 23412 + 7

OUTPUT_RESET = ("            if (reset_q[3][slot]) lanes[9*slot +: 9] <= '0;\n"
                "            else                  lanes[9*slot +: 9] <= slot_lanes;\n")
DELAYED_RESET = ("            if (reset_q[1][slot] || reset_late_q[slot]) delayed_q[6*slot +: 6] <= '0;\n"
                 "            else                                        delayed_q[6*slot +: 6] <= word_q[6*slot +: 6];\n")
DELAYED_KEPT = "            delayed_q[6*slot +: 6] <= word_q[6*slot +: 6];\n"
LATE_CLEAR = "if (reset_q[1][slot] || reset_late_q[slot])"
PAM4_CODE = "({4{pam4_q[slot]}} & {bits[1:0], bits[1:0]})"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


def changed_encoder(folder, old, new):
    source = ENCODER.read_text()
    assert source.count(old) == 1, "the encoder no longer holds the text that this test changes"
    path = folder / "encoder.sv"
    path.write_text(source.replace(old, new))
    return path


def run_make(target, folder, timeout=600, **overrides):
    arguments = [f"{name}={value}" for name, value in overrides.items()]
    result = subprocess.run(["make", "-s", "-C", str(ROOT), target, *arguments], capture_output=True,
                            text=True, timeout=timeout)
    return result.returncode, figures(result.stdout), result.stdout + result.stderr


def require_model():
    if not MODEL.exists():
        pytest.fail("model/pailine_model.sv is missing, so the logic bench can't run")


def logic_bench(folder, encoder=ENCODER, model=MODEL):
    require_model()
    overrides = {"ENCODER": f"{LANE_MAP} {encoder}", "MODEL_SOURCE": model,
                 "LOGIC_BENCH_DIR": folder / "bench"}
    return run_make("logic_bench", folder, **overrides)


def wrapped_model(folder, body):
    # The product model renamed, under a wrapper that spoils its input or output.
    require_model()
    source = MODEL.read_text()
    assert len(re.findall(r"\bmodule\s+pailine_cells\b", source)) == 1
    inner = re.sub(r"\bmodule\s+pailine_cells\b", "module pailine_cells_inner", source)
    wrapper = ("`timescale 1ps / 100fs\nmodule pailine_cells (input logic [8:0] lanes, output real level);\n"
               f"{body}\nendmodule\n")
    path = folder / "wrapped_model.sv"
    path.write_text(inner + "\n" + wrapper)
    return path


# LOGIC BENCH
@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return logic_bench(tmp_path_factory.mktemp("product"))


def test_product_passes_every_check(product):
    status, values, log = product
    assert status == 0, log
    assert values["lane_checks"] == LANE_CHECKS
    assert values["level_checks"] == LEVEL_CHECKS
    assert values["checks"] == LANE_CHECKS + LEVEL_CHECKS
    assert values["failures"] == 0


def test_uncentred_fault_fails_lane_checks(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ENCODER, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "uncentred_map.patch")],
                   cwd=copy, check=True)
    status, values, log = logic_bench(tmp_path, encoder=copy / "rtl" / "encoder.sv")
    assert status == 0, log
    assert values["checks"] == LANE_CHECKS + LEVEL_CHECKS
    assert values["lane_failures"] > LANE_CHECKS // 4
    assert values["failures"] >= values["lane_failures"]


def test_one_cycle_latency_fails(tmp_path):
    encoder = changed_encoder(tmp_path, "        always_ff @(posedge clk) begin\n" + OUTPUT_RESET + "        end\n",
                              "        assign lanes[9*slot +: 9] = slot_lanes;\n")
    status, values, log = logic_bench(tmp_path, encoder=encoder)
    assert status == 0, log
    assert values["lane_failures"] > LANE_CHECKS // 2
    assert values["level_failures"] > LEVEL_CHECKS // 2


def test_delayed_word_kept_through_reset_fails(tmp_path):
    encoder = changed_encoder(tmp_path, DELAYED_RESET, DELAYED_KEPT)
    status, values, log = logic_bench(tmp_path, encoder=encoder)
    assert status == 0, log
    assert 0 < values["lane_failures"] < LANE_CHECKS // 100
    assert values["level_failures"] > 0


def test_late_clear_dropped_fails(tmp_path):
    encoder = changed_encoder(tmp_path, LATE_CLEAR, "if (reset_q[1][slot])")
    status, values, log = logic_bench(tmp_path, encoder=encoder)
    assert status == 0, log
    assert 0 < values["lane_failures"] < LANE_CHECKS // 100
    assert values["level_failures"] > 0


def test_pam4_weight_4_dropped_fails(tmp_path):
    encoder = changed_encoder(tmp_path, PAM4_CODE, "({4{pam4_q[slot]}} & {bits[1:0], 2'b00})")
    status, values, log = logic_bench(tmp_path, encoder=encoder)
    assert status == 0, log
    assert values["lane_failures"] > 0
    assert values["level_failures"] > 0


def test_inverted_level_fails_once(tmp_path):
    model = wrapped_model(tmp_path, "real inner;\npailine_cells_inner cells (.lanes(lanes), .level(inner));\n"
                                    "always_comb level = -inner;")
    status, values, log = logic_bench(tmp_path, model=model)
    assert status == 0, log
    assert values["lane_failures"] == 0
    assert values["level_failures"] == 0
    assert values["failures"] == 1


def test_swapped_model_lanes_fail_level_checks(tmp_path):
    model = wrapped_model(tmp_path, "pailine_cells_inner cells (.lanes({lanes[8:6], lanes[3], lanes[4], "
                                    "lanes[5], lanes[2:0]}), .level(level));")
    status, values, log = logic_bench(tmp_path, model=model)
    assert status == 0, log
    assert values["lane_failures"] == 0
    assert values["level_failures"] > LEVEL_CHECKS // 10


def test_slow_model_fails(tmp_path):
    model = wrapped_model(tmp_path, "real inner;\npailine_cells_inner cells (.lanes(lanes), .level(inner));\n"
                                    "always @(inner) level <= #60 inner;")
    status, values, log = logic_bench(tmp_path, model=model)
    assert status == 0, log
    assert values["failures"] > LEVEL_CHECKS // 2


def test_missing_model_fails(tmp_path):
    status, values, log = run_make("logic_bench", tmp_path, MODEL_SOURCE=tmp_path / "absent.sv",
                                   LOGIC_BENCH_DIR=tmp_path / "bench")
    assert status != 0
    assert "failures" not in values


def test_garbled_model_fails(tmp_path):
    model = tmp_path / "garbled.sv"
    model.write_text("module pailine_cells (input logic [8:0] lanes, output real level);\n  assign level =\n")
    status, values, log = run_make("logic_bench", tmp_path, MODEL_SOURCE=model, LOGIC_BENCH_DIR=tmp_path / "bench")
    assert status != 0
    assert "failures" not in values


def test_missing_parameters_fail(tmp_path):
    require_model()
    status, values, log = run_make("logic_bench", tmp_path, MODEL_IDEAL=tmp_path / "absent.txt",
                                   LOGIC_BENCH_DIR=tmp_path / "bench")
    assert status != 0
    assert "failures" not in values


# RESET TEST
def reset_test(folder, encoder=ENCODER):
    return run_make("reset_test", folder, ENCODER=f"{LANE_MAP} {encoder}",
                    RESET_TEST_BINARY=folder / "reset_test.vvp", timeout=120)


def test_product_leaves_no_unknown_output(tmp_path):
    status, values, log = reset_test(tmp_path)
    assert status == 0, log
    assert values == {"unknown_outputs": 0}


def test_output_register_without_reset_fails(tmp_path):
    encoder = changed_encoder(tmp_path, OUTPUT_RESET, "            lanes[9*slot +: 9] <= slot_lanes;\n")
    status, values, log = reset_test(tmp_path, encoder)
    assert status == 0, log
    assert values == {"unknown_outputs": 144}


def test_delayed_word_without_reset_fails(tmp_path):
    # Both unknown words reach the lanes, since the word register has no reset of its own.
    encoder = changed_encoder(tmp_path, DELAYED_RESET, DELAYED_KEPT)
    status, values, log = reset_test(tmp_path, encoder)
    assert status == 0, log
    assert values == {"unknown_outputs": 288}


def test_missing_encoder_fails(tmp_path):
    status, values, log = reset_test(tmp_path, tmp_path / "absent.sv")
    assert status != 0
    assert values == {}
