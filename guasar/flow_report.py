"""Figures of the sequencer's flow from the reports that scripts/flow.sh leaves in its folder."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LIMITS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
VDD_V = 1.8


class ReportError(Exception):
    pass


def read_figures(path):
    """Lines 'name = value' of a report; the report must end with 'complete = 1'."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        figures[name] = value
    if figures.get("complete") != "1":
        raise ReportError(f"{path} is incomplete")
    return figures


def number(figures, name, path=""):
    try:
        value = float(figures[name])
    except KeyError:
        raise ReportError(f"{path}: no {name}") from None
    except ValueError:
        raise ReportError(f"{path}: {name} = {figures[name]!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{path}: {name} is {value}")
    return value


def text(figures, name, path=""):
    if not figures.get(name):
        raise ReportError(f"{path}: no {name}")
    return figures[name]


def count(figures, name, path=""):
    value = number(figures, name, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {name} = {value} is not a count")
    return int(value)


def route_violations(log):
    """The detailed router's last violation count in its log."""
    log = Path(log)
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    found = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not found:
        raise ReportError(f"{log} has no violation count")
    return int(found[-1])


def summary(folder):
    folder = Path(folder)
    figures = {}

    # timing and limits at each corner
    slacks = []
    limits = 0
    gaps = 0
    antennas = None
    for corner in CORNERS:
        path = folder / f"timing_{corner}.rpt"
        report = read_figures(path)
        for kind in ("setup", "hold"):
            slack = number(report, f"{kind}_slack_ns", path)
            figures[f"{kind}_slack_{corner}_ns"] = slack
            slacks.append(slack)
        limits += sum(count(report, name, path) for name in LIMITS)
        gaps += count(report, "constraint_gaps", path)
        antennas = count(report, "antenna_violations", path)
        if count(report, "falling_edge_registers", path) == 0:
            raise ReportError(f"{path}: no register is timed on the falling edge")
        if count(report, "timed_outputs", path) == 0:
            raise ReportError(f"{path}: no output is timed")
        delay = number(report, "output_delay_ns", path)
        if not 0 < delay < 62.5:
            raise ReportError(f"{path}: output delay {delay} ns")
        figures[f"output_delay_{corner}_ns"] = delay
        figures[f"output_delay_{corner}_port"] = text(report, "output_delay_port", path)
    figures["worst_slack_ns"] = min(slacks)

    # violations
    drc = route_violations(folder / "route.log")
    figures["route_drc"] = drc
    figures["antenna_violations"] = antennas
    figures["limit_violations"] = limits
    figures["constraint_gaps"] = gaps
    figures["violations"] = drc + antennas + limits + gaps

    # power of a burst at typical, leakage in power-down
    burst_path = folder / "power_burst.rpt"
    burst = read_figures(burst_path)
    total = number(burst, "total_power_w", burst_path)
    if total <= 0:
        raise ReportError(f"{burst_path}: total power {total} W")
    figures["current_ua"] = total / VDD_V * 1e6
    powerdown_path = folder / "power_powerdown.rpt"
    powerdown = read_figures(powerdown_path)
    leakage = number(powerdown, "leakage_power_w", powerdown_path)
    if leakage <= 0:
        raise ReportError(f"{powerdown_path}: leakage {leakage} W")
    figures["leakage_nw"] = leakage * 1e9

    power_file = [
        f"total_power_w = {total:.6e}",
        f"internal_power_w = {number(burst, 'internal_power_w', burst_path):.6e}",
        f"switching_power_w = {number(burst, 'switching_power_w', burst_path):.6e}",
        f"vdd_v = {VDD_V}",
        f"current_ua = {figures['current_ua']:.4f}",
        f"liberty = {text(burst, 'liberty', burst_path)}",
        f"activity = {text(burst, 'vcd', burst_path)}",
        f"powerdown_leakage_nw = {figures['leakage_nw']:.4f}",
        f"powerdown_liberty = {text(powerdown, 'liberty', powerdown_path)}",
    ]
    # The whole-macro decks move every sequencer output this long after the clk pin. The decks cannot tell the
    # process corners apart, so they take the slow corner's delay at every corner, the later DAC move.
    delay_file = [
        "* clock-to-output delay of the routed sequencer at the slow corner, its slowest output",
        f"* generated by guasar/flow_report.py from timing_slow.rpt ({figures['output_delay_slow_port']})",
        f".param sequencer_delay = {figures['output_delay_slow_ns']:.4f}n",
    ]
    return figures, power_file, delay_file


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m guasar.flow_report FOLDER")
    folder = Path(sys.argv[1])
    try:
        figures, power_file, delay_file = summary(folder)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    (folder / "sequencer_power.txt").write_text("\n".join(power_file) + "\n")
    (folder / "sequencer_delay.spice").write_text("\n".join(delay_file) + "\n")
    for name in ("worst_slack_ns", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "output_delay_slow_ns", "output_delay_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("violations", "route_drc", "antenna_violations", "limit_violations", "constraint_gaps"):
        print(f"{name} = {figures[name]}")
    print(f"leakage_nw = {figures['leakage_nw']:.2f}")
    print(f"current_ua = {figures['current_ua']:.3f}")


if __name__ == "__main__":
    main()
