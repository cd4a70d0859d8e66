"""The dynamic agreement bench: a near-Nyquist sine through the whole macro on transistors against the model
converting the same input at the same instants, at one corner, for one segment of the tone."""

import argparse
import math
import os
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
# Six conversions in two segments of three, each a run of its own that signoff starts beside the other
# (SIGNOFF_SEGMENT 1 and 2): two runs of 57 cycles in place of one of 105.
TOTAL_CONVERSIONS = 6
SEGMENTS = (1, 2)
CONVERSIONS = TOTAL_CONVERSIONS // len(SEGMENTS)
# phase of the sine, folded to one quarter, at the middle of the six conversions
CENTRE_DEG = 33.75
# sampling ends at the switches 817.4 to 817.9 ns after the start at the three corners
FIRST_HOLD_S = 817.5e-9
# The model's hold sits one aperture from its smp port, which the drivers' time constant in the tracking path
# puts up to about 2 ns ahead of the transistors' smp falling after its kit buffer; a conversion taken in another
# cycle would be 62.5 ns off.
ALIGNMENT_S = 5e-9
# the model's input at its hold against the tone itself
INPUT_TOLERANCE_LSB = 0.01
# A sample within the decks' timing accuracy of a code edge reads either code at another tolerance: ff_hot's
# fifth conversion sat 0.05 ns (0.07 LSB) from its edge in the model and read 640 at reltol 1e-4 and 639 at
# 3.3e-5. As the agreement bench's DC inputs sit at mid-code, each run shifts the tone in time, by at most
# SHIFT_LIMIT_S on a grid of SHIFT_STEP_S, to the shift that puts every sample farthest from a code edge of the
# model; the grid reaches SHIFT_REACH_S so that an edge just past the limit counts. 1 ns is 0.17 degrees of
# the tone; in the runs recorded in doc/design_notes.rst the best shift within it left every sample 0.18 to
# 0.41 LSB from an edge.
SHIFT_STEP_S = 0.05e-9
SHIFT_LIMIT_S = 1.0e-9
SHIFT_REACH_S = 1.5e-9
# the least edge margin that the chosen shift must give every sample: 0.1 ns at the steepest samples
MARGIN_FLOOR_LSB = 0.14
# end of the run that reads the deck's clock alone, past the first clock cycle after the release (about 160 ns)
CLOCK_RUN_S = 250e-9
# the full run's release and clock against those of the clock run: the deck prints them to 1 ps, and the two
# runs' time steps differ; 10 ps moves a sample by 0.014 LSB, a tenth of the least edge margin
CLOCK_TOLERANCE_S = 10e-12


