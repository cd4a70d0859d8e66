"""The dynamic agreement bench: a near-Nyquist sine through the whole macro on transistors against the model
converting the same input at the same instants, at one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from guasar import agreement, blocks, measure, model, model_bench

TCLK = 62.5e-9
CONVERSION_S = 16 * TCLK
# 15/32 of the sample rate: successive samples fold to 11.25 degrees apart, so six conversions reach from the
# zero crossings, where the input moves fastest, to within 28 degrees of the crests
FREQUENCY_HZ = 468750.0
AMPLITUDE_DBFS = -0.5
CONVERSIONS = 6
# phase of the sine, folded to one quarter, at the middle of the conversions
CENTRE_DEG = 33.75
# sampling ends at the switches 817.4 to 817.9 ns after the start at the three corners
FIRST_HOLD_S = 817.5e-9
# The model's hold sits one aperture from its smp port, which the drivers' time constant in the tracking path
# puts up to about 2 ns ahead of the transistors' smp falling after its kit buffer; a conversion taken in another
# cycle would be 62.5 ns off.
ALIGNMENT_S = 5e-9
# the model's input at its hold against the tone itself
INPUT_TOLERANCE_LSB = 0.01


def tone_phase(centre_deg, frequency_hz=FREQUENCY_HZ, first_hold_s=FIRST_HOLD_S, conversions=CONVERSIONS):
    """Phase at t = 0, in radians, that puts the folded phases of the conversions around centre_deg.

    A tone just below half the sample rate advances by pi less a small step each conversion, so the
    samples alternate in sign and their folded phase falls by that step."""
    fold = math.pi - 2 * math.pi * frequency_hz * CONVERSION_S
    first = math.radians(centre_deg) + (conversions - 1) / 2 * fold
    return first - 2 * math.pi * frequency_hz * first_hold_s


def tone(amplitude_v, frequency_hz, phase_rad, time_s):
    return amplitude_v * np.sin(2 * np.pi * frequency_hz * np.asarray(time_s) + phase_rad)


def slope_lsb_ns(amplitude_v, frequency_hz, phase_rad, time_s, lsb_v):
    """The tone's rate of change at the given instants, in LSB a nanosecond."""
    angle = 2 * np.pi * frequency_hz * np.asarray(time_s) + phase_rad
    return amplitude_v * 2 * np.pi * frequency_hz * np.cos(angle) / lsb_v * 1e-9


def check_alignment(model_s, transistor_s, limit_s=ALIGNMENT_S, period_s=CONVERSION_S):
    """Each model hold against the transistors' sampling end of the same conversion; returns the offsets."""
    model_s, transistor_s = np.asarray(model_s, float), np.asarray(transistor_s, float)
    if len(model_s) == 0 or len(model_s) != len(transistor_s):
        raise blocks.BenchError(f"{len(model_s)} model holds against {len(transistor_s)} transistor holds")
    offsets = model_s - transistor_s
    worst = int(np.argmax(np.abs(offsets)))
    if abs(offsets[worst]) > limit_s:
        cycles = offsets[worst] / TCLK
        conversions = offsets[worst] / period_s
        raise blocks.BenchError(
            f"conversion {worst + 1}: the model holds {offsets[worst] * 1e9:.3f} ns after the transistors "
            f"({cycles:.2f} clock cycles, {conversions:.3f} conversions), beyond {limit_s * 1e9:.1f} ns")
    return offsets


def compare_codes(transistors, model_codes):
    """Code differences conversion by conversion; a code at either end means a clipped tone."""
    if len(transistors) == 0 or len(transistors) != len(model_codes):
        raise blocks.BenchError(f"{len(transistors)} transistor codes against {len(model_codes)} model codes")
    for side, codes in (("transistor", transistors), ("model", model_codes)):
        clipped = [index + 1 for index, code in enumerate(codes) if not 0 < int(code) < 1023]
        if clipped:
            raise blocks.BenchError(f"{side} code of conversion {clipped[0]} is at the end of the range: clipped")
    return [abs(int(first) - int(second)) for first, second in zip(transistors, model_codes)]


def read_run(text, columns, vdd, where="adc_sine"):
    """Clock, release, hold times and codes of the transistor deck, from its printed figures and its codes file."""
    found = blocks.figures(text)
    delay, release, rise, high = blocks.require(
        found, ["sequencer_delay_ns", "release_ns", "clock_rise_ns", "clock_high_ns"], where)
    holds = blocks.require(found, [f"hold{index}_ns" for index in range(1, CONVERSIONS + 1)], where)
    conversions = measure.conversions(columns, vdd, float(columns["vrefs"][0]))
    if len(conversions) < CONVERSIONS:
        raise blocks.BenchError(f"{where}: {len(conversions)} conversions completed, expected {CONVERSIONS}")
    return {
        "delay_ns": delay,
        "release_s": release * 1e-9,
        "clock_rise_s": rise * 1e-9,
        "clock_high_s": high * 1e-9,
        "holds_s": np.array(holds) * 1e-9,
        "codes": [item["code"] for item in conversions[:CONVERSIONS]],
    }


