import math

import numpy as np
import pytest

from guasar import blocks, dynamic, measure

VDD = 1.8
VREF = 1.2
LSB = 2 * VREF / 1024
AMPLITUDE = VREF * 10 ** (-0.5 / 20)
PERIOD = 1e-6


def holds(first=dynamic.FIRST_HOLD_S, count=dynamic.CONVERSIONS):
    return first + PERIOD * np.arange(count)


# tone and phases

@pytest.mark.parametrize("centre, folded", [(0.0, [16.875, 5.625, -5.625, -16.875]),
                                            (90.0, [106.875, 95.625, 84.375, 73.125])], ids=["zero", "crest"])
def test_phase_puts_the_conversions_around_the_centre(centre, folded):
    phase = dynamic.tone_phase(centre, conversions=4)
    values = dynamic.tone(1.0, dynamic.FREQUENCY_HZ, phase, holds(count=4))
    expected = [(-1) ** index * math.sin(math.radians(angle)) for index, angle in enumerate(folded)]
    assert values == pytest.approx(expected, abs=1e-9)


def test_conversions_reach_from_the_zero_crossings_towards_the_crests():
    values = np.concatenate([dynamic.tone(1.0, dynamic.FREQUENCY_HZ, dynamic.segment_phase(segment), holds())
                             for segment in dynamic.SEGMENTS])
    folded = sorted(math.degrees(math.asin(abs(value))) for value in values)
    assert folded == pytest.approx([5.625, 16.875, 28.125, 39.375, 50.625, 61.875], abs=1e-6)


def test_segments_convert_the_samples_of_one_run_of_six():
    whole = dynamic.tone(1.0, dynamic.FREQUENCY_HZ, dynamic.tone_phase(dynamic.CENTRE_DEG),
                         holds(count=dynamic.TOTAL_CONVERSIONS))
    for segment in dynamic.SEGMENTS:
        part = dynamic.tone(1.0, dynamic.FREQUENCY_HZ, dynamic.segment_phase(segment), holds())
        start = (segment - 1) * dynamic.CONVERSIONS
        assert part == pytest.approx(whole[start:start + dynamic.CONVERSIONS], abs=1e-9)


@pytest.mark.parametrize("text, segment", [("1", 1), ("2.0", 2)])
def test_segment_from_the_environment(text, segment):
    assert dynamic.segment_number(text) == segment


@pytest.mark.parametrize("text", [None, "", "3", "0", "1.5", "one"])
def test_a_missing_or_unknown_segment_fails(text):
    with pytest.raises(blocks.BenchError):
        dynamic.segment_number(text)


def test_slope_at_the_crossings_and_the_crest():
    frequency = 500e3
    times = np.array([0.0, 1e-6, 0.5e-6])
    slopes = dynamic.slope_lsb_ns(1.2, frequency, 0.0, times, LSB)
    steepest = 1.2 * 2 * math.pi * frequency / LSB * 1e-9
    assert steepest == pytest.approx(1.6085, abs=1e-4)
    assert slopes == pytest.approx([steepest, -steepest, 0.0], abs=1e-9)


def test_slope_of_the_chosen_tone_at_a_zero_crossing():
    assert dynamic.slope_lsb_ns(AMPLITUDE, dynamic.FREQUENCY_HZ, 0.0, 0.0, LSB) == pytest.approx(1.4236, abs=1e-4)


# alignment

def test_alignment_returns_each_offset():
    transistors = holds(count=6)
    shifts = [0.4e-9, -0.3e-9, 1.1e-9, 0.0, -1.9e-9, 4.2e-9]
    offsets = dynamic.check_alignment(transistors + shifts, transistors)
    assert offsets == pytest.approx(shifts, abs=1e-15)


@pytest.mark.parametrize("shift", [dynamic.TCLK, -dynamic.TCLK, dynamic.CONVERSION_S, 6e-9, -6e-9])
@pytest.mark.parametrize("where", [0, 5])
def test_alignment_fails_when_one_conversion_is_off(shift, where):
    transistors = holds(count=6)
    model = transistors + 0.5e-9
    model[where] = transistors[where] + shift
    with pytest.raises(blocks.BenchError, match=f"conversion {where + 1}"):
        dynamic.check_alignment(model, transistors)


def test_alignment_fails_on_a_missing_hold():
    with pytest.raises(blocks.BenchError):
        dynamic.check_alignment(holds(count=2), holds())
    with pytest.raises(blocks.BenchError):
        dynamic.check_alignment([], [])


# codes

