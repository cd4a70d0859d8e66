"""The model bench: block runs at the corner and mismatch sample, the model's parameter file, then the model."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from guasar import blocks, linearity, measure, model, record, settling, spectrum

# every failure that a block run or the model reports
ERRORS = (blocks.BenchError, measure.MeasureError, model.ModelError, record.RecordError, spectrum.SpectrumError,
          linearity.LinearityError)

GROUPS = [f"{half}{index}" for half in "hl" for index in range(1, 9)]
SIDES = ("p", "n")
SWITCH_POINTS = 9
SOURCE_OHM = 200
TOP_WIRE_F = 4e-15
DELAY_FILE = blocks.ROOT / "build" / "flow" / "sequencer_delay.spice"
TCLK = 62.5e-9
DRIVER_NAMES = ["r", "g", "top", "high", "low"]
VCM_NAMES = ["vcm", "g", "bottom", "vref"]
HOLD_NAMES = ["port", "source", "top", "current", "inject"]
HOLD_READ = (20e-9, 30e-9)
RAMP_FIT = (-100e-9, 0.0)
RAMP_TRACK = (-60e-9, -10e-9)
HELD_SETTLED_V = 5e-6
APERTURE_LIMIT_S = 5e-9
DYNAMICS_NAMES = ["clkd", "clkc", "eq", "amp_a", "amp_b", "topp", "topn", "cmp"]
# sign of the residue at each evaluation of the dynamics deck
DYNAMICS_SIGNS = [-1, 1, -1, 1, -1, 1]


def dac_groups(setting, known):
    text, seconds = blocks.run_deck(blocks.write_deck(setting, "dac_groups"))
    found = blocks.figures(text)
    values = {}
    for side in SIDES:
        names = [f"cap{side}{group}" for group in GROUPS]
        for group, value in zip(GROUPS, blocks.require(found, names, "dac_groups")):
            values[f"cap_{side}_{group}"] = value
        values[f"array_{side}_top"], = blocks.require(found, [f"array{side}"], "dac_groups")
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise blocks.BenchError(f"dac_groups: {', '.join(bad)} is not positive")
    return values, seconds


def comparator(setting, known):
    text, seconds = blocks.run_deck(blocks.write_deck(setting, "comparator_offset"))
    offset, cinp, cinn = blocks.require(blocks.figures(text), ["offset_v", "cinp", "cinn"], "comparator_offset")
    if not abs(offset) < 28e-3 or not 1e-15 < cinp < 1e-12 or not 1e-15 < cinn < 1e-12:
        raise blocks.BenchError(f"comparator_offset: offset {offset * 1e3:.3f} mV or input capacitance out of range")
    return {"comparator_offset_v": offset, "comparator_cin_p": cinp, "comparator_cin_n": cinn}, seconds


def comparator_noise(setting, known):
    text, seconds = blocks.run_deck(blocks.write_deck(setting, "comparator_noise"))
    noise, = blocks.require(blocks.figures(text), ["noise_az_v"], "comparator_noise")
    if not 0 < noise < 0.1:
        raise blocks.BenchError(f"comparator_noise: {noise} V rms is out of range")
    return {"comparator_noise_v": noise}, seconds


def switch(setting, known):
    text, seconds = blocks.run_deck(blocks.write_deck(setting, "switch"))
    found = blocks.figures(text)
    inputs = blocks.require(found, [f"vin{index}" for index in range(SWITCH_POINTS)], "switch")
    resistances = blocks.require(found, [f"ron{index}" for index in range(SWITCH_POINTS)], "switch")
    off, = blocks.require(found, ["coff_f"], "switch")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise blocks.BenchError("switch: the input levels do not ascend")
    if abs(inputs[0]) > 1e-3 or abs(inputs[-1] - setting.vref) > 1e-3:
        raise blocks.BenchError(f"switch: the input levels run from {inputs[0]} to {inputs[-1]} V, not 0 to vref")
    if not all(0 < value < 1e4 for value in resistances) or not 0 < off < 1e-12:
        raise blocks.BenchError("switch: on-resistance or off capacitance out of range")
    values = {f"switch_vin_{index}": value for index, value in enumerate(inputs)}
    values.update({f"switch_ron_{index}": value for index, value in enumerate(resistances)})
    values["switch_off"] = off
    return values, seconds


def driver(setting, known):
    _, seconds = blocks.run_deck(blocks.write_deck(setting, "driver"))
    columns = measure.read_wrdata(setting.folder / "driver.txt", DRIVER_NAMES)
    return driver_moves(columns, setting.vdd), seconds


def driver_moves(columns, vdd):
    """Delay, tail and time constant of each kind of move, from the top plate of an array whose sixteen drivers
    move half of it at once, as a conversion's step 2 does. The deck's selects change on falling clock edges: the
    high half from vref to vcm (r falls) and back (r rises), then the low half from ground to vcm (g falls) and
    back (g rises). The plates that do not move are kicked with the top plate and pulled back by their own
    drivers, so the top plate steps most of the way at once and then settles with an overshoot or a slow tail.
    Each move is fitted by least squares over its window as a step of all but a tail, after a delay, and the tail
    decaying with one time constant."""
    time, half = columns["time"], vdd / 2
    edges = {
        "vcm_from_vref": measure.crossings(time, columns["r"], half, rising=False),
        "vref": measure.crossings(time, columns["r"], half, rising=True),
        "vcm_from_ground": measure.crossings(time, columns["g"], half, rising=False),
        "ground": measure.crossings(time, columns["g"], half, rising=True),
    }
    found = {}
    for name, edge in edges.items():
        if len(edge) != 1:
            raise blocks.BenchError(f"driver: {len(edge)} select edges for the move to {name}, expected 1")
        delay, tail, tau = move_fit(time, columns["top"], edge[0], edge[0] + 0.88 * TCLK, name)
        found[f"driver_tau_{name}_s"] = tau
        found[f"driver_delay_{name}_s"] = delay
        found[f"driver_tail_{name}"] = tail
    return found


MOVE_GRID_S = 0.01e-9
MOVE_FIT_RMS = 0.05


def move_shape(elapsed, delay, tail, tau):
    """A move's share done at each elapsed time: nothing until delay, then all but tail at once, and the tail
    decaying with tau."""
    after = elapsed > delay
    done = np.zeros_like(elapsed)
    done[after] = 1 - tail * np.exp(-(elapsed[after] - delay) / tau)
    return done


def move_fit(time, values, edge, settled, name):
    initial = measure.value_at(time, values, edge)
    final = measure.value_at(time, values, settled)
    size = final - initial
    if abs(size) < 1e-3:
        raise blocks.BenchError(f"driver: the move to {name} shifts the top plate by only {size * 1e3:.3f} mV")
    elapsed = np.arange(0.0, settled - edge, MOVE_GRID_S)
    done = (np.interp(edge + elapsed, time, values) - initial) / size
    middle = measure.crossings(elapsed, done, 0.5)
    if not len(middle):
        raise blocks.BenchError(f"driver: the move to {name} never reaches half way")

    # For a given delay and time constant the best tail is a linear fit. The delay is searched on a grid,
    # coarse and then fine, because the step makes the error jump with it, and the time constant for each delay.
    def tail_for(delay, tau):
        after = elapsed > delay
        decay = np.exp(-(elapsed[after] - delay) / tau)
        tail = float(np.dot(1 - done[after], decay) / np.dot(decay, decay))
        return min(model.TAIL_LIMITS[1], max(model.TAIL_LIMITS[0], tail))

    def error(delay, tau):
        return float(np.sum((move_shape(elapsed, delay, tail_for(delay, tau), tau) - done) ** 2))

    def search(delays):
        best = None
        for delay in delays:
            found = optimize.minimize_scalar(lambda log_tau: error(delay, math.exp(log_tau)),
                                             bounds=(math.log(0.02e-9), math.log(20e-9)), method="bounded",
                                             options={"xatol": 1e-3})
            if best is None or found.fun < best[0]:
                best = (found.fun, float(delay), math.exp(found.x))
        return best

    _, delay, _ = search(elapsed[elapsed < middle[0] + 0.1e-9][::10])
    _, delay, tau = search(elapsed[(elapsed > delay - 0.1e-9) & (elapsed < delay + 0.1e-9)])
    tail = tail_for(delay, tau)
    rms = float(np.sqrt(np.mean((move_shape(elapsed, delay, tail, tau) - done) ** 2)))
    if rms > MOVE_FIT_RMS:
        raise blocks.BenchError(f"driver: the move to {name} does not fit a delayed step and tail "
                                f"({rms:.3f} of the step rms)")
    return delay, tail, tau


def vcm(setting, known):
    _, seconds = blocks.run_deck(blocks.write_deck(setting, "vcm"))
    columns = measure.read_wrdata(setting.folder / "vcm.txt", VCM_NAMES)
    return vcm_recovery(columns, setting.vdd), seconds


def vcm_recovery(columns, vdd, window=100e-9):
    """vcm at rest over the window before the kick (g falls), its recovery time constant and overshoot."""
    time = columns["time"]
    kicks = measure.crossings(time, columns["g"], vdd / 2, rising=False)
    if len(kicks) != 1:
        raise blocks.BenchError(f"vcm: {len(kicks)} kicks, expected 1")
    early = settling.mean(time, columns["vcm"], time[0], time[0] + window)
    rest = settling.mean(time, columns["vcm"], kicks[0] - window, kicks[0])
    if abs(rest - early) > 0.2e-3:
        raise blocks.BenchError(f"vcm: moves by {abs(rest - early) * 1e3:.3f} mV before the kick, so it is not at rest")
    tau, overshoot = settling.recovery(time, columns["vcm"], kicks[0], rest)
    return {"vcm_v": rest, "vcm_tau_s": tau, "vcm_overshoot": overshoot}


def switch_hold(setting, known):
    _, seconds = blocks.run_deck(blocks.write_deck(setting, "switch_hold"))
    columns = measure.read_wrdata(setting.folder / "switch_hold.txt", HOLD_NAMES)
    return held_error_and_aperture(columns, setting.vdd, setting.vref), seconds


def held_value(time, values, fall):
    """The held plate over the reading window after a release, which must have stopped moving."""
    middle = sum(HOLD_READ) / 2
    first = settling.mean(time, values, fall + HOLD_READ[0], fall + middle)
    second = settling.mean(time, values, fall + middle, fall + HOLD_READ[1])
    if abs(second - first) > HELD_SETTLED_V:
        raise blocks.BenchError(f"switch_hold: the plate still moves by {abs(second - first) * 1e6:.1f} uV "
                                f"{HOLD_READ[0] * 1e9:.0f} ns after the release at {fall * 1e9:.1f} ns")
    return (first + second) / 2


def ramp(time, columns, fall):
    """Slope of a ramp period's source, its value at the port's falling edge, and the series resistance from
    source to plate while the plate tracks it."""
    inside = (time >= fall + RAMP_FIT[0]) & (time <= fall + RAMP_FIT[1])
    if np.count_nonzero(inside) < 3:
        raise blocks.BenchError(f"switch_hold: too few points on the ramp before {fall * 1e9:.1f} ns")
    slope, at_fall = np.polyfit(time[inside] - fall, columns["source"][inside], 1)
    straight = columns["source"][inside] - (at_fall + slope * (time[inside] - fall))
    if np.max(np.abs(straight)) > 10e-6:
        raise blocks.BenchError(f"switch_hold: the source is not a ramp before {fall * 1e9:.1f} ns")
    start, stop = fall + RAMP_TRACK[0], fall + RAMP_TRACK[1]
    drop = settling.mean(time, columns["source"] - columns["top"], start, stop)
    current = settling.mean(time, columns["current"], start, stop)
    if not drop * current > 0:
        raise blocks.BenchError(f"switch_hold: no tracking current on the ramp before {fall * 1e9:.1f} ns")
    return slope, at_fall, drop / current


def hold_capacitance(time, columns, after):
    """The held plate's total capacitance from the charge step that follows the last release."""
    inject = columns["inject"]
    later = time > after
    peak = float(np.max(inject[later], initial=0.0))
    if not peak > 0:
        raise blocks.BenchError("switch_hold: no charge step after the last release")
    starts = measure.crossings(time[later], inject[later], peak / 2, rising=True)
    ends = measure.crossings(time[later], inject[later], peak / 2, rising=False)
    if len(starts) != 1 or len(ends) != 1:
        raise blocks.BenchError(f"switch_hold: {len(starts)} charge steps, expected 1")
    begin, end = starts[0] - 2e-9, ends[0] + 5e-9
    before = settling.mean(time, columns["top"], begin - 10e-9, begin)
    moved = settling.mean(time, columns["top"], end, end + 10e-9) - before
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    charge = float(np.trapezoid(np.interp(points, time, inject), points))
    if not moved > 0:
        raise blocks.BenchError("switch_hold: the charge step does not raise the held plate")
    return charge / moved


