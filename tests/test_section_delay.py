import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OUTPORT = ROOT / "benches" / "outport.sp"


def measurement():
    """The outport deck's section-delay lines, as they run there."""
    text = OUTPORT.read_text()
    block = re.search(r"^\* SECTION DELAY\n.*?^end\n", text, re.S | re.M)
    lets = re.findall(r"^let (?:delay_12_ps|delay_23_ps|section_delay_ps) = .*$", text, re.M)
    assert block and len(lets) == 3, "outport.sp lost its section-delay lines"
    return block.group(0) + "\n".join(lets) + "\nprint delay_12_ps delay_23_ps section_delay_ps\n"


def ladder(first, second, connected=True):
    """Ideal differential line: half a section, two sections and half a section, 50 ohm at both ends."""
    lines = ["section delay check"]
    for side in "pn":
        last = f"out{side}" if connected else f"open{side}"
        lines += [f"rnear{side} end{side} 0 50",
                  f"thalf1{side} end{side} 0 tap1{side} 0 z0=50 td={first / 2}p",
                  f"tfirst{side} tap1{side} 0 tap2{side} 0 z0=50 td={first}p",
                  f"tsecond{side} tap2{side} 0 tap3{side} 0 z0=50 td={second}p",
                  f"thalf2{side} tap3{side} 0 {last} 0 z0=50 td={second / 2}p",
                  f"rload{side} out{side} 0 50"]
        if not connected:
            lines.append(f"rstub{side} open{side} 0 50")
    lines += [f"itap{tap} tap{tap}n tap{tap}p dc 0 ac 0" for tap in (1, 2, 3)]
    return "\n".join(lines) + "\n.control\n" + measurement() + ".endc\n.end\n"


def run(tmp_path, deck):
    path = tmp_path / "check.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict((name, float(value)) for name, value in
                  re.findall(r"^(delay_12_ps|delay_23_ps|section_delay_ps) = (\S+)", done.stdout, re.M))
    return done, values


def test_equal_sections_give_their_delay(tmp_path):
    done, values = run(tmp_path, ladder(7.5, 7.5))
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["section_delay_ps"] == pytest.approx(7.5, abs=0.05)


def test_unequal_sections_in_both_orders(tmp_path):
    _, values = run(tmp_path, ladder(5.0, 10.0))
    assert values["delay_12_ps"] == pytest.approx(5.0, abs=0.05)
    assert values["delay_23_ps"] == pytest.approx(10.0, abs=0.05)
    _, values = run(tmp_path, ladder(10.0, 5.0))
    assert values["delay_12_ps"] == pytest.approx(10.0, abs=0.05)
    assert values["delay_23_ps"] == pytest.approx(5.0, abs=0.05)
    assert values["section_delay_ps"] == pytest.approx(7.5, abs=0.05)


def test_line_open_before_the_load_fails(tmp_path):
    done, values = run(tmp_path, ladder(7.5, 7.5, connected=False))
    assert done.returncode != 0
    assert "section_delay_ps" not in values