def test_code_differences_in_order():
    assert dynamic.compare_codes([512, 600, 30, 990], [513, 600, 32, 989]) == [1, 0, 2, 1]
    assert max(dynamic.compare_codes([30, 512], [33, 513])) == 3
    assert max(dynamic.compare_codes([512, 30], [513, 33])) == 3


@pytest.mark.parametrize("transistors, model", [([0, 500], [1, 500]), ([500, 1023], [500, 1022]),
                                                ([1, 500], [0, 500]), ([500, 1022], [500, 1023])])
def test_a_clipped_code_on_either_side_fails(transistors, model):
    with pytest.raises(blocks.BenchError, match="clipped"):
        dynamic.compare_codes(transistors, model)


def test_unequal_code_counts_fail():
    with pytest.raises(blocks.BenchError):
        dynamic.compare_codes([500, 501], [500])
    with pytest.raises(blocks.BenchError):
        dynamic.compare_codes([], [])


# model input against the tone

def test_model_inputs_on_the_tone_pass_and_late_ones_fail():
    phase = dynamic.tone_phase(0.0)
    times = holds()
    inputs = dynamic.tone(AMPLITUDE, dynamic.FREQUENCY_HZ, phase, times)
    dynamic.check_inputs(inputs, AMPLITUDE, phase, times, LSB)
    with pytest.raises(blocks.BenchError):
        dynamic.check_inputs(inputs, AMPLITUDE, phase, times + 0.1e-9, LSB)
    with pytest.raises(blocks.BenchError):
        dynamic.check_inputs(-inputs, AMPLITUDE, phase, times, LSB)
    with pytest.raises(blocks.BenchError):
        dynamic.check_inputs([], AMPLITUDE, phase, [], LSB)


# transistor deck's output

CODES = [300, 700, 513, 12, 988, 40]


def deck_columns(codes=CODES, step=0.5e-9):
    """Waveforms as the deck writes them: sampling ends 816.5 ns after the start of each microsecond and
    each code is valid 1.5 us after the start of its own."""
    time = np.arange(0, 7.6e-6, step)
    columns = {"time": time, "pd": np.where(time < 110e-9, VDD, 0.0), "vrefs": np.full(time.shape, VREF)}
    phase = (time % PERIOD)
    columns["smp"] = np.where((time > 0.5e-6) & (phase > 504e-9) & (phase < 816.5e-9), VDD, 0.0)
    columns["dvalid"] = np.where((time > 1.4e-6) & (phase > 504e-9) & (phase < 566e-9), VDD, 0.0)
    bits = np.zeros((10, len(time)))
    for index, code in enumerate(codes):
        start = 1.504e-6 + index * PERIOD
        for bit in range(10):
            bits[bit, time >= start - 5e-9] = VDD * ((code >> bit) & 1)
    for bit in range(10):
        columns[f"dout{bit}"] = bits[bit]
    columns["sinp"] = np.full(time.shape, VREF / 2)
    columns["sinn"] = np.full(time.shape, VREF / 2)
    return columns


DECK_TEXT = """sequencer_delay_ns = 3.815
release_ns = 111.4375
clock_rise_ns = 125.3
clock_high_ns = 34.2
hold1_ns = 816.5
hold2_ns = 1816.5
hold3_ns = 2816.5
hold4_ns = 3816.5
hold5_ns = 4816.5
hold6_ns = 5816.5
"""


@pytest.mark.parametrize("count", [3, 6])
def test_deck_output_read(count):
    run = dynamic.read_run(DECK_TEXT, deck_columns(), VDD, count=count)
    assert run["codes"] == CODES[:count]
    assert run["release_s"] == pytest.approx(111.4375e-9)
    assert run["clock_rise_s"] == pytest.approx(125.3e-9)
    assert run["clock_high_s"] == pytest.approx(34.2e-9)
    assert run["holds_s"] == pytest.approx(holds(816.5e-9, count), abs=1e-15)


@pytest.mark.parametrize("name", ["release_ns", "clock_rise_ns", "hold3_ns"])
def test_deck_output_without_a_figure_fails(name):
    text = "\n".join(line for line in DECK_TEXT.splitlines() if not line.startswith(name))
    with pytest.raises(blocks.BenchError, match=name):
        dynamic.read_run(text, deck_columns(), VDD)


def test_deck_output_with_a_conversion_missing_fails():
    columns = deck_columns()
    cut = columns["time"] < 3.4e-6
    with pytest.raises(blocks.BenchError, match="2 conversions"):
        dynamic.read_run(DECK_TEXT, {name: values[cut] for name, values in columns.items()}, VDD)


