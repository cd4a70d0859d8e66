import shutil
import subprocess
import sys

import pytest

from guasar import flow_report

CASE = "tests/cases/flow"


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_reports(folder):
    figures, power_file, delay_file = flow_report.summary(folder)
    assert figures["worst_slack_ns"] == pytest.approx(0.15)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.15)
    assert figures["setup_slack_slow_ns"] == pytest.approx(2.5)
    # last count of the router, one antenna report, limits and gaps of both corners
    assert figures["route_drc"] == 4
    assert figures["antenna_violations"] == 2
    assert figures["limit_violations"] == 4
    assert figures["constraint_gaps"] == 1
    assert figures["violations"] == 11
    assert figures["current_ua"] == pytest.approx(30.0)
    assert figures["leakage_nw"] == pytest.approx(2500.0)
    assert "current_ua = 30.0000" in power_file
    assert "vdd_v = 1.8" in power_file
    assert "liberty = sky130_fd_sc_hd__tt_025C_1v80.lib" in power_file
    assert figures["output_delay_slow_ns"] == pytest.approx(3.9)
    assert figures["output_delay_fast_ns"] == pytest.approx(1.2)
    assert ".param sequencer_delay = 3.9000n" in delay_file


def test_delay_file_follows_the_slow_report(folder):
    replace(folder / "timing_slow.rpt", "output_delay_ns = 3.9000", "output_delay_ns = 0.9000")
    _, _, delay_file = flow_report.summary(folder)
    assert ".param sequencer_delay = 0.9000n" in delay_file


@pytest.mark.parametrize("corner, line", [("slow", "setup_slack_ns = 2.5000"),
                                          ("fast", "setup_slack_ns = 4.0000")])
def test_worst_slack_from_either_corner(folder, corner, line):
    replace(folder / f"timing_{corner}.rpt", line, "setup_slack_ns = -1.2500")
    figures, _, _ = flow_report.summary(folder)
    assert figures["worst_slack_ns"] == pytest.approx(-1.25)


def test_negative_hold_wins(folder):
    replace(folder / "timing_slow.rpt", "hold_slack_ns = 0.6000", "hold_slack_ns = -0.0200")
    figures, _, _ = flow_report.summary(folder)
    assert figures["worst_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt", "power_burst.rpt",
                                  "power_powerdown.rpt", "route.log"])
def test_missing_report_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(folder)


@pytest.mark.parametrize("name, old, new", [
    ("timing_slow.rpt", "complete = 1", ""),
    ("timing_fast.rpt", "hold_slack_ns = 0.1500", "hold_slack_ns = nan"),
    ("timing_fast.rpt", "hold_slack_ns = 0.1500", "hold_slack_ns = "),
    ("timing_slow.rpt", "antenna_violations = 2", "antenna_violations = 1.5"),
    ("timing_slow.rpt", "falling_edge_registers = 17", "falling_edge_registers = 0"),
    ("timing_slow.rpt", "output_delay_ns = 3.9000", "output_delay_ns = -0.5000"),
    ("timing_slow.rpt", "output_delay_ns = 3.9000", ""),
    ("timing_fast.rpt", "timed_outputs = 77", "timed_outputs = 0"),
    ("power_burst.rpt", "total_power_w = 5.400000e-05", "total_power_w = 0"),
    ("power_burst.rpt", "liberty = sky130_fd_sc_hd__tt_025C_1v80.lib", ""),
    ("power_powerdown.rpt", "leakage_power_w = 2.500000e-06", "leakage = 2.5e-06"),
    ("route.log", "Number of violations", "violations"),
])
def test_garbled_report_fails(folder, name, old, new):
    replace(folder / name, old, new)
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(folder)


def test_command_prints_figures_and_writes_power_file(folder):
    result = subprocess.run([sys.executable, "-m", "guasar.flow_report", str(folder)],
                            capture_output=True, text=True, check=True)
    assert "worst_slack_ns = 0.1500" in result.stdout
    assert "violations = 11" in result.stdout
    assert "leakage_nw = 2500.00" in result.stdout
    assert "current_ua = 30.0000" in (folder / "sequencer_power.txt").read_text()
    assert "output_delay_slow_ns = 3.9000" in result.stdout
    assert ".param sequencer_delay = 3.9000n" in (folder / "sequencer_delay.spice").read_text()


def test_command_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, "-m", "guasar.flow_report", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "worst_slack_ns" not in result.stdout
    assert not (tmp_path / "sequencer_power.txt").exists()
    assert not (tmp_path / "sequencer_delay.spice").exists()