def held_error_and_aperture(columns, vdd, vref):
    """Held error at the nine DC levels, and the aperture from the ramps' held values.

    The first nine periods hold DC levels from 0 to vref in eighths and the last two hold ramps of opposite slope.
    A ramp holds its value at t_eff from the port's falling edge, so t_eff comes from the difference of the two
    held values over the difference of the slopes, and the model's instantaneous hold after its tracking lag
    (source plus switch resistance into the held plate's capacitance) must come one lag later.
    """
    missing = [name for name in ["time", *HOLD_NAMES] if name not in columns]
    if missing:
        raise measure.MeasureError(f"switch_hold: no column {', '.join(missing)}")
    time = columns["time"]
    falls = measure.crossings(time, columns["port"], vdd / 2, rising=False)
    if len(falls) != SWITCH_POINTS + 2:
        raise blocks.BenchError(f"switch_hold: {len(falls)} releases, expected {SWITCH_POINTS + 2}")

    values = {}
    for index, fall in enumerate(falls[:SWITCH_POINTS]):
        level = settling.mean(time, columns["source"], fall + HOLD_READ[0], fall + HOLD_READ[1])
        if abs(level - index * vref / (SWITCH_POINTS - 1)) > 1e-3:
            raise blocks.BenchError(f"switch_hold: level {index} is {level:.4f} V, not {index}/8 of vref")
        error = held_value(time, columns["top"], fall) - level
        if not abs(error) < model.HELD_ERROR_LIMIT_V:
            raise blocks.BenchError(f"switch_hold: held error {error * 1e3:.3f} mV at level {index}")
        values[f"switch_held_error_{index}"] = error

    ramps = [ramp(time, columns, fall) for fall in falls[SWITCH_POINTS:]]
    (slope_a, start_a, _), (slope_b, start_b, _) = ramps
    if not slope_a * slope_b < 0:
        raise blocks.BenchError("switch_hold: the two ramps do not have opposite slopes")
    held_a, held_b = (held_value(time, columns["top"], fall) for fall in falls[SWITCH_POINTS:])
    t_eff = (held_a - held_b - (start_a - start_b)) / (slope_a - slope_b)
    resistance = sum(found[2] for found in ramps) / 2
    capacitance = hold_capacitance(time, columns, falls[-1] + HOLD_READ[1])
    if not SOURCE_OHM < resistance < SOURCE_OHM + 200 or not 10e-12 < capacitance < 100e-12:
        raise blocks.BenchError(f"switch_hold: {resistance:.1f} ohm or {capacitance * 1e12:.2f} pF out of range")
    lag = resistance * capacitance
    aperture = t_eff + lag
    if not 0 < aperture < APERTURE_LIMIT_S:
        raise blocks.BenchError(f"switch_hold: aperture {aperture * 1e9:.3f} ns (t_eff {t_eff * 1e9:.3f} ns, "
                                f"lag {lag * 1e9:.3f} ns) out of range")
    values.update({"switch_aperture_s": aperture, "switch_t_eff_s": t_eff, "switch_lag_s": lag,
                   "switch_side_f": capacitance, "switch_ron_mid": resistance - SOURCE_OHM})
    return values


