from pathlib import Path

import pytest

from flow.run import (FlowError, arguments, check_channels, corner_figures, figures, main, make_variables,
                      port_widths, read, route_drc)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


LIBRARIES = ("slow_hot", "slow_cold", "fast_cold", "fast_hot")


def reports(**changed):
    texts = {library: case(f"sta_{library}.rpt") for library in LIBRARIES}
    texts.update(changed)
    return texts


def known_figures(**changed):
    return figures(case("route_drc.rpt"), case("route.log"), reports(**changed))


# KNOWN REPORTS
def test_known_reports_give_known_figures():
    result = known_figures()
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 1
    assert result["electrical_violations"] == 1
    assert result["constraint_issues"] == 0
    assert result["violations"] == 5
    assert result["setup_slack_slow_ns"] == pytest.approx(395.8686)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.5766)
    assert result["recovery_slack_slow_ns"] == pytest.approx(695.7814)
    assert result["removal_slack_slow_ns"] == pytest.approx(0.6543)
    assert result["setup_slack_fast_ns"] == pytest.approx(397.8542)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1073)
    assert result["recovery_slack_fast_ns"] == pytest.approx(697.9519)
    assert result["removal_slack_fast_ns"] == pytest.approx(0.2919)
    assert result["clock_to_output_max_slow_ns"] == pytest.approx(3.1674)
    assert result["clock_to_output_min_fast_ns"] == pytest.approx(0.6525)
    assert result["cell_count"] == 261
    assert result["die_area_um2"] == pytest.approx(89.505 ** 2)


