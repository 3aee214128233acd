import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots as plots  # noqa: E402

LSB = 0.029


def write_levels(folder, levels):
    folder.mkdir(parents=True)
    lines = [f"level {code} {value:.9g}" for code, value in enumerate(levels)]
    (folder / "run.log").write_text("dnl_lsb = 0\n" + "\n".join(lines) + "\n")


def write_s22(folder, peak_db):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(8, np.log10(12e9), 20)
    for code in plots.S22_CODES:
        s22 = np.linspace(-35, peak_db - code / 100, len(frequency))
        np.savetxt(folder / f"s22_code_{code}", np.column_stack([frequency, s22]))


def test_known_step_error():
    levels = LSB * np.arange(64)
    levels[10] += 0.5 * LSB
    dnl, inl = plots.dnl_inl(levels)
    assert dnl[9] == pytest.approx(0.5, abs=1e-9)
    assert dnl[10] == pytest.approx(-0.5, abs=1e-9)
    assert inl[10] == pytest.approx(0.5, abs=1e-9)
    assert plots.worst(inl) == (pytest.approx(0.5, abs=1e-9), 10)


def test_gain_does_not_count():
    dnl, inl = plots.dnl_inl(2 * LSB * np.arange(64) - 0.9)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_falling_transfer_fails():
    with pytest.raises(plots.InputError):
        plots.dnl_inl(-LSB * np.arange(64))


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], (0.3, 1)), ([-0.3, 0.1], (0.3, 0))])
def test_worst_in_both_orders(values, expected):
    assert plots.worst(np.array(values)) == (pytest.approx(expected[0]), expected[1])


def test_levels_read_in_code_order(tmp_path):
    levels = LSB * np.arange(64)
    write_levels(tmp_path / "tt", levels)
    assert np.allclose(plots.read_levels(tmp_path / "tt" / "run.log"), levels)


@pytest.mark.parametrize("text", ["", "level 0 1.0\n" * 64, "level 3 abc\n" + "".join(
    f"level {code} 0.1\n" for code in range(64) if code != 3)])
def test_garbled_levels_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.InputError):
        plots.read_levels(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_levels(tmp_path / "run.log")


def test_garbled_s22_fails(tmp_path):
    (tmp_path / "s22").write_text("1e9 nan\n2e9 abc\n")
    with pytest.raises(plots.InputError):
        plots.read_s22(tmp_path / "s22")


def test_plots_and_worst_return_loss(tmp_path):
    spec = tmp_path / "spec"
    levels = LSB * np.arange(64)
    levels[32] += 0.2 * LSB
    write_levels(spec / "linearity" / "tt_sample_1", levels)
    write_levels(spec / "linearity" / "ss_cold_sample_1", LSB * np.arange(64))
    write_s22(spec / "outport" / "tt_sample_1", -20.0)
    write_s22(spec / "outport" / "ff_hot_sample_1", -15.0)
    summary = dict((name, (dnl, inl)) for name, dnl, inl in
                   plots.plot_linearity(spec, tmp_path / "linearity.png"))
    assert summary["tt_sample_1"] == (pytest.approx(0.2, abs=1e-6), pytest.approx(0.2, abs=1e-6))
    assert summary["ss_cold_sample_1"][1] < 1e-6
    worst = dict(plots.plot_return_loss(spec, tmp_path / "s22.png"))
    assert worst["ff_hot_sample_1"] == pytest.approx(-15.0)
    assert worst["tt_sample_1"] == pytest.approx(-20.0)
    assert (tmp_path / "linearity.png").stat().st_size > 1000


def test_missing_bench_fails(tmp_path):
    spec = tmp_path / "spec"
    write_levels(spec / "linearity" / "tt", LSB * np.arange(64))
    assert plots.main([str(spec), str(tmp_path / "out")]) == 1
