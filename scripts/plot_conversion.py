"""Plot one conversion of an adc bench run: top plates, comparator clock and the largest capacitors' bottom plates."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from guasar import measure
from guasar.adc_post import NAMES


def record_arguments():
    """Arguments that every plot of an adc bench record takes."""
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=Path, help="adc.txt written by the adc bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True, help="names the run, corner and netlist")
    parser.add_argument("--out", type=Path, required=True)
    return parser


def read_record(path, vdd):
    """The record's columns and its completed conversions."""
    columns = measure.read_wrdata(path, NAMES)
    return columns, measure.conversions(columns, vdd, float(columns["vrefs"][0]))


def main():
    parser = record_arguments()
    parser.add_argument("--conversion", type=int, default=3, help="1 is the first after release")
    arguments = parser.parse_args()

    columns, found = read_record(arguments.record, arguments.vdd)
    if len(found) < arguments.conversion:
        raise SystemExit(f"{len(found)} conversions in the record")
    chosen = found[arguments.conversion - 1]
    start, stop = chosen["sampled"] - 100e-9, chosen["valid"] + 30e-9

    time = columns["time"]
    window = (time >= start) & (time <= stop)
    micro = time[window] * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=90,
                                gridspec_kw={"height_ratios": [2, 1, 1.4]})

    # top plates
    axes[0].plot(micro, columns["topp"][window], label="topp")
    axes[0].plot(micro, columns["topn"][window], label="topn")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"{arguments.title}: code {chosen['code']}, ideal {chosen['ideal']}", fontsize=9)

    # clocks
    axes[1].plot(micro, columns["smp"][window], label="smp")
    axes[1].plot(micro, columns["clkc"][window], label="clkc")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    # bottom plates of the 64-unit capacitors
    for name in ("bph1", "bpl1", "bnh1", "bnl1"):
        axes[2].plot(micro, columns[name][window], label=name)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8, ncol=4)

    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