def test_clean_route_counts_zero():
    assert route_drc(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_count_is_the_last_iteration():
    assert route_drc(case("route_drc.rpt"), case("route.log")) == 3


def test_constraint_findings_are_counted():
    text = case("sta_slow_hot.rpt").replace(
        "### constraints\n",
        "### constraints\nWarning: There are 2 unconstrained endpoints.\n  eor\n  rst\n")
    assert corner_figures(text)["constraint_issues"] == 2


# WORST OF SEVERAL
def test_each_corner_takes_its_worse_library_in_both_orders():
    # slow setup comes from the cold library, slow hold and fast removal from the hot one
    swapped = known_figures(slow_hot=case("sta_slow_cold.rpt"), slow_cold=case("sta_slow_hot.rpt"),
                            fast_cold=case("sta_fast_hot.rpt"), fast_hot=case("sta_fast_cold.rpt"))
    assert swapped == known_figures()


def test_hold_takes_the_worse_group_in_both_orders():
    text = case("sta_slow_hot.rpt")
    assert corner_figures(text)["hold_slack"] == pytest.approx(0.5766)   # clk worse
    removal_worse = text.replace("0.6543 (MET)", "0.5000 (MET)").replace(
        "worst slack min 0.5766", "worst slack min 0.5000")
    assert corner_figures(removal_worse)["hold_slack"] == pytest.approx(0.5)


def test_recovery_counts_in_setup():
    text = case("sta_slow_hot.rpt").replace("696.1094 (MET)", "-2.5000 (VIOLATED)").replace(
        "worst slack max 396.0550", "worst slack max -2.5000")
    corner = corner_figures(text)
    assert corner["setup_slack"] == pytest.approx(-2.5)
    assert corner["recovery_slack"] == pytest.approx(-2.5)


def test_latest_output_in_both_orders():
    text = case("sta_slow_hot.rpt")
    first = "rst (output)                          699.0000    2.7446  696.2554 (MET)\n"
    last = "samp_s (output)                       699.0000    2.3707  696.6293 (MET)\n"
    swapped = text.replace(first, "FIRST").replace(last, first).replace("FIRST", last)
    assert swapped != text
    assert corner_figures(text)["clock_to_output_max"] == pytest.approx(2.7446)
    assert corner_figures(swapped)["clock_to_output_max"] == pytest.approx(2.7446)


def test_electrical_violations_of_every_library_add_up():
    assert known_figures(fast_hot=case("sta_slow_hot.rpt"))["electrical_violations"] == 2


# MISSING OR GARBLED
def test_missing_report_fails():
    with pytest.raises(FlowError):
        read(CASES / "no_such_report.rpt")


@pytest.mark.parametrize("cut", [0, 400, 2000, -10])
def test_truncated_report_fails(cut):
    text = case("sta_slow_hot.rpt")
    with pytest.raises(FlowError):
        corner_figures(text[:cut])


@pytest.mark.parametrize("old, new", [
    ("0.5766 (MET)", "0.57x6 (MET)"),
    ("0.6543 (MET)", "-0.6543 (MET)"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 264"),
    ("max_delay/setup group asynchronous", "max_delay/setup group async"),
    ("worst slack min 0.5766", "worst slack min 0.6543"),
    ("### placement\n", "### placement\n[ERROR DPL-0033] detailed placement checks failed.\n"),
    ("[INFO ANT-0002] Found 1 net violations.", ""),
    ("  Total                                  1035", "  Total                                  1034"),
    ("die 89.505 89.505", "die 89.505"),
    ("### cells\n", "### cells\n[WARNING STA-0357] unexpected text\n"),
])
def test_garbled_report_fails(old, new):
    text = case("sta_slow_hot.rpt")
    assert old in text
    with pytest.raises(FlowError):
        corner_figures(text.replace(old, new))


def test_route_counts_that_disagree_fail():
    with pytest.raises(FlowError):
        route_drc(case("route_drc.rpt"), case("route_clean.log"))
    with pytest.raises(FlowError):
        route_drc(case("route_drc_clean.rpt"), case("route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        route_drc(case("route_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_corners_that_disagree_on_the_layout_fail():
    with pytest.raises(FlowError):
        known_figures(fast_hot=case("sta_fast_hot.rpt").replace("die 89.505 89.505", "die 89.505 92.225"))


def test_missing_library_fails():
    texts = reports()
    del texts["slow_cold"]
    with pytest.raises(FlowError):
        figures(case("route_drc.rpt"), case("route.log"), texts)


# FAILED STEPS
def fake_flow(tmp_path, monkeypatch, recipe):
    """A flow home whose finish target runs recipe, with the kit's variable set."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n{recipe}")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "\tfalse\n")
    assert main(["run.py", str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out == ""


def test_missing_flow_home_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["run.py", str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out == ""


# CHANNEL COUNT
NETLIST_ONE = """\
module ctia_seq (bias_en,
    clk,
    range,
    sel1,
    sel2,
    sel3);
 output bias_en;
 input clk;
 input [1:0] range;
 output sel1;
 output sel2;
 output sel3;

 wire _000_;
 wire [1:0] range_q;
endmodule
"""

NETLIST_TWO = (NETLIST_ONE.replace("input [1:0] range;", "input [3:0] range;")
               .replace("output sel1;", "output [1:0] sel1;")
               .replace("output sel2;", "output [1:0] sel2;")
               .replace("output sel3;", "output [1:0] sel3;"))


def test_one_channel_keeps_its_flow_variables():
    assert make_variables(1) == ["FLOW_VARIANT=ctia"]


def test_two_channels_set_the_parameter_in_a_variant_of_their_own():
    assert make_variables(2) == ["FLOW_VARIANT=ctia_dual", "VERILOG_TOP_PARAMS=Channels 2"]


def test_channel_argument():
    assert arguments(["run.py", "build/flow"]).channels == 1
    assert arguments(["run.py", "build/flow_dual", "--channels", "2"]).channels == 2


@pytest.mark.parametrize("argv", [
    ["run.py"],
    ["run.py", "a", "b"],
    ["run.py", "build", "--channels", "3"],
    ["run.py", "build", "--channels", "two"],
    ["run.py", "build", "--channels"],
])
def test_bad_arguments_run_nothing(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.chdir(tmp_path)
    assert main(argv) == 2
    assert capsys.readouterr().out == ""
    assert list(tmp_path.iterdir()) == []


def test_ports_of_the_netlist():
    assert port_widths(NETLIST_ONE) == {"bias_en": 1, "clk": 1, "range": 2, "sel1": 1, "sel2": 1, "sel3": 1}
    assert port_widths(NETLIST_TWO)["range"] == 4


def test_netlist_of_its_channel_count_passes():
    check_channels(NETLIST_ONE, 1)
    check_channels(NETLIST_TWO, 2)


def test_netlist_of_another_channel_count_fails():
    with pytest.raises(FlowError, match="range has 2 bits"):
        check_channels(NETLIST_ONE, 2)
    with pytest.raises(FlowError, match="range has 4 bits"):
        check_channels(NETLIST_TWO, 1)
    with pytest.raises(FlowError, match="sel2"):
        check_channels(NETLIST_TWO.replace("output [1:0] sel2;", "output sel2;"), 2)


def test_netlist_without_ports_fails():
    with pytest.raises(FlowError):
        check_channels("module ctia_seq ();\nendmodule\n", 1)


def test_flow_receives_the_build(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "\t@echo \"$(FLOW_VARIANT)|$(VERILOG_TOP_PARAMS)\" > ../seen\n\tfalse\n")
    assert main(["run.py", str(tmp_path / "one")]) != 0
    assert (tmp_path / "seen").read_text() == "ctia|\n"
    assert main(["run.py", str(tmp_path / "two"), "--channels", "2"]) != 0
    assert (tmp_path / "seen").read_text() == "ctia_dual|Channels 2\n"
