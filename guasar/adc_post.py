"""Figures of the adc bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

from guasar import measure, stress

ROOT = Path(__file__).resolve().parents[1]
SWITCH = ROOT / "circuits" / "bootstrap_switch.spice"
SEQUENCER_POWER = ROOT / "build" / "flow" / "sequencer_power.txt"
SWITCH_NODES = ["gate", "ctop", "cbot", "off", "ctrl", "smpb", "slow", "late", "lown", "lowp"]
SWITCHES = {"xswp": ["vinp", "topp", "smp", "avdd", "avss"], "xswn": ["vinn", "topn", "smp", "avdd", "avss"]}

NAMES = ["pd", "dvalid", *(f"dout{bit}" for bit in range(9, -1, -1)), "topp", "topn", "smp", "clkc", "sinp", "sinn", "vrefs", "iavdd", "ivref",
         "bph1", "bpl1", "bnh1", "bnl1", "vinp", "vinn", "avdd",
         *(f"{switch}.{node}" for switch in SWITCHES for node in SWITCH_NODES)]


def switch_stress(columns):
    """Worst terminal voltage across the devices of both sampling switches."""
    ports, devices = stress.read_subcircuit(SWITCH, "bootstrap_switch")
    found = []
    for switch, nodes in SWITCHES.items():
        voltages = stress.instance_voltages(columns, ports, nodes, f"{switch}.", constants={"avss": 0.0})
        volts, device, pair, when = stress.worst(devices, voltages, columns["time"])
        found.append((volts, f"{switch}.{device}", pair, when))
    return max(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_wrdata(folder / "adc.txt", NAMES)
    vref = float(columns["vrefs"][0])

    found = measure.conversions(columns, vdd, vref)
    if len(found) < 6:
        raise measure.MeasureError(f"{len(found)} conversions completed, expected 6")
    for index, item in enumerate(found[:6], start=1):
        print(f"code{index} = {item['code']}")
        print(f"ideal{index} = {item['ideal']}")
    print(f"code_error_lsb = {measure.code_error(found[:6])}")
    print(f"wake_us = {measure.wake_time(columns, found, vdd) * 1e6:.4f}")
    print(f"cm_shift_mv = {measure.common_mode_shift(columns, vdd) * 1e3:.4f}")
    print(f"settling_lsb = {measure.top_settling(columns, vdd) / (2 * vref / 1024):.4f}")

    volts, device, pair, when = switch_stress(columns)
    print(f"switch_stress_v = {volts:.4f}")
    print(f"worst switch pair: {device} {pair} at {when * 1e6:.5f} us", file=sys.stderr)

    time = columns["time"]
    start, stop = found[0]["valid"], found[5]["valid"]
    iavdd = measure.average_current(time, columns["iavdd"], start, stop)
    ivref = measure.average_current(time, columns["ivref"], start, stop)
    print(f"iavdd_ua = {iavdd * 1e6:.3f}")
    print(f"ivref_ua = {ivref * 1e6:.3f}")
    print(f"iavg_analog_ua = {(iavdd + ivref) * 1e6:.3f}")

    # the sequencer runs in d_cosim and draws nothing here, so its share comes from the routed power report
    sequencer = measure.read_figures(SEQUENCER_POWER, ["current_ua"])["current_ua"]
    if sequencer <= 0:
        raise measure.MeasureError(f"{SEQUENCER_POWER}: current_ua must be positive")
    print(f"isequencer_ua = {sequencer:.3f}")
    print(f"iavg_ua = {(iavdd + ivref) * 1e6 + sequencer:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"adc bench: {error}")
