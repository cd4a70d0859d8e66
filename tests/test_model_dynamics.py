import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from guasar import model, spectrum
from guasar.model import CONVERSION_S


NOMINAL = Path(__file__).resolve().parents[1] / "tests/cases/model_parameters_nominal.txt"
PERIOD_S = CONVERSION_S / 16
HIGH_S = 0.55 * PERIOD_S
SAMPLES = 512
CYCLES = 251
FREQUENCY_HZ = CYCLES / (SAMPLES * CONVERSION_S)
AMPLITUDE_V = 1.2 * 10 ** (-0.5 / 20)
PHASE_RAD = 0.4


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")


def parameters(**changes):
    found = model.read_parameters(NOMINAL)
    found.update(changes)
    return found


def drivers(delay, tau):
    """Every move of the bottom plates with one delay and time constant."""
    return {f"driver_{kind}_{move}_s": value for move in model.MOVES
            for kind, value in (("delay", delay), ("tau", tau))}


def tone(values, folder, noise, samples=SAMPLES, cycles=CYCLES, amplitude_v=AMPLITUDE_V):
    frequency = cycles / (samples * CONVERSION_S)
    return model.run_tone(values, samples, amplitude_v, frequency, PHASE_RAD, folder, release_s=313e-9,
                          clock_rise_s=0.0, clock_high_s=HIGH_S, seed=7, noise=noise)


def sndr(found, cycles=CYCLES):
    spectrum.check_unclipped(found.codes)
    return spectrum.analyse(found.codes, cycles).sndr_db


def held_lsb(values, found):
    """The differential input that the plates hold: the sine through the tracking pole of source, switch and side."""
    total = values["cap_p_top"] + sum(values[name] for name in model.GROUPS if name.startswith("cap_p_"))
    rc = (values["source_ohm"] + values["switch_ron_0"]) * total
    omega = 2 * math.pi * FREQUENCY_HZ
    held = AMPLITUDE_V / math.hypot(1, omega * rc) * np.sin(omega * found.holds_ns * 1e-9 + PHASE_RAD
                                                           - math.atan(omega * rc))
    return held / (2 * values["vref"] / 1024), (total - values["cap_p_top"]) / total


def sar_with_memory(inputs_lsb, gain, memory):
    """Codes of a binary search whose decision k > 1 sees its residue plus memory times the residue before it."""
    codes = []
    for value in inputs_lsb:
        threshold, before = 0.0, None
        for step in range(1, 11):
            residue = value - gain * threshold
            seen = residue if before is None else residue + memory * before
            decided = seen > 0
            before = residue
            if step < 10:
                threshold += (1 if decided else -1) * 2 ** (9 - step)
        codes.append(int(512 + threshold - (0 if decided else 1)))
    return np.array(codes)


# the preamplifier

def test_short_time_constant_matches_the_memoryless_comparator(tmp_path):
    memoryless = tone(parameters(preamp_tau_s=0.0), tmp_path / "memoryless", noise=True)
    fast = tone(parameters(preamp_tau_s=0.05e-9), tmp_path / "fast", noise=True)
    assert np.count_nonzero(memoryless.codes != fast.codes) <= 2
    assert abs(sndr(memoryless) - sndr(fast)) < 0.05


def test_move_after_the_pulse_costs_what_the_pole_predicts(tmp_path):
    # The select changes 3.8 ns after the falling edge and the plates jump 3.32 ns later, 2.12 ns after the
    # pulse ends. The preamplifier, reset to zero by the pulse, then carries the old residue at the next edge
    # in the ratio memory to the new one.
    tau, eq_end, move, low = 10e-9, 5e-9, 7.12e-9, 28.125e-9
    values = parameters(preamp_tau_s=tau, preamp_clip_v=100.0, preamp_slew_v_s=1e15, comparator_eq_end_s=eq_end,
                        **drivers(3.32e-9, 0.01e-9))
    first, second = move - eq_end, low - move
    memory = (1 - math.exp(-first / tau)) * math.exp(-second / tau) / (1 - math.exp(-second / tau))
    found = tone(values, tmp_path, noise=False)
    inputs, gain = held_lsb(values, found)
    expected = sar_with_memory(inputs, gain, memory)
    ideal = sar_with_memory(inputs, gain, 0.0)
    assert spectrum.analyse(ideal, CYCLES).sndr_db - spectrum.analyse(expected, CYCLES).sndr_db > 3
    assert np.count_nonzero(found.codes != expected) <= 3
    assert abs(sndr(found) - spectrum.analyse(expected, CYCLES).sndr_db) < 0.3


def test_move_inside_the_pulse_leaves_the_codes_alone(tmp_path):
    # the move ends 16 ns after the falling edge, inside a 20 ns pulse, so a slow preamplifier starts on the new residue
    slow = dict(comparator_eq_end_s=20e-9, preamp_tau_s=10e-9)
    memoryless = tone(parameters(comparator_eq_end_s=20e-9, preamp_tau_s=0.0), tmp_path / "memoryless", noise=False)
    found = tone(parameters(**slow), tmp_path / "slow", noise=False)
    assert np.array_equal(found.codes, memoryless.codes)
    late = tone(parameters(**slow, **drivers(18e-9, 1e-9)), tmp_path / "late", noise=False)
    assert sndr(late) < sndr(found) - 3


# the sampling switch

def test_cubic_held_error_gives_its_third_harmonic(tmp_path):
    # e(v) = c (v - vref/2)^3 on each side holds c x^3 / 4 of a differential x, so a tone of amplitude a gets a
    # third harmonic of c a^3 / 16
    coefficient, samples, cycles = 0.011, 1024, 509
    values = parameters()
    for k in range(9):
        level = values[f"switch_vin_{k}"] - values["vref"] / 2
        values[f"switch_held_error_{k}"] = coefficient * level ** 3
    found = tone(values, tmp_path, noise=False, samples=samples, cycles=cycles)
    result = spectrum.analyse(found.codes, cycles)
    third = (3 * cycles) % samples
    third = min(third, samples - third)
    measured = result.spectrum_dbfs[third] - result.signal_dbfs
    predicted = 20 * math.log10(coefficient * AMPLITUDE_V ** 2 / 16)
    assert abs(measured - predicted) < 1.0


# timing

def test_hold_follows_the_sequencer_delay_and_the_aperture(tmp_path):
    values = parameters(sequencer_delay_s=3.8e-9, switch_aperture_s=0.7e-9)
    found = tone(values, tmp_path, noise=False, samples=4)
    # sampling ends on a rising edge, so the hold is a whole number of periods after the clock's first edge
    after_edge = np.mod(found.holds_ns, PERIOD_S * 1e9)
    assert np.allclose(after_edge, 4.5, atol=0.002)
    assert np.allclose(np.diff(found.holds_ns), 1000.0, atol=0.002)
