import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"
UNIT = 0.57e-3
HALF_LOAD = 25.0


def run_model(tmp_path, text=None, path=None, plusarg=True):
    if path is None:
        path = tmp_path / "parameters.txt"
        path.write_text(text)
    if not model_bench.MODEL.exists():
        pytest.fail("build/model/pailine_bench is missing; run make all")
    arguments = [str(model_bench.MODEL)] + ([f"+parameters={path}"] if plusarg else [])
    return subprocess.run(arguments, capture_output=True, text=True, timeout=120, cwd=tmp_path)


def model_levels(tmp_path, text):
    done = run_model(tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    return model_bench.read_model(done.stdout)


def with_lane(scale, lane):
    lines = IDEAL.read_text().splitlines()
    words = lines[0].split()
    words[1 + lane] = repr(float(words[1 + lane]) * scale)
    return "\n".join([" ".join(words)] + lines[1:]) + "\n"


def quantiser_sfdr(cycles=487, symbols=4096):
    """SFDR of an ideal 6-bit quantiser of the bench's tone, without the bench's code."""
    phase = 2 * np.pi * cycles * np.arange(symbols) / symbols
    codes = np.floor(31.5 + 31.5 * np.sin(phase) + 0.5)
    spectrum = np.abs(np.fft.fft(codes - codes.mean()))[: symbols // 2] ** 2
    spurs = spectrum.copy()
    spurs[[0, cycles]] = 0
    return 10 * np.log10(spectrum[cycles] / spurs.max())


# KNOWN ANSWERS

def test_ideal_line_is_straight(tmp_path):
    static, _, tone = model_levels(tmp_path, IDEAL.read_text())
    expected = HALF_LOAD * UNIT * (2 * np.arange(64) - 63)
    assert np.max(np.abs(static[model_bench.CENTRED_ORDER] - expected)) < 1e-9
    assert model_bench.inl_best_order_lsb(static) < 1e-9
    assert model_bench.error_lsb(static[model_bench.CENTRED_ORDER], expected) < 1e-9
    assert model_bench.sfdr_dbc(tone[:, 2]) == pytest.approx(quantiser_sfdr(), abs=1.0)


def test_tone_codes_follow_the_sine(tmp_path):
    _, _, tone = model_levels(tmp_path, IDEAL.read_text())
    phase = 2 * np.pi * 487 * np.arange(4096) / 4096
    assert np.array_equal(tone[:, 1], np.floor(31.5 + 31.5 * np.sin(phase) + 0.5))


def test_lossy_line_transimpedance(tmp_path):
    # R_T 50, load 50, 0.5 ohm sections, no conductance: tap k sees R_L R_left / R_total
    text = IDEAL.read_text().replace("section_ohm 0 0 0 0", "section_ohm 0.5 0.5 0.5 0.5")
    static, _, _ = model_levels(tmp_path, text)
    left = np.array([50.5, 51.0, 51.5])
    transimpedance = 50 * left / 102.0
    lone = static[model_bench.CENTRED_ORDER, 1] - static[model_bench.CENTRED_ORDER, 0]
    assert lone == pytest.approx(2 * UNIT * transimpedance[1], rel=1e-9)
    pair = static[model_bench.CENTRED_ORDER, 2] - static[model_bench.CENTRED_ORDER, 0]
    assert pair == pytest.approx(2 * UNIT * (transimpedance[0] + transimpedance[2]), rel=1e-9)


def test_doubled_lane_shows(tmp_path):
    # Cell 2's weight-16 lane at twice its current: 16 extra units either way, 8 LSB at code 0
    static, _, tone = model_levels(tmp_path, with_lane(2.0, 3))
    ideal = HALF_LOAD * UNIT * (2 * np.arange(64) - 63)
    assert model_bench.error_lsb(static[model_bench.CENTRED_ORDER], ideal) == pytest.approx(8.0, rel=1e-6)
    assert model_bench.sfdr_dbc(tone[:, 2]) < quantiser_sfdr() - 10


def test_cell_order_moves_a_lone_unit(tmp_path):
    # Cell 1's weight-1 lane at 1.5 times: order 4 (lone 16 and 4 in cell 2, lone 1 in cell 1)
    # puts the lone unit there, order 13 keeps it in cell 2
    static, _, _ = model_levels(tmp_path, with_lane(1.5, 2))
    assert static[13, 1] - static[13, 0] == pytest.approx(2 * HALF_LOAD * UNIT, rel=1e-9)
    assert static[4, 1] - static[4, 0] == pytest.approx(2 * HALF_LOAD * UNIT * 1.5, rel=1e-9)
    # a pair of units then goes to cells 2 and 3, both at the unit current
    assert static[4, 2] - static[4, 0] == pytest.approx(4 * HALF_LOAD * UNIT, rel=1e-9)


# STEP FROM 31 TO 32

def test_model_step_is_clean(tmp_path):
    static, step, _ = model_levels(tmp_path, IDEAL.read_text())
    before, after = static[model_bench.CENTRED_ORDER, 31], static[model_bench.CENTRED_ORDER, 32]
    assert model_bench.clean_step(step[:, 1], before, after)
    changed = step[np.argmax(np.abs(step[:, 1] - before) > 1e-9), 0]
    # 2 t_d after the code; a sample taken exactly then still reads the old level
    assert changed == pytest.approx(15.0, abs=0.25)


def naive_step(levels, codes, dwell=30):
    """Samples of a model that adds each cell's change t_d after the previous one."""
    return np.repeat([levels[code] for code in codes], dwell)


def test_checker_passes_one_step_and_fails_naive_timing():
    levels = 0.02 * np.arange(64)
    assert model_bench.clean_step(naive_step(levels, [31, 32]), levels[31], levels[32])
    assert not model_bench.clean_step(naive_step(levels, [31, 42, 21, 32]), levels[31], levels[32])
    assert not model_bench.clean_step(naive_step(levels, [32, 31]), levels[31], levels[32])
    assert not model_bench.clean_step(naive_step(levels, [31, 32, 31, 32]), levels[31], levels[32])


# FIGURES

def test_error_picks_the_worst_code_in_both_orders():
    line = np.arange(64) * 0.03
    for worst, other in ((5, 60), (60, 5)):
        model = line.copy()
        model[worst] += 0.03 * 0.4
        model[other] -= 0.03 * 0.1
        assert model_bench.error_lsb(model, line) == pytest.approx(0.4)
        assert model_bench.error_lsb(line, model) == pytest.approx(0.4, rel=0.02)


def test_best_order_takes_the_better_order_per_code():
    line = np.arange(64, dtype=float)
    static = np.tile(line, (27, 1))
    static[13, 10] += 0.6
    static[0, 10] += 0.2
    static[13, 40] -= 0.1
    static[0, 40] -= 0.3
    for order in range(27):
        if order not in (0, 13):
            static[order, 10] += 0.9
            static[order, 40] += 0.9
    assert model_bench.inl_best_order_lsb(static) == pytest.approx(0.2)
    static[[0, 13], 40] = static[[13, 0], 40]
    static[[0, 13], 10] = static[[13, 0], 10]
    assert model_bench.inl_best_order_lsb(static) == pytest.approx(0.2)


def test_sfdr_known_answer_and_largest_spur():
    index = np.arange(4096)
    tone = np.sin(2 * np.pi * 487 * index / 4096)
    for first, second in ((0.01, 0.001), (0.001, 0.01)):
        spurred = tone + first * np.sin(2 * np.pi * 974 * index / 4096) + second * np.cos(2 * np.pi * 1461 * index / 4096)
        assert model_bench.sfdr_dbc(spurred) == pytest.approx(40.0, abs=1e-6)


def test_short_tone_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.sfdr_dbc(np.ones(100))


# PARAMETERS FROM A KNOWN LADDER

def solve_ladder(sinks, termination, sections, conductance, supply, load=50.0, ret=0.0):
    """Node voltages of one side: end, taps 1 to 3, out. Sinks are the cells' Norton currents."""
    nodes = 5
    matrix = np.zeros((nodes, nodes))
    right = np.zeros(nodes)
    def resistor(a, b, ohm):
        matrix[a, a] += 1 / ohm
        matrix[b, b] += 1 / ohm
        matrix[a, b] -= 1 / ohm
        matrix[b, a] -= 1 / ohm
    matrix[0, 0] += 1 / termination
    right[0] += supply / termination
    matrix[4, 4] += 1 / load
    right[4] += (supply + ret) / load
    for index, ohm in enumerate(sections):
        resistor(index, index + 1, ohm)
    for tap in range(3):
        matrix[tap + 1, tap + 1] += conductance[tap]
        right[tap + 1] += conductance[tap] * supply - sinks[tap]
    return np.linalg.solve(matrix, right)


def synthetic_run(lanes, termination, sections, conductance, supply=3.3, ret=0.0):
    codes = {name: np.zeros(64) for name in model_bench.SIGNALS + model_bench.CURRENTS}
    for code in range(64):
        bits = lane_bits(code)
        for side, index in (("p", 0), ("n", 1)):
            sinks = [sum(lanes[3 * cell + weight] for weight in range(3)
                         if bits[3 * cell + weight] == (side == "n")) for cell in range(3)]
            volts = solve_ladder(sinks, termination[index], sections, conductance, supply, ret=ret)
            for cell in range(3):
                codes[f"tap{cell + 1}{side}"][code] = volts[cell + 1]
                codes[f"vsense{cell + 1}{side}"][code] = sinks[cell] - conductance[cell] * (supply - volts[cell + 1])
            codes[f"out{side}"][code] = volts[4]
    codes["vdd"][:] = supply
    return codes


def lane_bits(code):
    counts = (code >> 4, (code >> 2) & 3, code & 3)
    bits = [0] * 9
    for weight, count in enumerate(counts):
        bits[weight] = bits[6 + weight] = count >> 1
        bits[3 + weight] = count & 1
    return bits


def test_parameters_recover_a_known_ladder(tmp_path):
    lanes = [9.3e-3, 2.2e-3, 0.61e-3, 9.1e-3, 2.35e-3, 0.55e-3, 9.2e-3, 2.3e-3, 0.58e-3]
    termination, sections, conductance = (49.2, 51.1), [0.5, 0.5, 0.5, 0.5], [2e-6, -1e-6, 3e-6]
    codes = synthetic_run(lanes, termination, sections, conductance)
    raised = synthetic_run(lanes, termination, sections, conductance, ret=0.02)
    stepped = {name: np.array([codes[name][0], raised[name][0]]) for name in codes}
    values = model_bench.parameters(codes, stepped)
    assert values["lane_current_a"] == pytest.approx(lanes, rel=1e-6)
    assert values["termination_ohm"] == pytest.approx(termination, rel=1e-6)
    assert values["section_ohm"] == pytest.approx(sections, rel=1e-6)
    # the bench splits a cell's conductance over its two sides, as the ladder above has it
    assert values["output_conductance_s"] == pytest.approx(conductance, rel=1e-4)

    static, _, _ = model_levels(tmp_path, model_bench.parameter_text(values))
    transistors = codes["outp"] - codes["outn"]
    assert model_bench.error_lsb(static[model_bench.CENTRED_ORDER], transistors) < 1e-6


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("change", [
    lambda text: text.rsplit("\n", 2)[0] + "\n",                  # load line dropped
    lambda text: text.replace("0.57e-3 9.12e-3", "0.57e-3 lots"),  # a word for a number
    lambda text: text.replace("termination_ohm", "terminal_ohm"),  # wrong key
    lambda text: text + "extra 1\n",                              # trailing line
    lambda text: text.replace("load_ohm 50", "load_ohm 0"),       # no load
    lambda text: "",
])
def test_garbled_parameters_fail(tmp_path, change):
    done = run_model(tmp_path, change(IDEAL.read_text()))
    assert done.returncode != 0
    assert "static" not in done.stdout


def test_missing_parameters_fail(tmp_path):
    assert run_model(tmp_path, path=tmp_path / "absent.txt").returncode != 0
    assert run_model(tmp_path, path=IDEAL, plusarg=False).returncode != 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" v-sweep v(outp)\n 0 1.0\n 0.25 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "absent.txt")


def sweep_table(points=None):
    """A table as the deck writes it: six steps a code held two points each, then the return step at code 63."""
    sweep = np.arange(model_bench.CODE_POINTS + model_bench.HOLD_POINTS) if points is None else points
    step = np.floor(sweep / model_bench.HOLD_POINTS)
    whole = np.floor(step / 6)
    code = np.minimum(whole + 0.125 * (step - 6 * whole + 1) * (step - 6 * whole > 0), 63)
    rise = model_bench.RETURN_STEP_V * (sweep >= model_bench.CODE_POINTS)
    table = {"v-sweep": sweep, "v(code)": code, "v(vdd)": np.full(len(sweep), 3.3), "v(ret)": 3.3 + rise}
    for index, name in enumerate(model_bench.SIGNALS[1:] + model_bench.CURRENTS):
        kind = "i" if name in model_bench.CURRENTS else "v"
        table[f"{kind}({name})"] = index + code + 1e-3 * (sweep % 2) + rise
    return table


def test_sweep_reads_the_last_point_of_each_hold():
    table = sweep_table()
    codes = model_bench.whole_codes(table)
    assert codes["outp"] == pytest.approx(np.arange(64) + 1e-3)
    assert codes["vdd"] == pytest.approx(np.full(64, 3.3))
    stepped = model_bench.return_step(table)
    assert stepped["outp"] == pytest.approx([63 + 1e-3, 63 + 1e-3 + model_bench.RETURN_STEP_V])


def test_sweep_without_every_code_fails():
    table = sweep_table(np.arange(model_bench.CODE_POINTS - 2))
    with pytest.raises(model_bench.BenchError):
        model_bench.whole_codes(table)


def test_sweep_without_the_return_step_fails():
    table = sweep_table(np.arange(model_bench.CODE_POINTS))
    model_bench.whole_codes(table)
    with pytest.raises(model_bench.BenchError):
        model_bench.return_step(table)


def test_model_output_without_end_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model("static 13 0 1.0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model("static 13 0 one\ndone\n")


def test_bench_fails_without_figures_when_ngspice_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* nothing\n")
    netlist.write_text(".subckt output_core a b\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], env=environment,
                          capture_output=True, text=True, timeout=300, cwd=ROOT)
    assert done.returncode != 0
    assert " = " not in done.stdout


# SECTION DELAY
def test_section_delay_read_from_the_drive_include(tmp_path):
    drive = tmp_path / "drive.inc"
    drive.write_text(".param t_sym = 62.5p\n.param t_d = 7.6p\n.param t_edge = 15p\n")
    assert model_bench.section_delay(drive) == pytest.approx(7.6e-12, rel=1e-9)


def test_section_delay_of_the_benches_is_near_the_line_design_value():
    assert 6.5e-12 < model_bench.section_delay() < 8.5e-12


def test_section_delay_missing_or_garbled_fails(tmp_path):
    drive = tmp_path / "drive.inc"
    for text in (".param t_sym = 62.5p\n", ".param t_d = 7.6n\n", ".param t_d = fast\n"):
        drive.write_text(text)
        with pytest.raises(model_bench.BenchError):
            model_bench.section_delay(drive)