def test_deck_output_with_a_bit_between_the_rails_fails():
    columns = deck_columns()
    columns["dout4"] = np.full(columns["time"].shape, VDD / 2)
    with pytest.raises(measure.MeasureError):
        dynamic.read_run(DECK_TEXT, columns, VDD)


# shift of the tone away from the model's code edges

def test_shift_grid_is_even_and_centred():
    grid = dynamic.shift_grid(0.05e-9, 0.2e-9)
    assert grid == pytest.approx([-0.2e-9, -0.15e-9, -0.1e-9, -0.05e-9, 0.0, 0.05e-9, 0.1e-9, 0.15e-9, 0.2e-9],
                                 abs=1e-18)


def edge_codes(grid, edges_s, low=500):
    """Codes of samples whose code rises by one at each of their edges, the tone shifted over grid."""
    return [[low + sum(shift > edge for edge in edges) for edges in edges_s] for shift in grid]


def test_the_shift_halfway_between_edges_wins():
    grid = dynamic.shift_grid(0.05e-9, 1.0e-9)
    # sample 1 has edges at -0.325 and +0.475 ns, sample 2 one at +0.925 ns
    codes = edge_codes(grid, [[-0.325e-9, 0.475e-9], [0.925e-9]])
    shift, margin = dynamic.choose_shift(grid, codes, [1.0, 1.0], limit_s=0.5e-9)
    # 0.05 and 0.1 ns tie, each 0.375 ns from an edge of sample 1, and the smaller shift wins
    assert shift == pytest.approx(0.05e-9, abs=1e-15)
    assert margin == pytest.approx(0.375, abs=1e-9)


def test_margin_counts_each_sample_at_its_own_slope():
    grid = dynamic.shift_grid(0.05e-9, 1.0e-9)
    codes = edge_codes(grid, [[0.025e-9], [-0.975e-9]])
    shift, margin = dynamic.choose_shift(grid, codes, [0.5, -2.0], limit_s=1.0e-9)
    # sample 1 wants to be far from +0.025 ns and sample 2 from -0.975 ns at four times the slope
    assert shift == pytest.approx(1.0e-9, abs=1e-15)
    assert margin == pytest.approx(min(0.5 * 0.975, 2.0 * 1.975), abs=1e-9)


def test_a_sample_without_an_edge_is_bounded_by_the_grid():
    grid = dynamic.shift_grid(0.05e-9, 1.0e-9)
    codes = edge_codes(grid, [[]])
    shift, margin = dynamic.choose_shift(grid, codes, [1.4], limit_s=0.5e-9)
    assert shift == 0.0
    assert margin == pytest.approx(1.4 * 1.025, abs=1e-9)


def test_the_limit_keeps_a_better_shift_out():
    grid = dynamic.shift_grid(0.05e-9, 1.5e-9)
    codes = edge_codes(grid, [[-0.8e-9, 0.225e-9]])
    shift, margin = dynamic.choose_shift(grid, codes, [1.0], limit_s=0.5e-9)
    # beyond the limit, +1.5 ns would lie 1.275 ns from the edge at +0.225 ns
    assert shift == pytest.approx(-0.25e-9, abs=1e-15)
    assert margin == pytest.approx(0.475, abs=1e-9)


def test_shift_search_rejects_a_bad_grid_or_table():
    grid = dynamic.shift_grid(0.05e-9, 0.5e-9)
    with pytest.raises(blocks.BenchError):
        dynamic.choose_shift(grid, [[500]] * (len(grid) - 1), [1.0])
    with pytest.raises(blocks.BenchError):
        dynamic.choose_shift(grid[::-1], [[500]] * len(grid), [1.0])
    with pytest.raises(blocks.BenchError):
        dynamic.choose_shift(grid, [[]] * len(grid), [])


# clock run

CLOCK_TEXT = """release_ns = 111.4375
clock_rise_ns = 125.3
clock_high_ns = 34.2
"""


def test_clock_run_read_and_compared():
    clock = dynamic.read_clock(CLOCK_TEXT)
    assert clock["clock_rise_s"] == pytest.approx(125.3e-9)
    run = dynamic.read_run(DECK_TEXT, deck_columns(), VDD)
    dynamic.check_clock(clock, run)
    dynamic.check_clock(clock, dict(run, clock_rise_s=run["clock_rise_s"] + 1e-12))
    moved = dict(run, clock_rise_s=run["clock_rise_s"] + 15e-12)
    with pytest.raises(blocks.BenchError, match="clock_rise"):
        dynamic.check_clock(clock, moved)


def test_clock_run_without_a_figure_fails():
    with pytest.raises(blocks.BenchError, match="clock_high_ns"):
        dynamic.read_clock("release_ns = 111.4\nclock_rise_ns = 125.3\n")
