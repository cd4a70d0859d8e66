"""Plot the wake-up of an adc bench run: power-down, supply current, top plates and the first codes."""

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from guasar import measure
from plot_conversion import read_record, record_arguments


def main():
    arguments = record_arguments().parse_args()

    columns, found = read_record(arguments.record, arguments.vdd)
    if len(found) < 2:
        raise SystemExit(f"{len(found)} conversions in the record")
    wake = measure.wake_time(columns, found, arguments.vdd)

    time = columns["time"]
    window = time <= found[1]["valid"] + 100e-9
    micro = time[window] * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90,
                                gridspec_kw={"height_ratios": [1, 1.2, 1.6]})

    # power-down and data valid
    axes[0].plot(micro, columns["pd"][window], label="pd")
    axes[0].plot(micro, columns["dvalid"][window], label="dvalid")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)
    axes[0].set_title(f"{arguments.title}: first code {found[0]['code']} (ideal {found[0]['ideal']}) "
                      f"{wake * 1e6:.3f} us after release", fontsize=9)
    for item in found[:2]:
        axes[0].annotate(str(item["code"]), (item["valid"] * 1e6, arguments.vdd), fontsize=8,
                         xytext=(3, -12), textcoords="offset points")

    # supply and reference current, averaged over one clock cycle
    grid = np.arange(0.0, time[window][-1], 0.5e-9)
    box = np.ones(125) / 125
    for name, label in (("iavdd", "avdd"), ("ivref", "vref")):
        current = np.convolve(-np.interp(grid, time, columns[name]), box, mode="same")
        axes[1].plot(grid * 1e6, current * 1e6, label=label)
    axes[1].set_ylabel("uA, 62.5 ns mean")
    axes[1].legend(loc="upper left", fontsize=8)

    # top plates
    axes[2].plot(micro, columns["topp"][window], label="topp")
    axes[2].plot(micro, columns["topn"][window], label="topn")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left", fontsize=8)

    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