def transistor_run(setting, amplitude_v, phase_rad):
    """The whole-macro transient's clock, holds and codes, and its CPU seconds."""
    replace = {"$ROOT": str(blocks.ROOT), "$AMPLITUDE": repr(amplitude_v), "$FREQUENCY": repr(FREQUENCY_HZ),
               "$PHASE": repr(math.degrees(phase_rad)), "$CONVERSIONS": str(CONVERSIONS)}
    deck = blocks.write_deck(setting, "adc_sine", includes=[agreement.top_level(setting)], replace=replace)
    text, seconds = blocks.run_deck(deck)
    columns = measure.read_wrdata(setting.folder / "codes.txt", agreement.NAMES)
    return read_run(text, columns, setting.vdd, deck.name), seconds


def check_inputs(inputs_v, amplitude_v, phase_rad, holds_s, lsb_v, frequency_hz=FREQUENCY_HZ):
    """The model's input at each of its holds against the tone itself, so that both sides convert one sine."""
    error = np.abs(np.asarray(inputs_v) - tone(amplitude_v, frequency_hz, phase_rad, holds_s)) / lsb_v
    if len(error) == 0 or not np.max(error) <= INPUT_TOLERANCE_LSB:
        worst = float(np.max(error)) if len(error) else math.nan
        raise blocks.BenchError(f"the model's input differs from the tone at its hold by {worst:.4f} LSB")


def model_run(parameters, folder, amplitude_v, phase_rad, run, seed):
    rise = math.fmod(run["clock_rise_s"], TCLK)
    return model.run_tone(parameters, CONVERSIONS, amplitude_v, FREQUENCY_HZ, phase_rad, folder,
                          release_s=run["release_s"], clock_rise_s=rise, clock_high_s=run["clock_high_s"],
                          seed=seed, noise=False)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path,
                        help="for development only: a model parameter file in place of the block runs")
    options = parser.parse_args(arguments)
    setting = blocks.Setting()

    if options.parameters is None:
        values, times = model_bench.block_runs(setting)
        path = model_bench.write_parameters(setting.folder / "parameters.txt", values, setting)
        for name, seconds in times.items():
            print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)
    else:
        path = options.parameters
    parameters = model.read_parameters(path)

    lsb = 2 * setting.vref / 1024
    amplitude = setting.vref * 10 ** (AMPLITUDE_DBFS / 20)
    phase = tone_phase(CENTRE_DEG)
    print(f"frequency_khz = {FREQUENCY_HZ * 1e-3:.4f}")
    print(f"amplitude_dbfs = {AMPLITUDE_DBFS}")
    print(f"phase_deg = {math.degrees(phase):.4f}")

    run, seconds = transistor_run(setting, amplitude, phase)
    print(f"cpu adc_sine: {seconds:.1f} s", file=sys.stderr)
    print(f"sequencer_delay_ns = {run['delay_ns']:.4f}")

    seed = 1 if setting.seed is None else setting.seed
    found = model_run(parameters, setting.folder / "model", amplitude, phase, run, seed)
    holds = found.holds_ns * 1e-9
    inputs = found.inputs / lsb
    slopes = slope_lsb_ns(amplitude, FREQUENCY_HZ, phase, holds, lsb)
    for index in range(min(len(found.codes), len(run["codes"]))):
        number = index + 1
        print(f"transistor_code{number} = {run['codes'][index]}")
        print(f"model_code{number} = {found.codes[index]}")
        print(f"input_lsb{number} = {inputs[index]:.3f}")
        print(f"slope_lsb_ns{number} = {slopes[index]:.4f}")
        print(f"hold_offset{number}_ns = {(holds[index] - run['holds_s'][index]) * 1e9:.3f}")

    check_alignment(holds, run["holds_s"])
    check_inputs(found.inputs, amplitude, phase, holds, lsb)
    differences = compare_codes(run["codes"], found.codes)
    for number, difference in enumerate(differences, start=1):
        print(f"diff{number}_lsb = {difference}")
    print(f"max_diff_lsb = {max(differences)}")


if __name__ == "__main__":
    try:
        main()
    except model_bench.ERRORS as error:
        sys.exit(f"dynamic bench: {error}")
