"""The agreement bench: the six DC codes of the whole macro on transistors against the model's, at one corner."""

import argparse
import sys

from guasar import blocks, measure, model_bench

TOP = blocks.ROOT / "circuits" / "guasar.spice"
SEQUENCER = blocks.ROOT / "circuits" / "sequencer.spice"
INPUTS_LSB = [-486.5, -306.5, -101.5, 51.5, 255.5, 486.5]
NAMES = ["pd", "dvalid", *(f"dout{bit}" for bit in range(9, -1, -1)), "smp", "sinp", "sinn", "vrefs"]


def top_level(setting):
    """The top level without its block includes, which signoff's netlist already holds, and with the sequencer's
    co-simulation library found in this project."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    sequencer = SEQUENCER.read_text().replace("$ROOT", str(blocks.ROOT))
    path = setting.folder / "guasar_top.spice"
    path.write_text("\n".join(lines) + "\n\n" + sequencer)
    return path


def transistor_codes(setting):
    """Codes of the whole-macro transient, one a conversion in input order, with the CPU seconds it took."""
    deck = blocks.write_deck(setting, "adc_codes", includes=[top_level(setting)], replace={"$ROOT": str(blocks.ROOT)})
    text, seconds = blocks.run_deck(deck)
    delay = blocks.require(blocks.figures(text), ["sequencer_delay_ns"], deck.name)[0]
    print(f"sequencer_delay_ns = {delay:.4f}")
    columns = measure.read_wrdata(setting.folder / "codes.txt", NAMES)
    found = measure.conversions(columns, setting.vdd, float(columns["vrefs"][0]))
    if len(found) < len(INPUTS_LSB):
        raise blocks.BenchError(f"{len(found)} conversions completed, expected {len(INPUTS_LSB)}")
    return [item["code"] for item in found[:len(INPUTS_LSB)]], seconds


def largest_difference(transistors, model):
    if len(transistors) != len(INPUTS_LSB) or len(model) != len(INPUTS_LSB):
        raise blocks.BenchError(f"{len(transistors)} transistor and {len(model)} model codes, expected {len(INPUTS_LSB)} each")
    return max(abs(int(first) - int(second)) for first, second in zip(transistors, model))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    setting = blocks.Setting()

    parameters, times = model_bench.block_runs(setting)
    path = model_bench.write_parameters(setting.folder / "parameters.txt", parameters, setting)
    for name, seconds in times.items():
        print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)

    transistors, seconds = transistor_codes(setting)
    print(f"cpu adc_codes: {seconds:.1f} s", file=sys.stderr)
    for index, code in enumerate(transistors, start=1):
        print(f"transistor_code{index} = {code}")

    lsb = 2 * setting.vref / 1024
    model = model_bench.model_codes(path, [value * lsb for value in INPUTS_LSB], setting)
    difference = largest_difference(transistors, model)
    for index, (first, second) in enumerate(zip(transistors, model), start=1):
        print(f"model_code{index} = {second}")
        print(f"diff{index}_lsb = {abs(first - second)}")
    print(f"max_diff_lsb = {difference}")


if __name__ == "__main__":
    try:
        main()
    except model_bench.ERRORS as error:
        sys.exit(f"agreement bench: {error}")
