import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post"
SYMBOL_PS = 62.5
WARMUP = [0, 0, 0, 0, 63, 63, 0, 0]
GAIN = 0.028  # volts a code, 1.764 Vppd full scale


# SYNTHETIC RUNS

def write_run(folder, codes, levels=None, latency_ps=140.0, edge_ps=6.0, power_mw=500.0,
              end_ps=300.0, overshoot=None, ripple=None):
    """A run folder whose output settles to each symbol's level with tanh edges.

    overshoot maps a symbol index to a bump, as a share of that symbol's step, 30 ps after
    its edge. ripple lists (first symbol, end symbol, peak-to-peak volts) of a 32 GHz sine.
    """
    folder.mkdir(parents=True, exist_ok=True)
    codes = np.asarray(codes)
    levels = GAIN * (codes - 31.5) if levels is None else np.asarray(levels, dtype=float)
    launch = SYMBOL_PS * np.arange(len(codes))
    time_ps = np.arange(0.0, launch[-1] + SYMBOL_PS + latency_ps + end_ps, 0.5)
    signal = np.full_like(time_ps, levels[0])
    for index in range(1, len(codes)):
        step = levels[index] - levels[index - 1]
        if step:
            signal += step * 0.5 * (1 + np.tanh((time_ps - launch[index] - latency_ps) / edge_ps))
    for index, share in (overshoot or {}).items():
        step = levels[index] - levels[index - 1]
        signal += share * step * np.exp(-0.5 * ((time_ps - launch[index] - latency_ps - 30) / 5) ** 2)
    for first, end, peak_to_peak in ripple or []:
        stop = launch[end] + latency_ps if end < len(codes) else np.inf
        inside = (time_ps >= launch[first] + latency_ps) & (time_ps < stop)
        signal += inside * 0.5 * peak_to_peak * np.sin(2 * np.pi * 0.032 * time_ps)

    with open(folder / "wave.txt", "w") as wave:
        wave.write(" time            v(outp)-v(outn) v(vdd)\n")
        for time, value in zip(time_ps, signal):
            wave.write(f" {time * 1e-12:.8e}  {value:.8e}  3.3\n")
    with open(folder / "codes.txt", "w") as table:
        table.write("# index code launch_ps\n")
        for index, code in enumerate(codes):
            table.write(f"{index} {code} {launch[index]:.3f}\n")
    if power_mw is not None:
        (folder / "power.txt").write_text(f"power_mw = {power_mw:.6e}\n")
    return folder