def comparator_dynamics(setting, known):
    _, seconds = blocks.run_deck(blocks.write_deck(setting, "comparator_dynamics"))
    columns = measure.read_wrdata(setting.folder / "comparator_dynamics.txt", DYNAMICS_NAMES)
    return preamp_dynamics(columns, setting.vdd), seconds


def first_crossing(time, values, start, stop, rising=True):
    """First zero crossing of values between start and stop, or None."""
    found = measure.crossings(time, values, 0.0, rising=rising)
    found = found[(found > start) & (found < stop)]
    return found[0] if len(found) else None


def preamp_dynamics(columns, vdd, margin=0.5e-9):
    """Preamplifier gain, clip level, slew rate and time constants, equalisation end and decision time of the
    dynamics deck.

    amp is amp_a - amp_b, read at the clk pin's rising edge just ahead of clkc. The frame's six evaluations see
    -x, +x and -x, then +x after a step from a saturating negative residue, -x after one from a saturating
    positive residue, and +x after a small step from -x. The time constant is that of the small step, t90 / ln 10.
    The clip level is the largest amp held in the saturations, and the slew rate amp's mean slope from 20% to 80%
    of the clip as it saturates after the pulse. The recoveries from the clip are printed for reference as the
    one-pole time constant that crosses zero when amp does, tau ln((A + T) / T), with T the level that amp
    settles to after the step, so that the offset sits in the target as it does in the model's.
    """
    missing = [name for name in ["time"] + DYNAMICS_NAMES if name not in columns]
    if missing:
        raise measure.MeasureError(f"comparator_dynamics: no column {', '.join(missing)}")
    time, half = columns["time"], vdd / 2
    amp = columns["amp_a"] - columns["amp_b"]
    top = columns["topp"] - columns["topn"]
    edges, pulse_ends, eq_end = dynamics_clock(columns, half)

    def at(values, when):
        return measure.value_at(time, values, when)

    residues = [at(top, edge) for edge in edges]
    if any(sign * residue <= 0 for sign, residue in zip(DYNAMICS_SIGNS, residues)):
        raise blocks.BenchError("comparator_dynamics: the residues at the evaluations do not alternate as the frame sets them")
    small = min(residues[1], -residues[2])
    decision = dynamics_decisions(columns, half, edges)
    for edge, sign in zip(edges[1:], DYNAMICS_SIGNS[1:]):
        if at(amp, edge) * sign <= 0:
            raise blocks.BenchError(f"comparator_dynamics: amp has the wrong sign at {edge * 1e9:.2f} ns")
    gain = (at(amp, edges[1]) - at(amp, edges[2])) / (residues[1] - residues[2])
    if not 3 < gain < 300:
        raise blocks.BenchError(f"comparator_dynamics: preamp_gain = {gain:.4g} lies outside 3 to 300")

    # the step before each of the last three evaluations, well after its pulse
    steps = []
    for index in range(3, len(edges)):
        sign = DYNAMICS_SIGNS[index]
        pulse = pulse_ends[index - 1]
        found = measure.crossings(time, top * sign, 0.0, rising=True)
        found = found[(found > pulse + 10e-9) & (found < edges[index] - margin)]
        if len(found) != 1:
            raise blocks.BenchError(f"comparator_dynamics: {len(found)} input steps before the evaluation at "
                                    f"{edges[index] * 1e9:.2f} ns, expected 1")
        if abs(at(top, found[0] - margin)) < (20 * small if index < 5 else 0.5 * small):
            raise blocks.BenchError(f"comparator_dynamics: the residue before the step at {found[0] * 1e9:.2f} ns "
                                    "is not the one that the frame sets")
        steps.append((found[0], pulse, edges[index], sign))

    # clip and slew rate in each saturation, and its recovery for the record
    clip, slew, deep = 0.0, float("inf"), []
    for step, pulse, edge, sign in steps[:2]:
        held = (time > pulse) & (time < step - margin)
        level = float(np.max(-sign * amp[held]))
        low = measure.crossings(time[held], -sign * amp[held], 0.2 * level, rising=True)
        high = measure.crossings(time[held], -sign * amp[held], 0.8 * level, rising=True)
        if not len(low) or not len(high) or not high[0] > low[0]:
            raise blocks.BenchError(f"comparator_dynamics: amp does not saturate after the pulse at {pulse * 1e9:.2f} ns")
        clip, slew = max(clip, level), min(slew, 0.6 * level / (high[0] - low[0]))
        settled = sign * at(amp, edge)
        crossed = first_crossing(time, sign * amp, step, edge)
        if crossed is None or not 0 < settled < level / 2:
            raise blocks.BenchError(f"comparator_dynamics: the recovery at {step * 1e9:.2f} ns does not end small")
        deep.append((crossed - step) / math.log((level + settled) / settled))
    if not 0.1 < clip < vdd:
        raise blocks.BenchError(f"comparator_dynamics: preamp_clip_v = {clip:.4g} lies outside 0.1 to {vdd:g}")

    # small-signal step
    step, _, edge, sign = steps[2]
    initial, final = at(amp, step - margin), at(amp, edge)
    if (final - initial) * sign <= 0 or max(abs(initial), abs(final)) > clip / 2:
        raise blocks.BenchError("comparator_dynamics: the last step is not a small-signal step")
    found = measure.crossings(time, amp * sign, (initial + 0.9 * (final - initial)) * sign, rising=True)
    found = found[(found > step) & (found < edge)]
    if not len(found):
        raise blocks.BenchError(f"comparator_dynamics: amp does not settle after the step at {step * 1e9:.2f} ns")
    tau = (found[0] - step) / math.log(10)

    values = {"preamp_gain": gain, "preamp_clip_v": clip, "preamp_slew_v_s": slew, "preamp_tau_s": tau,
              "preamp_tau_deep_s": max(deep), "comparator_eq_end_s": eq_end, "comparator_decision_s": decision}
    ranges = {"preamp_slew_v_s": (1e7, 1e11), "preamp_tau_s": (0.1e-9, 30e-9), "preamp_tau_deep_s": (0.1e-9, 30e-9),
              "comparator_eq_end_s": (1e-9, 20e-9), "comparator_decision_s": (0.1e-9, 20e-9)}
    for name, (low, high) in ranges.items():
        if not low < values[name] < high:
            raise blocks.BenchError(f"comparator_dynamics: {name} = {values[name]:.4g} lies outside {low:g} to {high:g}")
    return values