def segment_number(text):
    """The segment that signoff's row gives as SIGNOFF_SEGMENT, written 2 or 2.0."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise blocks.BenchError(f"segment {text!r} is not a number") from None
    if value not in SEGMENTS:
        raise blocks.BenchError(f"segment {text!r} is not one of {list(SEGMENTS)}")
    return int(value)


def tone_phase(centre_deg, frequency_hz=FREQUENCY_HZ, first_hold_s=FIRST_HOLD_S, conversions=TOTAL_CONVERSIONS):
    """Phase at t = 0, in radians, that puts the folded phases of the conversions around centre_deg.

    A tone just below half the sample rate advances by pi less a small step each conversion, so the
    samples alternate in sign and their folded phase falls by that step."""
    fold = math.pi - 2 * math.pi * frequency_hz * CONVERSION_S
    first = math.radians(centre_deg) + (conversions - 1) / 2 * fold
    return first - 2 * math.pi * frequency_hz * first_hold_s


def segment_phase(segment, centre_deg=CENTRE_DEG, frequency_hz=FREQUENCY_HZ):
    """Phase at t = 0 of one segment's run. Each run is released and samples at the same instants, so the second
    takes the tone advanced by three conversions and converts the same samples as conversions 4 to 6 of one run
    of six would."""
    whole = tone_phase(centre_deg, frequency_hz, conversions=TOTAL_CONVERSIONS)
    return whole + 2 * math.pi * frequency_hz * (segment - 1) * CONVERSIONS * CONVERSION_S


def shift_grid(step_s=SHIFT_STEP_S, reach_s=SHIFT_REACH_S):
    count = int(round(reach_s / step_s))
    return step_s * np.arange(-count, count + 1)


def choose_shift(shifts_s, codes, slopes_lsb_ns, limit_s=SHIFT_LIMIT_S):
    """The shift within limit_s whose samples lie farthest from a code edge, and that least margin in LSB.

    codes[i][k] is sample k's code with the tone advanced by shifts_s[i] (an even grid). A sample's margin at a
    shift is its slope times the time to the nearest edge, which lies halfway between the shift's grid point and
    the nearest one that gives the sample another code; where no point of the grid does, the grid's end bounds
    the margin. The shift with the largest least margin wins, the smallest shift of a tie.
    """
    shifts = np.asarray(shifts_s, float)
    codes = np.asarray(codes)
    slopes = np.abs(np.asarray(slopes_lsb_ns, float))
    if shifts.ndim != 1 or len(shifts) < 3 or codes.shape != (len(shifts), len(slopes)) or len(slopes) == 0:
        raise blocks.BenchError(f"shift search: {codes.shape} codes for {len(shifts)} shifts and {len(slopes)} samples")
    step = shifts[1] - shifts[0]
    if not step > 0 or not np.allclose(np.diff(shifts), step, rtol=1e-6, atol=0):
        raise blocks.BenchError("shift search: the shifts are not an even, rising grid")
    best = None
    for index, shift in enumerate(shifts):
        if abs(shift) > limit_s + step / 1000:
            continue
        margins = []
        for sample in range(len(slopes)):
            other = np.nonzero(codes[:, sample] != codes[index, sample])[0]
            if len(other):
                distance = np.min(np.abs(shifts[other] - shift)) - step / 2
            else:
                distance = min(shifts[-1] - shift, shift - shifts[0]) + step / 2
            margins.append(slopes[sample] * distance * 1e9)
        least = min(margins)
        if best is None or least > best[1] + 1e-12 or (abs(least - best[1]) <= 1e-12 and abs(shift) < abs(best[0])):
            best = (float(shift), float(least))
    if best is None:
        raise blocks.BenchError("shift search: no shift within the limit")
    return best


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


def read_clock(text, where="adc_clock"):
    """Release and the first clock cycle after it, from the deck's printed figures."""
    release, rise, high = blocks.require(blocks.figures(text), ["release_ns", "clock_rise_ns", "clock_high_ns"], where)
    return {"release_s": release * 1e-9, "clock_rise_s": rise * 1e-9, "clock_high_s": high * 1e-9}


def check_clock(first, second, tolerance_s=CLOCK_TOLERANCE_S):
    """The full run's release and clock against the clock run's, on which the shift was chosen."""
    for name in ("release_s", "clock_rise_s", "clock_high_s"):
        if not abs(first[name] - second[name]) <= tolerance_s:
            raise blocks.BenchError(f"{name[:-2]} moved by {(second[name] - first[name]) * 1e12:.2f} ps between the "
                                    f"clock run and the full run")


def read_run(text, columns, vdd, where="adc_sine", count=CONVERSIONS):
    """Clock, release, hold times and codes of the transistor deck, from its printed figures and its codes file."""
    found = blocks.figures(text)
    delay, release, rise, high = blocks.require(
        found, ["sequencer_delay_ns", "release_ns", "clock_rise_ns", "clock_high_ns"], where)
    holds = blocks.require(found, [f"hold{index}_ns" for index in range(1, count + 1)], where)
    conversions = measure.conversions(columns, vdd, float(columns["vrefs"][0]))
    if len(conversions) < count:
        raise blocks.BenchError(f"{where}: {len(conversions)} conversions completed, expected {count}")
    return {
        "delay_ns": delay,
        "release_s": release * 1e-9,
        "clock_rise_s": rise * 1e-9,
        "clock_high_s": high * 1e-9,
        "holds_s": np.array(holds) * 1e-9,
        "codes": [item["code"] for item in conversions[:count]],
    }


def sine_deck(setting, amplitude_v, phase_rad, stop_s, stem):
    replace = {"$ROOT": str(blocks.ROOT), "$AMPLITUDE": repr(float(amplitude_v)),
               "$FREQUENCY": repr(FREQUENCY_HZ), "$PHASE": repr(float(math.degrees(phase_rad))),
               "$CONVERSIONS": str(CONVERSIONS), "$STOP": repr(float(stop_s))}
    return blocks.write_deck(setting, "adc_sine", includes=[agreement.top_level(setting)], replace=replace, stem=stem)


def clock_run(setting, amplitude_v, phase_rad):
    """The deck's release and first clock cycle, from a run that stops just after it, and its CPU seconds."""
    deck = sine_deck(setting, amplitude_v, phase_rad, CLOCK_RUN_S, "adc_clock")
    text, seconds = blocks.run_deck(deck)
    return read_clock(text, deck.name), seconds


