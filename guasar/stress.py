"""Worst terminal voltage across the MOS devices of a subcircuit, over a transient record.

The pairs follow the kit's domain for its 1.8 V devices (VDS, VGS and VBS): drain to source, gate to
each channel terminal, and body to the source, taken as the lower channel terminal of an NMOS and
the higher of a PMOS at each instant.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guasar.measure import MeasureError

PASSIVES = ("cap_", "res_")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def pmos(self):
        return "pfet" in self.model


def statements(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subcircuit(path, name):
    """Ports and MOS devices of one subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None

    ports, devices, inside = None, [], False
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("."):
            raise MeasureError(f"{path}: unexpected {words[0]} inside {name}")

        nodes = [word for word in words[1:] if "=" not in word]
        if not words[0].startswith("x") or len(nodes) < 3:
            raise MeasureError(f"{path}: cannot read '{line}'")
        model = nodes[-1]
        if any(kind in model for kind in PASSIVES):
            continue
        if "fet" not in model or len(nodes) != 5:
            raise MeasureError(f"{path}: '{line}' is not a four-terminal MOS device")
        devices.append(Device(words[0], model, *nodes[:4]))

    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    if not inside or words[0] != ".ends":
        raise MeasureError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {name} holds no MOS device")
    return ports, devices


def terminal_voltages(device, voltages):
    """Each pair's voltage over time for one device; voltages maps node names to arrays or constants."""
    try:
        drain, gate, source, body = (np.asarray(voltages[node], dtype=float)
                                     for node in (device.drain, device.gate, device.source, device.body))
    except KeyError as error:
        raise MeasureError(f"{device.name}: node {error.args[0]} is not in the record") from None
    channel = np.maximum(drain, source) if device.pmos else np.minimum(drain, source)
    return {"ds": drain - source, "gs": gate - source, "gd": gate - drain, "bs": body - channel}


def worst(devices, voltages, time):
    """(volts, device, pair, time) of the largest terminal voltage over every device and instant."""
    found = None
    for device in devices:
        for pair, values in terminal_voltages(device, voltages).items():
            values = np.broadcast_to(np.abs(values), np.shape(time))
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{device.name}: {pair} is not a number")
            index = int(np.argmax(values))
            if found is None or values[index] > found[0]:
                found = (float(values[index]), device.name, pair, float(time[index]))
    return found


def instance_voltages(columns, ports, nodes, inner, constants=None):
    """Voltages of one instance's nodes: ports from record columns or constants, inner nodes as prefix + name."""
    voltages = {}
    for port, column in zip(ports, nodes):
        if constants and column in constants:
            voltages[port] = constants[column]
        elif column in columns:
            voltages[port] = columns[column]
        else:
            raise MeasureError(f"port {port} has no column {column}")
    for name, values in columns.items():
        if name.startswith(inner):
            voltages[name[len(inner):]] = values
    return voltages