def dynamics_clock(columns, half):
    """The clk pin's rising edge at each evaluation, the end of each equalisation pulse, and the longest time from
    the clk pin's falling edge to the end of its pulse."""
    time = columns["time"]
    rises = measure.crossings(time, columns["clkd"], half, rising=True)
    falls = measure.crossings(time, columns["clkd"], half, rising=False)
    starts = measure.crossings(time, columns["clkc"], half, rising=True)
    ends = measure.crossings(time, columns["clkc"], half, rising=False)
    pulses = measure.crossings(time, columns["eq"], half, rising=False)
    if len(starts) != len(DYNAMICS_SIGNS) or len(ends) != len(DYNAMICS_SIGNS):
        raise blocks.BenchError(f"comparator_dynamics: {len(starts)} evaluations and {len(ends)} ends, "
                                f"expected {len(DYNAMICS_SIGNS)}")
    edges, pulse_ends, eq_end = [], [], 0.0
    for start, end in zip(starts, ends):
        rise = rises[(rises <= start) & (rises > start - 3e-9)]
        fall = falls[(falls <= end) & (falls > end - 3e-9)]
        pulse = pulses[pulses > end]
        if not len(rise) or not len(fall) or not len(pulse):
            raise blocks.BenchError(f"comparator_dynamics: the evaluation at {start * 1e9:.2f} ns lacks a clk edge or "
                                    "its equalisation pulse")
        edges.append(rise[-1])
        pulse_ends.append(pulse[0])
        eq_end = max(eq_end, pulse[0] - fall[-1])
    return edges, pulse_ends, eq_end