def run_script(name, folder):
    result = subprocess.run([sys.executable, str(POST / f"{name}.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=120)
    figures = {key: float(value) for key, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}
    return result.returncode, figures, result.stderr


FULLSCALE = WARMUP + [0] * 4 + [63] * 4 + [0] * 4 + [63] * 4


def pam_codes(levels, count, seed):
    return WARMUP + list(np.random.default_rng(seed).choice(levels, count))


PAM4 = pam_codes([0, 21, 42, 63], 64, 1)


# FULLSCALE

def test_fullscale_known(tmp_path):
    code, figures, error = run_script("fullscale", write_run(tmp_path, FULLSCALE))
    assert code == 0, error
    assert figures["latency_ps"] == pytest.approx(140.0, abs=0.5)
    assert figures["swing_vppd"] == pytest.approx(63 * GAIN, rel=1e-3)
    assert figures["pair_mismatch_pct"] == pytest.approx(0, abs=0.05)
    assert figures["fom_gbd"] == pytest.approx(16 * (63 * GAIN) ** 2 / (8 * 100 * 0.5), rel=2e-3)
    assert abs(figures["overshoot_pct"]) < 0.05
    assert figures["ripple_mv"] < 0.1


def test_fullscale_overshoot_known(tmp_path):
    folder = write_run(tmp_path, FULLSCALE, overshoot={12: 0.08, 16: 0.08, 20: 0.08})
    code, figures, error = run_script("fullscale", folder)
    assert code == 0, error
    assert figures["overshoot_pct"] == pytest.approx(8.0, abs=0.1)
    assert figures["swing_vppd"] == pytest.approx(63 * GAIN, rel=1e-3)


def test_fullscale_overshoot_on_falling_edge(tmp_path):
    # A falling edge overshoots downwards, so a sign error would read it as no overshoot
    folder = write_run(tmp_path, FULLSCALE, overshoot={16: 0.06})
    code, figures, error = run_script("fullscale", folder)
    assert code == 0, error
    assert figures["overshoot_pct"] == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("large, small", [(12, 20), (20, 12)])
def test_fullscale_largest_overshoot_either_order(tmp_path, large, small):
    folder = write_run(tmp_path, FULLSCALE, overshoot={large: 0.10, small: 0.04})
    code, figures, error = run_script("fullscale", folder)
    assert code == 0, error
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.1)


def test_fullscale_ripple_known(tmp_path):
    folder = write_run(tmp_path, FULLSCALE, ripple=[(8, 24, 0.020)])
    code, figures, error = run_script("fullscale", folder)
    assert code == 0, error
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.3)
    assert figures["swing_vppd"] == pytest.approx(63 * GAIN, abs=2e-3)


@pytest.mark.parametrize("large, small", [(12, 20), (20, 12)])
def test_fullscale_largest_ripple_either_order(tmp_path, large, small):
    folder = write_run(tmp_path, FULLSCALE, ripple=[(large, large + 4, 0.030),
                                                    (small, small + 4, 0.010)])
    code, figures, error = run_script("fullscale", folder)
    assert code == 0, error
    assert figures["ripple_mv"] == pytest.approx(30.0, abs=0.4)


def test_figure_of_merit_of_the_inp_driver():
    # 90 GBd, 5.5 Vppd and 1.1 W give 3.1 GBd in "112 GBaud (224 Gb/s) large output swing InP DHBT
    # PAM-4 DAC-driver", section IV
    sys.path.insert(0, str(POST))
    import fullscale
    assert fullscale.figure_of_merit(90, 5.5, 1100) == pytest.approx(3.1, abs=0.01)


@pytest.mark.parametrize("low_pair", ["first", "second"])
def test_fullscale_smaller_pair(tmp_path, low_pair):
    levels = GAIN * (np.array(FULLSCALE) - 31.5)
    hold = slice(12, 16) if low_pair == "first" else slice(20, 24)
    levels[hold] -= 0.1
    code, figures, error = run_script("fullscale", write_run(tmp_path, FULLSCALE, levels))
    assert code == 0, error
    other = "second" if low_pair == "first" else "first"
    assert figures[f"swing_{low_pair}_vppd"] == pytest.approx(63 * GAIN - 0.1, rel=1e-3)
    assert figures[f"swing_{other}_vppd"] == pytest.approx(63 * GAIN, rel=1e-3)
    assert figures["swing_vppd"] == pytest.approx(63 * GAIN - 0.1, rel=1e-3)
    mean = 63 * GAIN - 0.05
    assert figures["pair_mismatch_pct"] == pytest.approx(100 * 0.1 / mean, rel=1e-2)


def test_fullscale_missing_edge_fails(tmp_path):
    levels = GAIN * (np.array(FULLSCALE) - 31.5)
    levels[16:20] = levels[12]
    code, figures, error = run_script("fullscale", write_run(tmp_path, FULLSCALE, levels))
    assert code != 0 and figures == {}
    assert "step" in error


def test_fullscale_inverted_output_fails(tmp_path):
    levels = -GAIN * (np.array(FULLSCALE) - 31.5)
    code, _, _ = run_script("fullscale", write_run(tmp_path, FULLSCALE, levels))
    assert code != 0


@pytest.mark.parametrize("damage", ["no_power", "garbled_wave", "no_codes", "short_wave",
                                    "wrong_pattern"])
def test_fullscale_bad_input_fails(tmp_path, damage):
    folder = write_run(tmp_path, FULLSCALE if damage != "wrong_pattern" else PAM4)
    if damage == "no_power":
        (folder / "power.txt").unlink()
    elif damage == "garbled_wave":
        text = (folder / "wave.txt").read_text().splitlines()
        text[500] = " 2.5e-10  nan-ish  3.3"
        (folder / "wave.txt").write_text("\n".join(text) + "\n")
    elif damage == "no_codes":
        (folder / "codes.txt").unlink()
    elif damage == "short_wave":
        text = (folder / "wave.txt").read_text().splitlines()
        (folder / "wave.txt").write_text("\n".join(text[:2500]) + "\n")
    code, figures, error = run_script("fullscale", folder)
    assert code != 0
    assert figures == {}
    assert error


# PAM-4

def test_pam4_known(tmp_path):
    code, figures, error = run_script("pam4", write_run(tmp_path, PAM4, latency_ps=95.0))
    assert code == 0, error
    assert figures["latency_ps"] == pytest.approx(95.0, abs=0.5)
    assert figures["rlm"] == pytest.approx(1.0, abs=1e-3)
    assert figures["symbol_errors"] == 0
    assert figures["level3_v"] - figures["level0_v"] == pytest.approx(63 * GAIN, rel=1e-3)


@pytest.mark.parametrize("moved, rlm", [(21, 1 - 3 * 0.05 / 0.9), (42, 1 - 3 * 0.05 / 0.9)])
def test_pam4_rlm_either_inner_level(tmp_path, moved, rlm):
    # Move one inner level 50 mV towards the middle of a 0 to 1.8 V eye
    table = {0: 0.0, 21: 0.6, 42: 1.2, 63: 1.8}
    table[moved] += 0.05 if moved == 21 else -0.05
    levels = [table[code] for code in PAM4]
    code, figures, error = run_script("pam4", write_run(tmp_path, PAM4, levels))
    assert code == 0, error
    assert figures["rlm"] == pytest.approx(rlm, abs=2e-3)


def test_pam4_counts_symbol_errors(tmp_path):
    levels = [{0: 0.0, 21: 0.6, 42: 1.2, 63: 1.8}[code] for code in PAM4]
    wrong = [index for index in range(len(PAM4)) if index >= 8 and PAM4[index] == 21][:2]
    for index in wrong:
        levels[index] = 0.95  # above the 0.9 V threshold, so decided as code 42
    code, figures, error = run_script("pam4", write_run(tmp_path, PAM4, levels))
    assert code == 0, error
    assert figures["symbol_errors"] == 2


def test_pam4_missing_level_fails(tmp_path):
    codes = WARMUP + [0, 21, 63] * 20
    code, _, error = run_script("pam4", write_run(tmp_path, codes))
    assert code != 0 and "four" in error


# STAIRCASE

STAIRCASE = WARMUP + list(range(64))


def test_staircase_known(tmp_path):
    code, figures, error = run_script("staircase", write_run(tmp_path, STAIRCASE, latency_ps=120.0))
    assert code == 0, error
    assert figures["latency_ps"] == pytest.approx(120.0, abs=0.5)
    assert figures["codes_wrong"] == 0
    assert figures["step_error_lsb"] < 0.02
    assert figures["lsb_mv"] == pytest.approx(1e3 * GAIN, rel=1e-3)


def test_staircase_dead_unit_lane(tmp_path):
    # The middle cell's 1-unit lane is dead: codes with an odd count of ones lose a unit
    codes = np.array(STAIRCASE)
    levels = GAIN * (codes - (codes % 4) % 2)
    code, figures, error = run_script("staircase", write_run(tmp_path, STAIRCASE, levels))
    assert code == 0, error
    assert 0.95 < figures["step_error_lsb"] < 1.1
    assert figures["codes_wrong"] == 0


def test_staircase_dead_sixteen_lane(tmp_path):
    # An outer cell's 16-unit lane is dead: codes 32 and up lose 16 units
    codes = np.array(STAIRCASE)
    levels = GAIN * (codes - 16 * (codes >= 32))
    code, figures, error = run_script("staircase", write_run(tmp_path, STAIRCASE, levels))
    assert code == 0, error
    assert figures["codes_wrong"] == 58


@pytest.mark.parametrize("large, small", [(10, 50), (50, 10)])
def test_staircase_worst_step_either_order(tmp_path, large, small):
    levels = GAIN * np.array(STAIRCASE, dtype=float)
    levels[8 + large] += 0.6 * GAIN
    levels[8 + small] += 0.3 * GAIN
    code, figures, error = run_script("staircase", write_run(tmp_path, STAIRCASE, levels))
    assert code == 0, error
    assert figures["step_error_lsb"] == pytest.approx(0.6, abs=0.02)


def test_staircase_truncated_codes_fail(tmp_path):
    folder = write_run(tmp_path, STAIRCASE)
    lines = (folder / "codes.txt").read_text().splitlines()
    (folder / "codes.txt").write_text("\n".join(lines[:40]) + "\n")
    code, _, error = run_script("staircase", folder)
    assert code != 0 and "0 to 63" in error


# EYE

def test_eye_draws_both(tmp_path):
    pam4 = write_run(tmp_path / "pam4", pam_codes([0, 21, 42, 63], 64, 2))
    pam8 = write_run(tmp_path / "pam8", pam_codes(list(range(0, 64, 9)), 64, 3))
    picture = tmp_path / "eye.png"
    result = subprocess.run([sys.executable, str(POST / "eye.py"), str(pam4), str(pam8),
                             str(picture)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert float(figures["latency_pam4_ps"]) == pytest.approx(140.0, abs=0.5)
    assert float(figures["eye_height_pam4_mv"]) == pytest.approx(21e3 * GAIN, rel=0.01)
    assert float(figures["eye_height_pam8_mv"]) == pytest.approx(9e3 * GAIN, rel=0.01)
    assert picture.read_bytes()[:4] == b"\x89PNG"
    assert picture.stat().st_size < 500_000


def test_eye_missing_folder_fails(tmp_path):
    pam4 = write_run(tmp_path / "pam4", pam_codes([0, 21, 42, 63], 64, 2))
    result = subprocess.run([sys.executable, str(POST / "eye.py"), str(pam4),
                             str(tmp_path / "nothing"), str(tmp_path / "eye.png")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "eye.png").exists()
