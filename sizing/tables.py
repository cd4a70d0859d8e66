#!/usr/bin/env python3
"""Sizing tables from kit sweeps: gm/ID, current density, ft, switch on-resistance and gate delay."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH = 5.0

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1.0, 2.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0, 2.0]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.15, 0.5, 1.0, 2.0]},
}


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def run(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "Error" in done.stdout or "error" in done.stderr.lower():
        sys.exit(f"ngspice failed on the sizing sweep:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        sys.exit(f"{path}: expected {count} column pairs")
    return data[:, 1::2][:, :count], data[:, 0]


def gmid_sweep(device, spec, process, temp, folder):
    # vgs from 0.2 to 1.8 V at |vds| = 0.9 V, one instance per length
    sign = spec["polarity"]
    lines = [f"* gm/id sweep {device}", f".lib {KIT} {process}", f".temp {temp}"]
    names = []
    for index, length in enumerate(spec["lengths"]):
        lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
        lines.append(f"vd{index} d{index} 0 {sign * 0.9}")
        names.append(f"m.xm{index}.msky130_fd_pr__{device}")
    lines.append("vg g 0 0")
    saves = " ".join(f"@{name}[{quantity}]" for name in names for quantity in ("id", "gm", "cgg"))
    lines += [".control", "set num_threads=1", f"save {saves}", f"dc vg {sign * 0.2} {sign * 1.8} {sign * 0.01}",
              f"wrdata {folder}/sweep.txt {saves}", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder)
    data, vgs = read_columns(folder / "sweep.txt", 3 * len(names))
    rows = []
    for index, length in enumerate(spec["lengths"]):
        drain, gm, cgg = (np.abs(data[:, 3 * index + k]) for k in range(3))
        for point in range(0, len(vgs), 5):
            rows.append((device, length, abs(vgs[point]), drain[point] / WIDTH, gm[point] / drain[point],
                         gm[point] / (2 * np.pi * cgg[point]) / 1e9))
    return rows


def ron_sweep(process, temp, vdd, folder):
    # on-resistance of a 1 um wide switch near zero vds, gate at the rail, source at 0 to 1.2 V
    lines = [f"* switch on-resistance {process} {temp} {vdd}", f".lib {KIT} {process}", f".temp {temp}"]
    cases = []
    # the last pmos has its n-well on its source, as the vref switch has
    switches = [("nfet_01v8", 0.15, "0"), ("pfet_01v8", 0.15, "nw"), ("pfet_01v8_lvt", 0.35, "nw"), ("pfet_01v8", 0.15, "s3")]
    for index, (device, length, body) in enumerate(switches):
        gate = "vdd" if device.startswith("n") else "0"
        lines.append(f"xm{index} s{index} {gate} x{index} {body} sky130_fd_pr__{device} w=1 l={length} {junctions(1)}")
        lines.append(f"vx{index} x{index} s{index} 0.01")
        lines.append(f"vs{index} s{index} 0 0")
        cases.append((device if body != f"s{index}" else device + "_well_on_source", index))
    lines += ["vdd vdd 0 " + str(vdd), "vnw nw 0 " + str(vdd)]
    saves = " ".join(f"i(vx{index})" for _, index in cases)
    lines += [".control", "set num_threads=1"]
    rows = []
    for level in (0.0, 0.3, 0.6, 0.9, 1.2):
        lines += [f"alter vs{index} dc = {level}" for _, index in cases]
        lines += ["op",
                  f"echo level {level} {' '.join('$&i(vx%d)' % index for _, index in cases)}"]
    lines += [".endc", ".end"]
    text = run("\n".join(lines) + "\n", folder)
    found = [line.split() for line in text.splitlines() if line.startswith("level ")]
    if len(found) != 5:
        sys.exit("switch sweep: expected 5 levels")
    for words in found:
        level = float(words[1])
        for (device, _), current in zip(cases, words[2:]):
            current = abs(float(current))
            rows.append((device, level, 0.01 / current if current > 0 else float("inf")))
    return rows


def delay_sweep(process, temp, vdd, folder):
    # inverter, nmos 1 um and pmos 2 um at minimum length, into a load capacitance
    lines = [f"* gate delay {process} {temp} {vdd}", f".lib {KIT} {process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    loads = [5e-15, 20e-15, 50e-15, 100e-15, 200e-15]
    for index, load in enumerate(loads):
        lines += [f"xn{index} o{index} in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junctions(1)}",
                  f"xp{index} o{index} in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junctions(2)}",
                  f"c{index} o{index} 0 {load}"]
        lines += [f".meas tran fall{index} trig v(in) val={vdd / 2} rise=1 targ v(o{index}) val={vdd / 2} fall=1",
                  f".meas tran rise{index} trig v(in) val={vdd / 2} fall=1 targ v(o{index}) val={vdd / 2} rise=1"]
    lines += [".control", "set num_threads=1", "tran 2p 10n", ".endc", ".end"]
    text = run("\n".join(lines) + "\n", folder)
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0][:4] in ("fall", "rise"):
            values[words[0]] = float(words[2])
    rows = []
    for index, load in enumerate(loads):
        if f"fall{index}" not in values or f"rise{index}" not in values:
            sys.exit(f"delay sweep: measure {index} failed")
        rows.append((load * 1e15, values[f"fall{index}"] * 1e9, values[f"rise{index}"] * 1e9))
    return rows


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.5g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        rows = []
        for device, spec in DEVICES.items():
            for process, temp in (("tt", 27), ("ss", -40)):
                rows += [(process, temp, *row) for row in gmid_sweep(device, spec, process, temp, scratch)]
        write(out / "gmid.csv", ["process", "temp_c", "device", "l_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v", "ft_ghz"], rows)

        rows = []
        for name, process, temp, vdd in (("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.7), ("ff_hot", "ff", 85, 1.9)):
            rows += [(name, *row) for row in ron_sweep(process, temp, vdd, scratch)]
        write(out / "ron.csv", ["corner", "device", "source_v", "ron_ohm_um"], rows)

        rows = []
        for name, process, temp, vdd in (("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.7), ("ff_hot", "ff", 85, 1.9)):
            rows += [(name, *row) for row in delay_sweep(process, temp, vdd, scratch)]
        write(out / "delay.csv", ["corner", "load_ff", "fall_ns", "rise_ns"], rows)
    print(f"sizing tables written to {out}")


if __name__ == "__main__":
    main()