def dynamics_decisions(columns, half, edges):
    """Longest delay from the clk pin's rising edge to cmp crossing half supply, over the evaluations after the
    first. Each must toggle cmp the way its residue's sign asks, stay there and be within a tenth of the supply of
    the rail when clk falls."""
    time, cmp = columns["time"], columns["cmp"]
    falls = measure.crossings(time, columns["clkd"], half, rising=False)
    longest = 0.0
    for edge, sign in zip(edges[1:], DYNAMICS_SIGNS[1:]):
        fall = falls[falls > edge][:1]
        cross = measure.crossings(time, cmp, half, rising=sign > 0)
        cross = cross[cross > edge][:1]
        back = measure.crossings(time, cmp, half, rising=sign < 0)
        if not len(fall) or not len(cross) or cross[0] > fall[0] or np.any((back > cross[0]) & (back < fall[0])):
            raise blocks.BenchError(f"comparator_dynamics: no settled decision after {edge * 1e9:.2f} ns")
        level = measure.value_at(time, cmp, fall[0]) / (2 * half)
        if (level < 0.9 if sign > 0 else level > 0.1):
            raise blocks.BenchError(f"comparator_dynamics: cmp at {level:.2f} of the supply when clk falls")
        longest = max(longest, cross[0] - edge)
    return longest


