"""Figures of the calibration logic flow"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FlowError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CLOCKS = ["clk", "fdiv4", "fdiv8"]


def case(name):
    return (CASES / f"cal_flow_{name}.txt").read_text()


def timing_folder(folder, slow="slow", fast="fast", setup_slow=None, pulse_slow=None):
    """Lay out one flow's timing reports, taking each corner's from the named cases."""
    for corner, source in (("slow", slow), ("fast", fast)):
        (folder / f"check_{corner}.rpt").write_text("")
        (folder / f"setup_{corner}.rpt").write_text(case(f"setup_{source}"))
        (folder / f"hold_{corner}.rpt").write_text(case(f"hold_{source}"))
        (folder / f"pulse_{corner}.rpt").write_text(case(f"pulse_{source}"))
    if setup_slow:
        (folder / "setup_slow.rpt").write_text(case(setup_slow))
    if pulse_slow:
        (folder / "pulse_slow.rpt").write_text(case(pulse_slow))
    (folder / "drc.rpt").write_text("")
    (folder / "route.log").write_text(case("route_log_clean"))
    return folder


def read_folder(folder):
    return figures.flow_figures(folder, ["slow", "fast"], CLOCKS,
                                folder / "drc.rpt", folder / "route.log")


# Setup and hold of known reports
def test_setup_slack_of_the_slow_report():
    assert figures.worst_slack(case("setup_slow"), "max", CLOCKS) == pytest.approx(0.5675, abs=1e-6)


def test_setup_slack_of_the_fast_report():
    assert figures.worst_slack(case("setup_fast"), "max", CLOCKS) == pytest.approx(0.6236, abs=1e-6)


def test_hold_slack_of_both_reports():
    assert figures.worst_slack(case("hold_slow"), "min", CLOCKS) == pytest.approx(0.6312, abs=1e-6)
    assert figures.worst_slack(case("hold_fast"), "min", CLOCKS) == pytest.approx(0.1726, abs=1e-6)


def test_every_group_is_read():
    groups = [group for group, _ in figures.read_paths(case("setup_slow"), "max")]
    assert groups == ["asynchronous", "path delay", "clk", "fdiv4", "fdiv8"]


def test_gray_crossing_slack_is_read():
    print("max-delay path of the Gray count into clk")
    paths = dict(figures.read_paths(case("setup_fast"), "max"))
    assert paths["path delay"] == pytest.approx(2.1900, abs=1e-6)


def test_setup_without_the_gray_crossing_fails(tmp_path):
    print("slow setup report with its max-delay path taken out")
    folder = timing_folder(tmp_path)
    blocks = case("setup_slow").split("Startpoint: ")
    kept = blocks[:1] + [block for block in blocks[1:] if "Path Group: path delay" not in block]
    (folder / "setup_slow.rpt").write_text("Startpoint: ".join(kept))
    with pytest.raises(FlowError):
        read_folder(folder)


def test_worst_path_wins_in_both_orders():
    text = case("setup_violated")
    blocks = text.split("Startpoint: ")[1:]
    reversed_text = "".join("Startpoint: " + block for block in reversed(blocks))
    assert figures.worst_slack(text, "max", CLOCKS) == pytest.approx(-1.2075, abs=1e-6)
    assert figures.worst_slack(reversed_text, "max", CLOCKS) == pytest.approx(-1.2075, abs=1e-6)


def test_negative_hold_slack_stays_negative():
    assert figures.worst_slack(case("hold_violated"), "min", CLOCKS) == pytest.approx(-0.2688, abs=1e-6)


# Pulse width
def test_pulse_width_slack_of_known_reports():
    assert figures.pulse_width_slack(case("pulse_slow")) == pytest.approx(0.6487, abs=1e-6)
    assert figures.pulse_width_slack(case("pulse_fast")) == pytest.approx(0.4900, abs=1e-6)
    assert figures.pulse_width_slack(case("pulse_violated")) == pytest.approx(-0.0195, abs=1e-6)


def test_worst_pulse_width_row_wins_in_both_orders():
    header = case("pulse_slow").splitlines()[:3]
    met = case("pulse_slow").splitlines()[3]
    violated = case("pulse_violated").splitlines()[3]
    for rows in ([met, violated], [violated, met]):
        assert figures.pulse_width_slack("\n".join(header + rows)) == pytest.approx(-0.0195, abs=1e-6)


def test_pulse_width_without_rows_fails():
    header = case("pulse_slow").splitlines()[:3]
    with pytest.raises(FlowError):
        figures.pulse_width_slack("\n".join(header))
    with pytest.raises(FlowError):
        figures.pulse_width_slack("")


# Figures over both corners
def test_figures_over_both_corners(tmp_path):
    result = read_folder(timing_folder(tmp_path))
    assert result["cal_flow.setup_slack_ns"] == pytest.approx(0.5675, abs=1e-6)
    assert result["cal_flow.hold_slack_ns"] == pytest.approx(0.1726, abs=1e-6)
    assert result["cal_flow.route_violations"] == 0


def test_corners_swapped_give_the_same_worst(tmp_path):
    result = read_folder(timing_folder(tmp_path, slow="fast", fast="slow"))
    assert result["cal_flow.setup_slack_ns"] == pytest.approx(0.5675, abs=1e-6)
    assert result["cal_flow.hold_slack_ns"] == pytest.approx(0.1726, abs=1e-6)


def test_setup_violation_reaches_the_figure(tmp_path):
    result = read_folder(timing_folder(tmp_path, setup_slow="setup_violated"))
    assert result["cal_flow.setup_slack_ns"] == pytest.approx(-1.2075, abs=1e-6)


def test_pulse_width_violation_counts_as_setup_slack(tmp_path):
    result = read_folder(timing_folder(tmp_path, pulse_slow="pulse_violated"))
    assert result["cal_flow.setup_slack_ns"] == pytest.approx(-0.0195, abs=1e-6)


def test_met_pulse_width_leaves_setup_slack_alone(tmp_path):
    setup, _, pulse = figures.corner_figures(timing_folder(tmp_path), "fast", CLOCKS)
    assert pulse < setup
    assert read_folder(tmp_path)["cal_flow.setup_slack_ns"] == pytest.approx(0.5675, abs=1e-6)


# Missing and garbled timing reports
def test_missing_report_fails(tmp_path):
    timing_folder(tmp_path)
    (tmp_path / "hold_fast.rpt").unlink()
    with pytest.raises(FlowError):
        read_folder(tmp_path)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        figures.worst_slack("", "max", CLOCKS)
    with pytest.raises(FlowError):
        figures.worst_slack("No paths found.\n", "max", CLOCKS)


def test_missing_clock_group_fails():
    text = case("setup_slow")
    without_fdiv8 = text[:text.index("Startpoint: vco_gray[0]")]
    with pytest.raises(FlowError, match="fdiv8"):
        figures.worst_slack(without_fdiv8, "max", CLOCKS)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(FlowError):
        figures.worst_slack(case("hold_slow"), "max", CLOCKS)


def test_path_without_slack_fails():
    text = case("setup_slow").replace("0.5675   slack (MET)", "")
    with pytest.raises(FlowError):
        figures.worst_slack(text, "max", CLOCKS)


def test_garbled_slack_fails():
    for word in ("0.56.75", "nan", "inf"):
        text = case("setup_slow").replace("0.5675   slack", f"{word}   slack")
        with pytest.raises(FlowError):
            figures.worst_slack(text, "max", CLOCKS)


def test_sign_against_verdict_fails():
    text = case("setup_violated").replace("-0.7689   slack", "0.7689   slack")
    with pytest.raises(FlowError):
        figures.worst_slack(text, "max", CLOCKS)


def test_unclocked_registers_fail(tmp_path):
    timing_folder(tmp_path)
    (tmp_path / "check_slow.rpt").write_text(case("check_unclocked"))
    with pytest.raises(FlowError, match="unclocked"):
        read_folder(tmp_path)


# Routing violations
def test_route_violations_of_a_known_report():
    assert figures.route_violations(case("drc_violations"), case("route_log_violations")) == 93


def test_clean_route_after_violating_iterations():
    assert figures.route_violations("", case("route_log_clean")) == 0


def test_route_report_against_log_fails_both_ways():
    with pytest.raises(FlowError):
        figures.route_violations("", case("route_log_violations"))
    with pytest.raises(FlowError):
        figures.route_violations(case("drc_violations"), case("route_log_clean"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        figures.route_violations("", "")
    garbled = case("route_log_clean").replace("Number of violations = 0.", "Number of violations = zero.")
    with pytest.raises(FlowError):
        figures.route_violations("", garbled)


# Command line
def test_command_prints_the_three_figures_last(tmp_path, capsys):
    folder = timing_folder(tmp_path)
    status = figures.main(["--timing", str(folder), "--corners", "slow", "fast", "--clocks", *CLOCKS,
                           "--drc", str(folder / "drc.rpt"), "--route-log", str(folder / "route.log")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[-3:] == [
        "setup_slack_ns = 0.5675",
        "hold_slack_ns = 0.1726",
        "route_violations = 0",
    ]


def test_command_fails_without_figures(tmp_path, capsys):
    folder = timing_folder(tmp_path)
    (folder / "route.log").unlink()
    status = figures.main(["--timing", str(folder), "--corners", "slow", "fast", "--clocks", *CLOCKS,
                           "--drc", str(folder / "drc.rpt"), "--route-log", str(folder / "route.log")])
    assert status == 1
    assert not re.search(r"^cal_flow\.\w+ = ", capsys.readouterr().out, re.MULTILINE)


# Flow script refusals, which stop before any tool runs
def run_script(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"))
    environment.update(changes)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_without_scratch_folder_fails(tmp_path):
    result = run_script(tmp_path, SIGNOFF_DIR=None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_script_without_rtl_fails(tmp_path):
    result = run_script(tmp_path, LO_CAL_RTL=str(tmp_path / "nowhere.sv"))
    assert result.returncode != 0
    assert "nowhere.sv does not exist" in result.stderr


def test_script_without_flow_fails(tmp_path):
    rtl = tmp_path / "lo_cal.sv"
    rtl.write_text("module lo_cal;\nendmodule\n")
    result = run_script(tmp_path, LO_CAL_RTL=str(rtl), FLOW_HOME=str(tmp_path / "noflow"))
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