def transistor_run(setting, amplitude_v, phase_rad):
    """The whole-macro transient's clock, holds and codes, and its CPU seconds."""
    stop = (25 + 16 * (CONVERSIONS - 1)) * TCLK
    deck = sine_deck(setting, amplitude_v, phase_rad, stop, "adc_sine")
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
    return model.run_tone(parameters, CONVERSIONS, float(amplitude_v), FREQUENCY_HZ, float(phase_rad), folder,
                          release_s=run["release_s"], clock_rise_s=rise, clock_high_s=run["clock_high_s"],
                          seed=seed, noise=False)


def search_shift(parameters, folder, amplitude_v, phase_rad, clock, seed, lsb_v):
    """The model's codes over the shift grid on the deck's clock, and the chosen shift and its margin."""
    shifts = shift_grid()
    omega = 2 * math.pi * FREQUENCY_HZ
    codes = []
    holds = None
    for shift in shifts:
        found = model_run(parameters, folder, amplitude_v, phase_rad + omega * shift, clock, seed)
        if len(found.codes) != CONVERSIONS:
            raise blocks.BenchError(f"shift search: the model gave {len(found.codes)} codes, expected {CONVERSIONS}")
        codes.append(list(found.codes))
        if holds is None:
            holds = found.holds_ns * 1e-9
    slopes = slope_lsb_ns(amplitude_v, FREQUENCY_HZ, phase_rad, holds, lsb_v)
    return choose_shift(shifts, codes, slopes)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path,
                        help="for development only: a model parameter file in place of the block runs")
    parser.add_argument("--segment", help="segment of the tone, in place of SIGNOFF_SEGMENT")
    options = parser.parse_args(arguments)
    segment = segment_number(options.segment if options.segment is not None else os.environ.get("SIGNOFF_SEGMENT"))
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
    base = segment_phase(segment)
    first = (segment - 1) * CONVERSIONS
    seed = 1 if setting.seed is None else setting.seed
    print(f"segment = {segment}")
    print(f"frequency_khz = {FREQUENCY_HZ * 1e-3:.4f}")
    print(f"amplitude_dbfs = {AMPLITUDE_DBFS}")

    clock, seconds = clock_run(setting, amplitude, base)
    print(f"cpu adc_clock: {seconds:.1f} s", file=sys.stderr)
    shift, margin = search_shift(parameters, setting.folder / "model", amplitude, base, clock, seed, lsb)
    print(f"tone_shift_ns = {shift * 1e9:.3f}")
    print(f"edge_margin_lsb = {margin:.4f}")
    if not margin >= MARGIN_FLOOR_LSB:
        raise blocks.BenchError(f"no shift within {SHIFT_LIMIT_S * 1e9:.2f} ns puts every sample "
                                f"{MARGIN_FLOOR_LSB} LSB from a code edge of the model (best {margin:.4f} LSB)")
    phase = base + 2 * math.pi * FREQUENCY_HZ * shift
    print(f"phase_deg = {math.degrees(phase) % 360:.4f}")

    run, seconds = transistor_run(setting, amplitude, phase)
    print(f"cpu adc_sine: {seconds:.1f} s", file=sys.stderr)
    print(f"sequencer_delay_ns = {run['delay_ns']:.4f}")
    check_clock(clock, run)

    found = model_run(parameters, setting.folder / "model", amplitude, phase, run, seed)
    holds = found.holds_ns * 1e-9
    inputs = found.inputs / lsb
    slopes = slope_lsb_ns(amplitude, FREQUENCY_HZ, phase, holds, lsb)
    for index in range(min(len(found.codes), len(run["codes"]))):
        number = first + index + 1
        print(f"transistor_code{number} = {run['codes'][index]}")
        print(f"model_code{number} = {found.codes[index]}")
        print(f"input_lsb{number} = {inputs[index]:.3f}")
        print(f"slope_lsb_ns{number} = {slopes[index]:.4f}")
        print(f"hold_offset{number}_ns = {(holds[index] - run['holds_s'][index]) * 1e9:.3f}")

    check_alignment(holds, run["holds_s"])
    check_inputs(found.inputs, amplitude, phase, holds, lsb)
    differences = compare_codes(run["codes"], found.codes)
    for number, difference in enumerate(differences, start=first + 1):
        print(f"diff{number}_lsb = {difference}")
    print(f"max_diff_lsb = {max(differences)}")


if __name__ == "__main__":
    try:
        main()
    except model_bench.ERRORS as error:
        sys.exit(f"dynamic bench: {error}")