RUNS = [("dac_groups", dac_groups), ("comparator_offset", comparator), ("comparator_noise", comparator_noise),
        ("switch", switch), ("switch_hold", switch_hold), ("driver", driver), ("comparator_dynamics", comparator_dynamics),
        ("vcm", vcm)]


def block_runs(setting):
    """Every block run's results in one dict, and each run's CPU seconds. A run sees what the runs before it found."""
    values, times = {}, {}
    for name, run in RUNS:
        found, seconds = run(setting, values)
        values.update(found)
        times[name] = seconds
    return values, times


def sequencer_delay(path=None):
    """The routed sequencer's clock-to-output delay in seconds, from the parameter line that the flow writes."""
    path = DELAY_FILE if path is None else path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise blocks.BenchError(f"no routed sequencer delay ({error}); make flow writes it") from None
    found = re.findall(r"^\.param\s+sequencer_delay\s*=\s*([0-9.eE+-]+)n\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise blocks.BenchError(f"{path}: {len(found)} lines '.param sequencer_delay = N n', expected one")
    delay = float(found[0]) * 1e-9
    if not 0 < delay < TCLK / 2:
        raise blocks.BenchError(f"{path}: sequencer delay {delay * 1e9} ns is out of range")
    return delay


def parameters(values, setting, delay_file=None):
    """The model's parameter file entries, in the file's order."""
    fixed = {"vdd": setting.vdd, "vref": setting.vref, "temp_c": setting.temp, "source_ohm": SOURCE_OHM,
             "sequencer_delay_s": sequencer_delay(delay_file)}
    found = {}
    try:
        for name in model.NAMES:
            if name in fixed:
                found[name] = fixed[name]
            elif name in ("cap_p_top", "cap_n_top"):
                side = name[4]
                found[name] = (values[f"array_{side}_top"] + values["switch_off"] + values[f"comparator_cin_{side}"]
                               + TOP_WIRE_F)
            else:
                found[name] = values[name]
    except KeyError as error:
        raise blocks.BenchError(f"no block run gave {error.args[0]}") from None
    return found


def write_parameters(path, values, setting):
    sample = "no mismatch" if setting.seed is None else f"mismatch sample {setting.seed}"
    lines = [
        f"# block runs at {setting.corner}, {sample}: extracted dac_array, schematics of the other blocks",
        "# cap_*_top: array top plate to avss, switch output side when off, comparator input, 4 fF estimated wire",
        "# comparator_noise_v: an estimate from .noise, with the auto-zero sample",
        "# driver_*: half of one array moved by its drivers, the top plate fitted as a delayed step and a decaying tail",
        "# preamp_*, comparator_eq_end_s and comparator_decision_s: comparator dynamics run, clock at the sequencer's clk pin",
        "# switch_held_error_*, switch_aperture_s: sampling switch on the side's capacitance, aperture from the smp port",
        "# sequencer_delay_s: routed sequencer at the slow corner, every corner, as in the transistor decks",
    ]
    for name, value in parameters(values, setting).items():
        if not math.isfinite(value):
            raise blocks.BenchError(f"parameter {name} is not a number")
        lines.append(f"{name} = {value:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def block_figures(values, setting):
    """Block figures in the units that the bench prints. A group's error in units is its error in LSB."""
    worst_group = 0.0
    for side in SIDES:
        total = sum(values[f"cap_{side}_{group}"] for group in GROUPS)
        for group, weight in zip(GROUPS, [64, 32, 16, 8, 4, 2, 1, 1] * 2):
            error = values[f"cap_{side}_{group}"] / (total / 256) - weight
            worst_group = max(worst_group, abs(error))
    ron = [values[f"switch_ron_{index}"] for index in range(SWITCH_POINTS)]
    held = [values[f"switch_held_error_{index}"] for index in range(SWITCH_POINTS)]
    return {
        "comparator_offset_mv": values["comparator_offset_v"] * 1e3,
        "comparator_noise_uv": values["comparator_noise_v"] * 1e6,
        "comparator_cin_p_ff": values["comparator_cin_p"] * 1e15,
        "comparator_cin_n_ff": values["comparator_cin_n"] * 1e15,
        "top_parasitic_p_ff": values["array_p_top"] * 1e15,
        "top_parasitic_n_ff": values["array_n_top"] * 1e15,
        "worst_group_error_lsb": worst_group,
        "switch_ron_max_ohm": max(ron),
        "switch_off_ff": values["switch_off"] * 1e15,
        "switch_held_error_max_uv": max(abs(error) for error in held) * 1e6,
        "switch_held_error_odd_uv": (held[-1] - held[0]) / 2 * 1e6,
        "switch_aperture_ns": values["switch_aperture_s"] * 1e9,
        "switch_t_eff_ns": values["switch_t_eff_s"] * 1e9,
        "switch_lag_ns": values["switch_lag_s"] * 1e9,
        "switch_side_pf": values["switch_side_f"] * 1e12,
        "switch_ron_mid_ohm": values["switch_ron_mid"],
        **{f"driver_{kind}_{move}_ns": values[f"driver_{kind}_{move}_s"] * 1e9
           for move in model.MOVES for kind in ("tau", "delay")},
        **{f"driver_tail_{move}": values[f"driver_tail_{move}"] for move in model.MOVES},
        "vcm_error_mv": (values["vcm_v"] - setting.vref / 2) * 1e3,
        "vcm_tau_ns": values["vcm_tau_s"] * 1e9,
        "vcm_overshoot_pct": values["vcm_overshoot"] * 100,
        "preamp_gain": values["preamp_gain"],
        "preamp_tau_ns": values["preamp_tau_s"] * 1e9,
        "preamp_tau_deep_ns": values["preamp_tau_deep_s"] * 1e9,
        "preamp_slew_v_ns": values["preamp_slew_v_s"] * 1e-9,
        "preamp_clip_mv": values["preamp_clip_v"] * 1e3,
        "comparator_eq_end_ns": values["comparator_eq_end_s"] * 1e9,
        "comparator_decision_ns": values["comparator_decision_s"] * 1e9,
    }


def model_codes(path, inputs, setting):
    """The model's codes for the given differential inputs, one conversion each after a power-down release."""
    found = model.run_dc(model.read_parameters(path), inputs, setting.folder, 1 if setting.seed is None else setting.seed)
    return [int(code) for code in found]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters-only", action="store_true", help="run the blocks and write the parameter file only")
    options = parser.parse_args(arguments)
    setting = blocks.Setting()

    values, times = block_runs(setting)
    for name, seconds in times.items():
        print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)
    for name, value in block_figures(values, setting).items():
        print(f"{name} = {value:.6g}")
    print("comparator_noise_uv is an estimate from .noise")
    path = write_parameters(setting.folder / "parameters.txt", values, setting)
    if options.parameters_only:
        return

    # The dac_array configuration holds the capacitors' mismatch to its own row, so the ramp for DNL and INL
    # runs at the nominal sample only.
    seed = 1 if setting.seed is None else setting.seed
    ramp = [] if setting.seed is None else ["--ramp-samples", "0"]
    model.main(["--parameters", str(path), "--folder", str(setting.folder / "model"), "--seed", str(seed), *ramp])


if __name__ == "__main__":
    try:
        main()
    except ERRORS as error:
        sys.exit(f"model bench: {error}")
