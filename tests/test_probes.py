import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "probes.py"


def generate(tmp_path, *library, deck=CASES / "probes_deck.sp"):
    out = tmp_path / "probes.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(deck), "--out", str(out),
                             *map(str, library)], capture_output=True, text=True)
    return result, out


def simulate(tmp_path, fragment, tail_resistance):
    deck = (CASES / "probes_deck.sp").read_text().replace("rtail = 9k", f"rtail = {tail_resistance}")
    deck += (CASES / "probes_cells.sp").read_text()
    deck += f".include {fragment}\n.end\n"
    path = tmp_path / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}


def test_names_map_up_two_levels(tmp_path):
    result, out = generate(tmp_path, CASES / "probes_cells.sp")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".save v(base) v(top) v(xret.e1) v(xret.e2) v(xtop.xa.e1)" in text
    assert "xtop.xa.a" not in text and "v(0)" not in text
    assert text.count("vecmax(v(top) - v(xtop.xa.e1))") == 1


@pytest.mark.parametrize("tail, vce_max, retimer_min", [("9k", 1.0, 0.2), ("0.25k", 1.6, 1.0)])
def test_known_stress(tmp_path, tail, vce_max, retimer_min):
    _, out = generate(tmp_path, CASES / "probes_cells.sp")
    figures = simulate(tmp_path, out, tail)
    assert figures["vce_max_v"] == pytest.approx(vce_max, abs=1e-6)
    assert figures["retimer_vce_min_v"] == pytest.approx(retimer_min, abs=1e-6)
    # nmos drain at 1.6 V sets VDS, the pmos drain (its lower terminal) to gate sets VDG
    assert figures["lv_vds_max_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["lv_vdg_max_v"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("library, message", [("probes_garbled.sp", "no .ends"),
                                              ("missing.sp", "No such file")])
def test_bad_library_fails(tmp_path, library, message):
    result, out = generate(tmp_path, CASES / "probes_cells.sp", CASES / library)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxtop a b 0 middle\n.end\n")
    result, out = generate(tmp_path, CASES / "probes_ports.sp", deck=deck)
    assert result.returncode != 0
    assert "has 2 nodes, inner" in result.stderr


def test_unknown_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut a b 0 nokit_device\n.end\n")
    result, out = generate(tmp_path, CASES / "probes_cells.sp", deck=deck)
    assert result.returncode != 0
    assert "nokit_device" in result.stderr


def test_included_instances_are_probed(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "top.inc").write_text("xret top base 0 retimer\n")
    deck.write_text("probes test deck with an included instance\n.include top.inc\n"
                    ".control\ntran 1n 4n\n.endc\n")
    result, out = generate(tmp_path, CASES / "probes_cells.sp", deck=deck)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "v(xret.e1)" in text and "xtop" not in text


def generate_with(tmp_path, *options):
    out = tmp_path / "probes.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(CASES / "probes_deck.sp"), "--out", str(out),
                             *options, str(CASES / "probes_cells.sp")], capture_output=True, text=True)
    return result, out


@pytest.mark.parametrize("tail, tail_vce", [("9k", 0.2), ("0.25k", 1.6)])
def test_role_maximum(tmp_path, tail, tail_vce):
    result, out = generate_with(tmp_path, "--most", "inner=xtop.*", "--most", "tail=xret.xq1")
    assert result.returncode == 0, result.stderr
    figures = simulate(tmp_path, out, tail)
    assert figures["vce_inner_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["vce_tail_v"] == pytest.approx(tail_vce, abs=1e-6)


@pytest.mark.parametrize("option", ["inner=xnone.*", "inner", "=xtop.*"])
def test_role_without_devices_fails(tmp_path, option):
    result, out = generate_with(tmp_path, "--most", option)
    assert result.returncode != 0
    assert "--most" in result.stderr or "no HBT instance" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("keep, vce_max", [("time lt 1.5n", 1.0), ("time gt 2.5n", 1.5)])
def test_points_mask(tmp_path, keep, vce_max):
    result, out = generate_with(tmp_path, "--points", "keep")
    assert result.returncode == 0, result.stderr
    deck = (CASES / "probes_deck.sp").read_text()
    deck = deck.replace("vtop top 0 2.0", "vtop top 0 pwl(0 2.0 2n 2.0 2.1n 3.0)")
    deck = deck.replace("tran 1n 4n\n", f"tran 0.1n 4n\nlet keep = {keep}\n")
    deck += (CASES / "probes_cells.sp").read_text() + f".include {out}\n.end\n"
    path = tmp_path / "run.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M)}
    assert figures["vce_max_v"] == pytest.approx(vce_max, abs=1e-6)
