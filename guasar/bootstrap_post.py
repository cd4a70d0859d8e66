"""Worst terminal voltage of the bootstrap bench's switch, from the record that its deck wrote."""

import os
import sys
from pathlib import Path

from guasar import measure, stress
from guasar.adc_post import SWITCH, SWITCH_NODES

PORTS = ["vin", "vout", "smp", "avdd"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = measure.read_wrdata(folder / "bootstrap.txt", PORTS + SWITCH_NODES)
    ports, devices = stress.read_subcircuit(SWITCH, "bootstrap_switch")
    voltages = stress.instance_voltages(columns, ports, PORTS + ["avss"], "", constants={"avss": 0.0})
    volts, device, pair, when = stress.worst(devices, voltages, columns["time"])
    print(f"stress_v = {volts:.4f}")
    print(f"worst pair: {device} {pair} at {when * 1e6:.5f} us", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"bootstrap bench: {error}")
