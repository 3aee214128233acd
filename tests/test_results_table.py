import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table as table  # noqa: E402
from corner_table import read_rows  # noqa: E402

LIMITS = """
[[spec]]
name = "swing"
figure = "fullscale.swing_vppd"
min = 1.6
unit = "V"
about = "full-scale swing"

[[spec]]
name = "s22"
figure = "outport.s22_db"
max = -10
unit = "dB"
about = "return loss"

[[spec]]
name = "errors"
figure = "pam4.symbol_errors"
max = 0
about = "symbol errors"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "setup slack"

[[spec]]
name = "violations"
figure = "flow.route_violations"
max = 0
about = "route violations"

[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 38
unit = "dBc"
about = "model SFDR"
"""


def render(tmp_path, lines):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return table.render(read_rows([config]), table.read_places(values))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_margin_in_both_orders(tmp_path, order):
    lines = ["swing,tt sample 1,2.0,V,layout", "swing,ss_cold sample 2,1.76,V,layout",
             "s22,tt sample 1,-18,dB,layout", "s22,ff_hot sample 1,-12,dB,layout"]
    text = render(tmp_path, lines[::order])
    assert "| full-scale swing | at least 1.6 | 1.76 | V | ss_cold sample 2 | 10.0% | extracted | met |" in text
    assert "| return loss | at most -10 | -12 | dB | ff_hot sample 1 | 20.0% | extracted | met |" in text


def test_missed_limit_has_negative_margin(tmp_path):
    text = render(tmp_path, ["swing,tt,1.2,V,schematic"])
    assert "| 1.2 | V | tt | -25.0% | schematic | not met |" in text


def test_zero_limit_and_model_view(tmp_path):
    text = render(tmp_path, ["errors,tt sample 1,0,,layout", "sfdr,tt sample 1,51.3,dBc,layout"])
    assert "| symbol errors | at most 0 | 0 |  | tt sample 1 | n/a (zero limit) | extracted | met |" in text
    assert "| 35.0% | model | met |" in text


@pytest.mark.parametrize("lines", [["swing,tt,abc,V,layout"], ["swing,,1.7,V,layout"], []])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(table.InputError):
        render(tmp_path, lines)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(table.InputError):
        render(tmp_path, ["swing,tt,1.7,V,"])


def test_missing_file_fails(tmp_path):
    assert table.main([str(tmp_path / "values.csv"), str(tmp_path / "limits.toml")]) == 1


def test_drawn_cells_name_the_view(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(LIMITS + """
[library]
cells = ["retimer", "bias"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "output_core"
layout = "build/gds/output_core.gds"
""")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nswing,tt,1.8,V,schematic\nsfdr,tt,51,dBc,schematic\n")
    text = table.render(read_rows([config]), table.read_places(values), table.drawn_cells([config]))
    assert "| extracted output_core, schematic for the rest | met |" in text
    assert "| model | met |" in text
    assert table.drawn_cells([config]) == {"output_core"}


@pytest.mark.parametrize("slow, fast, where", [(0.0902, 0.3317, "slow Liberty corner"),
                                               (0.3317, 0.0902, "fast Liberty corner"),
                                               (0.0902, 0.0902, "slow and fast Liberty corners")])
def test_flow_slack_names_its_liberty_corner(tmp_path, slow, fast, where):
    log = tmp_path / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"setup_slack_ns = 0.0902\nsetup_slack_slow_ns = {slow:.4f}\nhold_slack_slow_ns = 0.1\n"
                   f"setup_slack_fast_ns = {fast:.4f}\nhold_slack_fast_ns = 0.2\n")
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsetup,tt,0.0902,ns,schematic\nviolations,tt,0,,schematic\n")
    text = table.render(read_rows([config]), table.read_places(values), spec=tmp_path)
    assert f"| 0.0902 | ns | {where} |" in text
    assert "| route violations | at most 0 | 0 |  | no corner |" in text


@pytest.mark.parametrize("log_text", [None, "setup_slack_ns = 0.0902\n", "setup_slack_slow_ns = 0.1000\n",
                                      "setup_slack_slow_ns = 0.09o2\n"])
def test_flow_slack_without_its_corner_fails(tmp_path, log_text):
    if log_text is not None:
        log = tmp_path / "flow" / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(log_text)
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsetup,tt,0.0902,ns,schematic\n")
    with pytest.raises(table.InputError):
        table.render(read_rows([config]), table.read_places(values), spec=tmp_path)
