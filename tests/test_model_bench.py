import math
import re
import sys
import types

import numpy as np
import pytest

from guasar import agreement, blocks, model_bench, settling
from guasar.measure import MeasureError

VDD = 1.8
VREF = 1.2

# every name of the model's parameter file
PARAMETER_NAMES = (["vdd", "vref", "temp_c"]
                   + [f"cap_{side}_{half}{index}" for side in "pn" for half in "hl" for index in range(1, 9)]
                   + ["cap_p_top", "cap_n_top"]
                   + [f"switch_vin_{index}" for index in range(9)] + [f"switch_ron_{index}" for index in range(9)]
                   + [f"switch_held_error_{index}" for index in range(9)]
                   + ["switch_aperture_s", "comparator_offset_v", "comparator_noise_v", "preamp_gain", "preamp_tau_s",
                      "preamp_clip_v", "preamp_slew_v_s", "comparator_eq_end_s", "comparator_decision_s"]
                   + [name for move in ("vref", "ground", "vcm_from_vref", "vcm_from_ground")
                      for name in (f"driver_tau_{move}_s", f"driver_delay_{move}_s", f"driver_tail_{move}")]
                   + ["sequencer_delay_s", "vcm_v", "source_ohm"])


@pytest.fixture(autouse=True)
def routed_delay(tmp_path, monkeypatch):
    path = tmp_path / "sequencer_delay.spice"
    path.write_text("* routed delay\n.param sequencer_delay = 3.8150n\n")
    monkeypatch.setattr(model_bench, "DELAY_FILE", path)
    return path


def step(time, edge, delay, tau, initial, final):
    moved = np.clip(time - edge - delay, 0, None)
    return final + (initial - final) * np.exp(-moved / tau)


@pytest.mark.parametrize("delay, tau, final, tolerance", [(2.2e-9, 1.6e-9, 1.2, 0.01), (0.8e-9, 3.2e-9, 0.0, 0.02)],
                         ids=["rising", "falling"])
def test_step_settling_finds_delay_and_tau(delay, tau, final, tolerance):
    time = np.arange(0, 100e-9, 0.01e-9)
    values = step(time, 20e-9, delay, tau, 0.6, final)
    found_delay, found_tau = settling.step_settling(time, values, 20e-9, 75e-9)
    assert found_delay == pytest.approx(delay, rel=tolerance)
    assert found_tau == pytest.approx(tau, rel=0.01)


def test_step_settling_fails_on_an_edge_after_the_move():
    time = np.arange(0, 100e-9, 0.01e-9)
    values = step(time, 20e-9, 2e-9, 1.6e-9, 0.6, 1.2)
    with pytest.raises(MeasureError):
        settling.step_settling(time, values, 60e-9, 99e-9)


def test_step_settling_fails_on_a_record_cut_before_the_tail():
    time = np.arange(0, 30e-9, 0.01e-9)
    values = step(time, 20e-9, 2e-9, 1.6e-9, 0.6, 1.2)
    with pytest.raises(MeasureError):
        settling.step_settling(time, values, 20e-9, 50e-9)


def driver_record(taus, delays=(1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9), tails=(1.0, 1.0, 1.0, 1.0)):
    """Selects as the driver deck gives them, with the top plate moving after each edge."""
    tclk = 62.5e-9
    time = np.arange(0, 375e-9, 0.02e-9)
    edges = [1.5 * tclk, 2.5 * tclk, 3.5 * tclk, 4.5 * tclk]
    levels = [0.6, 0.3, 0.6, 0.9, 0.6]
    r = np.where((time < edges[0]) | (time >= edges[1]), VDD, 0.0)
    g = np.where((time < edges[2]) | (time >= edges[3]), VDD, 0.0)
    top = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        after = time >= edge
        done = model_bench.move_shape(time[after] - edge, delays[index], tails[index], taus[index])
        top[after] = levels[index] + (levels[index + 1] - levels[index]) * done
    return {"time": time, "r": r, "g": g, "top": top, "high": top + 0.6, "low": top - 0.6}


def test_driver_moves_are_told_apart():
    found = model_bench.driver_moves(driver_record([1.5e-9, 2.1e-9, 1.7e-9, 1.65e-9]), VDD)
    for move, tau, delay in [("vcm_from_vref", 1.5e-9, 1.0e-9), ("vref", 2.1e-9, 1.1e-9),
                             ("vcm_from_ground", 1.7e-9, 1.2e-9), ("ground", 1.65e-9, 1.3e-9)]:
        assert found[f"driver_tau_{move}_s"] == pytest.approx(tau, rel=0.02)
        assert found[f"driver_delay_{move}_s"] == pytest.approx(delay, abs=0.02e-9)
        assert found[f"driver_tail_{move}"] == pytest.approx(1.0, abs=0.02)


def test_driver_overshoot_and_slow_tail():
    found = model_bench.driver_moves(driver_record([2.5e-9, 2.5e-9, 3e-9, 2e-9], tails=(-0.2, 0.25, 1.0, 0.5)), VDD)
    assert found["driver_tail_vcm_from_vref"] == pytest.approx(-0.2, abs=0.01)
    assert found["driver_tail_vref"] == pytest.approx(0.25, abs=0.01)
    assert found["driver_tail_ground"] == pytest.approx(0.5, abs=0.01)
    assert found["driver_tau_vcm_from_vref_s"] == pytest.approx(2.5e-9, rel=0.06)
    assert found["driver_tau_ground_s"] == pytest.approx(2e-9, rel=0.03)


def test_driver_move_that_is_no_step_and_tail_fails():
    record = driver_record([1.5e-9, 2.1e-9, 1.7e-9, 1.65e-9])
    ringing = (record["time"] > 95e-9) & (record["time"] < 150e-9)
    record["top"][ringing] += 0.1 * np.sin(2 * np.pi * record["time"][ringing] / 4e-9)
    with pytest.raises(blocks.BenchError):
        model_bench.driver_moves(record, VDD)


def test_driver_fails_on_a_missing_edge():
    record = driver_record([1.5e-9, 2.1e-9, 1.7e-9, 1.65e-9])
    record["g"][:] = 0.0
    with pytest.raises(blocks.BenchError):
        model_bench.driver_moves(record, VDD)


def vcm_record(tau, ring=0.0, end=2.3e-6, rest=0.6003):
    time = np.arange(0, end, 0.2e-9)
    kick = 300e-9
    start = kick + 0.5e-9
    moved = np.clip(time - start, 0, None)
    deviation = -0.01 * np.exp(-moved / tau) * np.cos(ring * moved)
    vcm = np.where(time < start, rest, rest + deviation)
    g = np.where(time < kick, VDD, 0.0)
    return {"time": time, "vcm": vcm, "g": g, "bottom": np.zeros_like(time), "vref": np.full_like(time, VREF)}


def test_vcm_recovery_of_a_single_pole():
    found = model_bench.vcm_recovery(vcm_record(50e-9), VDD)
    assert found["vcm_v"] == pytest.approx(0.6003, abs=1e-6)
    assert found["vcm_tau_s"] == pytest.approx(50e-9, rel=0.01)
    assert found["vcm_overshoot"] == pytest.approx(0.0, abs=1e-6)


def test_vcm_recovery_bounds_a_ringing_response():
    found = model_bench.vcm_recovery(vcm_record(50e-9, ring=2 * math.pi / 80e-9), VDD)
    assert found["vcm_tau_s"] == pytest.approx(50e-9, rel=0.05)
    assert 0.4 < found["vcm_overshoot"] < 0.6


def test_vcm_recovery_fails_on_a_record_cut_short():
    with pytest.raises(MeasureError):
        model_bench.vcm_recovery(vcm_record(50e-9, end=400e-9), VDD)


def test_vcm_recovery_fails_when_vcm_drifts_before_the_kick():
    record = vcm_record(50e-9)
    record["vcm"] = record["vcm"] + np.where(record["time"] < 300e-9, record["time"] * 1e3 * 1e-3 / 100e-9, 0.0)
    with pytest.raises(blocks.BenchError):
        model_bench.vcm_recovery(record, VDD)


def dynamics_record(gain=26.0, clip=0.93, slew=0.4e9, tau=4e-9, eq_end=(7.8e-9,) * 6, decisions=(3.4e-9,) * 6,
                    offset=0.3e-3, end=930e-9):
    """The dynamics deck's frame around a one-pole preamplifier of the given gain, clip, slew rate and time
    constant, reset while each equalisation pulse lasts."""
    tclk, duty, edge = 62.5e-9, 0.55, 0.1e-9
    time = np.arange(0, end, 0.02e-9)
    x, large = 2 * 2.34e-3, 256 * 2.34e-3

    def pwl(points):
        return np.interp(time, [when for when, _ in points], [value for _, value in points])

    def pulses(spans):
        points = [(0, 0.0)]
        for rise, fall in spans:
            points += [(rise - edge, 0.0), (rise + edge, VDD), (fall - edge, VDD), (fall + edge, 0.0)]
        return pwl(points + [(end, 0.0)])

    cycles = [6, 7, 8, 10, 12, 14]
    clkd = pulses([(n * tclk, (n + duty) * tclk) for n in range(15)])
    clkc = pulses([(n * tclk + 0.15e-9, (n + duty) * tclk + 0.15e-9) for n in cycles])
    eq = pulses([((n + duty) * tclk + 0.3e-9, (n + duty) * tclk + width) for n, width in zip(cycles, eq_end)])
    levels = [(5 * tclk + 5e-9, -x), ((6 + duty) * tclk + 3e-9, x), ((7 + duty) * tclk + 3e-9, -x),
              ((8 + duty) * tclk + 3e-9, -large), ((8 + duty) * tclk + 40e-9, x), ((10 + duty) * tclk + 3e-9, large),
              ((10 + duty) * tclk + 40e-9, -x), ((12 + duty) * tclk + 40e-9, x)]
    points, level = [(0, 0.0)], 0.0
    for when, value in levels:
        points += [(when, level), (when + edge, value)]
        level = value
    top = pwl(points + [(end, level)])

    amp = np.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, len(time)):
        if eq[index] > VDD / 2:
            continue
        target = gain * (top[index] - offset)
        change = (target - amp[index - 1]) * (1 - math.exp(-step / tau))
        change = min(slew * step, max(-slew * step, change))
        amp[index] = min(clip, max(-clip, amp[index - 1] + change))

    cmp = np.zeros_like(time)
    for n, delay in zip(cycles, decisions):
        when = n * tclk + delay
        after = time >= when - edge
        level = VDD if np.interp(n * tclk, time, amp) > 0 else 0.0
        ramp = np.clip((time[after] - when + edge) / (2 * edge), 0, 1)
        cmp[after] = cmp[after][0] + (level - cmp[after][0]) * ramp
    return {"time": time, "clkd": clkd, "clkc": clkc, "eq": eq, "amp_a": 0.5 + amp / 2, "amp_b": 0.5 - amp / 2,
            "topp": 0.6 + top / 2, "topn": 0.6 - top / 2, "cmp": cmp}


def test_preamp_dynamics_of_a_one_pole_preamplifier():
    found = model_bench.preamp_dynamics(dynamics_record(), VDD)
    assert found["preamp_gain"] == pytest.approx(26.0, rel=0.01)
    assert found["preamp_clip_v"] == pytest.approx(0.93, rel=0.001)
    assert found["preamp_slew_v_s"] == pytest.approx(0.4e9, rel=0.03)
    assert found["preamp_tau_s"] == pytest.approx(4e-9, rel=0.02)
    assert found["comparator_eq_end_s"] == pytest.approx(7.8e-9, abs=0.05e-9)
    assert found["comparator_decision_s"] == pytest.approx(3.4e-9, abs=0.05e-9)


@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_preamp_time_constant_is_the_small_step(tau):
    found = model_bench.preamp_dynamics(dynamics_record(tau=tau), VDD)
    assert found["preamp_tau_s"] == pytest.approx(tau, rel=0.02)


def test_preamp_deep_recovery_without_slew_is_the_one_pole_crossing():
    found = model_bench.preamp_dynamics(dynamics_record(slew=1e12), VDD)
    assert found["preamp_tau_deep_s"] == pytest.approx(4e-9, rel=0.02)


def test_preamp_dynamics_takes_the_longest_pulse_and_decision_in_either_order():
    for eq_end, decisions in [((9e-9,) + (7e-9,) * 5, (3e-9,) * 5 + (5e-9,)),
                              ((7e-9,) * 5 + (9e-9,), (3e-9, 5e-9) + (3e-9,) * 4)]:
        found = model_bench.preamp_dynamics(dynamics_record(eq_end=eq_end, decisions=decisions), VDD)
        assert found["comparator_eq_end_s"] == pytest.approx(9e-9, abs=0.05e-9)
        assert found["comparator_decision_s"] == pytest.approx(5e-9, abs=0.05e-9)


@pytest.mark.parametrize("first, second", [("amp_a", "amp_b"), ("topp", "topn")], ids=["amp", "top"])
def test_preamp_dynamics_fails_on_swapped_sides(first, second):
    record = dynamics_record()
    record[first], record[second] = record[second], record[first]
    with pytest.raises(blocks.BenchError):
        model_bench.preamp_dynamics(record, VDD)


def test_preamp_dynamics_fails_on_a_wrong_decision():
    record = dynamics_record()
    record["cmp"] = VDD - record["cmp"]
    with pytest.raises(blocks.BenchError):
        model_bench.preamp_dynamics(record, VDD)


def test_preamp_dynamics_fails_on_a_missing_column_or_a_short_record():
    record = dynamics_record()
    del record["eq"]
    with pytest.raises(MeasureError):
        model_bench.preamp_dynamics(record, VDD)
    with pytest.raises(blocks.BenchError):
        model_bench.preamp_dynamics(dynamics_record(end=880e-9), VDD)


def test_preamp_dynamics_fails_on_a_gain_out_of_range():
    with pytest.raises(blocks.BenchError):
        model_bench.preamp_dynamics(dynamics_record(gain=2.0, clip=0.2), VDD)


def test_figures_reads_numbers_and_skips_text():
    text = "Circuit: x\noffset_v = -1.25E-04\ncin_f = 1.8e-14\nbad = nan-ish\nlabel = text\n  vin3 = 0.45\n"
    found = blocks.figures(text)
    assert found == {"offset_v": -1.25e-4, "cin_f": 1.8e-14, "vin3": 0.45}


def test_require_fails_on_a_missing_or_garbled_figure():
    found = blocks.figures("offset_v = 1e-4\nnoise_v = nan\n")
    assert blocks.require(found, ["offset_v"], "deck") == [1e-4]
    with pytest.raises(blocks.BenchError):
        blocks.require(found, ["offset_v", "cin_f"], "deck")
    with pytest.raises(blocks.BenchError):
        blocks.require(found, ["noise_v"], "deck")


def test_setting_fails_outside_signoff(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.Setting({"SIGNOFF_DIR": str(tmp_path)})


def setting(tmp_path, seed="3"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Setting({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.7", "SIGNOFF_VREF": "1.2",
                           "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": seed})


def block_values():
    values = {f"cap_{side}_{half}{index}": weight * 133e-15 for side in "pn" for half in "hl"
              for index, weight in zip(range(1, 9), [64, 32, 16, 8, 4, 2, 1, 1])}
    values.update({"array_p_top": 24e-15, "array_n_top": 25e-15, "switch_off": 18e-15,
                   "comparator_cin_p": 19e-15, "comparator_cin_n": 20e-15})
    values.update({f"switch_vin_{index}": index * 0.15 for index in range(9)})
    values.update({f"switch_ron_{index}": 35 + index for index in range(9)})
    values.update({"comparator_offset_v": -2e-4, "comparator_noise_v": 2.7e-4, "vcm_v": 0.6003, "vcm_tau_s": 53e-9,
                   "vcm_overshoot": 0.13})
    values.update({f"driver_tau_{move}_s": tau for move, tau in
                   [("vref", 1.1e-9), ("ground", 2.1e-9), ("vcm_from_vref", 1.6e-9), ("vcm_from_ground", 1.55e-9)]})
    values.update({f"driver_delay_{move}_s": delay for move, delay in
                   [("vref", 1.2e-9), ("ground", 1.6e-9), ("vcm_from_vref", 2.2e-9), ("vcm_from_ground", 0.2e-9)]})
    values.update({f"driver_tail_{move}": tail for move, tail in
                   [("vref", -0.2), ("ground", 0.3), ("vcm_from_vref", 0.9), ("vcm_from_ground", -0.05)]})
    values.update({f"switch_held_error_{index}": (index - 4) * 1e-5 for index in range(9)})
    values.update({"switch_aperture_s": 0.6e-9, "preamp_gain": 30.0, "preamp_tau_s": 3e-9, "preamp_clip_v": 0.9,
                   "comparator_eq_end_s": 8e-9, "comparator_decision_s": 5e-9, "preamp_slew_v_s": 0.4e9,
                   "preamp_tau_deep_s": 4.7e-9})
    values.update({"switch_t_eff_s": -8e-9, "switch_lag_s": 8.6e-9, "switch_side_f": 36e-12, "switch_ron_mid": 38.7})
    return values


def read(path):
    entries = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split("=")
        assert name.strip() not in entries
        entries[name.strip()] = float(value)
    return entries


def test_parameter_file_holds_every_name_once(tmp_path):
    path = model_bench.write_parameters(tmp_path / "parameters.txt", block_values(), setting(tmp_path))
    entries = read(path)
    assert list(entries) == PARAMETER_NAMES
    assert entries["temp_c"] == -40
    assert entries["vdd"] == 1.7
    assert entries["cap_p_top"] == pytest.approx((24 + 18 + 19 + 4) * 1e-15)
    assert entries["cap_n_top"] == pytest.approx((25 + 18 + 20 + 4) * 1e-15)
    assert entries["comparator_offset_v"] == -2e-4
    assert entries["source_ohm"] == 200
    assert entries["sequencer_delay_s"] == pytest.approx(3.815e-9)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".param sequencer_delay = 3.8150\n",
                                  ".param sequencer_delay = 3.8150n\n.param sequencer_delay = 3.9n\n",
                                  ".param sequencer_delay = 40n\n", ".param sequencer_delay = x.1n\n"])
def test_routed_delay_must_be_one_plain_line(tmp_path, text):
    path = tmp_path / "delay.spice"
    path.write_text(text)
    with pytest.raises(blocks.BenchError):
        model_bench.sequencer_delay(path)


def test_routed_delay_file_must_exist(tmp_path):
    with pytest.raises(blocks.BenchError, match="make flow"):
        model_bench.sequencer_delay(tmp_path / "none.spice")


def test_parameter_file_fails_on_a_missing_block_value(tmp_path):
    values = block_values()
    del values["driver_delay_vref_s"]
    with pytest.raises(blocks.BenchError):
        model_bench.write_parameters(tmp_path / "parameters.txt", values, setting(tmp_path))


def test_parameter_file_fails_on_a_value_that_is_not_a_number(tmp_path):
    values = block_values()
    values["preamp_tau_s"] = float("nan")
    with pytest.raises(blocks.BenchError):
        model_bench.write_parameters(tmp_path / "parameters.txt", values, setting(tmp_path))


def test_largest_difference_in_either_order():
    assert agreement.largest_difference([25, 205, 410, 563, 767, 998], [25, 204, 410, 563, 767, 998]) == 1
    assert agreement.largest_difference([25, 204, 410, 563, 767, 998], [25, 205, 410, 566, 767, 998]) == 3
    assert agreement.largest_difference([25, 205, 410, 566, 767, 998], [25, 204, 410, 563, 767, 998]) == 3


def test_largest_difference_fails_on_a_missing_code():
    with pytest.raises(blocks.BenchError):
        agreement.largest_difference([25, 205, 410, 563, 767], [25, 205, 410, 563, 767, 998])


def test_top_level_defines_each_block_once(tmp_path):
    text = agreement.top_level(setting(tmp_path)).read_text()
    assert ".include" not in text.lower()
    assert "$ROOT" not in text
    assert str(blocks.ROOT / "build" / "cosim" / "sequencer.so") in text
    for name in ("guasar", "sequencer"):
        assert text.lower().count(f".subckt {name} ") == 1
    for name in ("dac_array", "comparator", "bootstrap_switch", "dac_driver", "vcm_buffer", "bias"):
        assert f".subckt {name} " not in text.lower()


def agreement_run(tmp_path, monkeypatch, capsys, model_codes):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_VREF": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "block_runs", lambda setting: (block_values(), {"dac_groups": 0.1}))
    monkeypatch.setattr(agreement, "transistor_codes", lambda setting: ([24, 205, 410, 563, 767, 998], 1.0))
    seen = {}

    def run_dc(parameters, inputs, folder, seed):
        seen.update(parameters=parameters, inputs=inputs, seed=seed)
        return model_codes

    fake = types.ModuleType("guasar.model")
    fake.NAMES = model_bench.model.NAMES
    fake.read_parameters = lambda path: read(path)
    fake.run_dc = run_dc
    monkeypatch.setattr(model_bench, "model", fake)
    agreement.main([])
    return blocks.figures(capsys.readouterr().out), seen


def test_agreement_prints_the_largest_code_difference(tmp_path, monkeypatch, capsys):
    found, seen = agreement_run(tmp_path, monkeypatch, capsys, [25, 205, 411, 563, 767, 998])
    assert found["max_diff_lsb"] == 1
    assert found["diff1_lsb"] == 1 and found["diff3_lsb"] == 1 and found["diff2_lsb"] == 0
    assert seen["seed"] == 1
    assert seen["inputs"][0] == pytest.approx(-486.5 * 2 * VREF / 1024)
    assert seen["inputs"][4] == pytest.approx(255.5 * 2 * VREF / 1024)
    assert list(seen["parameters"]) == PARAMETER_NAMES


def test_agreement_fails_when_the_model_gives_too_few_codes(tmp_path, monkeypatch, capsys):
    with pytest.raises(blocks.BenchError):
        agreement_run(tmp_path, monkeypatch, capsys, [25, 205, 411, 563, 767])


def test_deck_keeps_its_title_first_and_includes_the_corner(tmp_path):
    lines = blocks.write_deck(setting(tmp_path), "dac_groups").read_text().splitlines()
    assert lines[0].startswith("guasar model:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert sum(line.startswith(".include") for line in lines) == 2


def test_model_inputs_are_the_transistor_deck_inputs():
    text = (blocks.TEMPLATES / "adc_codes.sp").read_text()
    typed = [float(value) for value in re.findall(r"^\.param vd\d = \{(-?[0-9.]+)\*lsb\}", text, re.MULTILINE)]
    assert typed == agreement.INPUTS_LSB


HELD_ERRORS = [-680e-6, -705e-6, -720e-6, -740e-6, -760e-6, -785e-6, -810e-6, -845e-6, -890e-6]


def hold_record(aperture=0.63e-9, resistance=239.0, capacitance=36e-12, slopes=(1.885e6, -1.885e6),
                held_errors=HELD_ERRORS, swap_held=False):
    """The switch_hold deck's signals: eleven releases at the port, nine DC levels and two ramps, the plate
    tracking with a lag and holding one aperture after the port's edge, and a charge step after the last read."""
    lag = resistance * capacitance
    step = 0.05e-9
    time = np.arange(0, 4.62e-6, step)
    falls = [413e-9 + index * 412.5e-9 for index in range(11)]
    port = np.zeros_like(time)
    for fall in falls:
        edges = np.minimum(time - (fall - 313e-9), fall + 0.5e-9 - time) / 1e-9
        port = np.maximum(port, VDD * np.clip(edges, 0, 1))

    source, top, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    held = []
    for index, fall in enumerate(falls):
        inside = time >= (falls[index - 1] + 49.5e-9 if index else 0.0)
        if index < 9:
            level = index * VREF / 8
            source[inside] = level
            top[inside] = np.where(time[inside] < fall, level, level + held_errors[index])
            continue
        slope = slopes[index - 9]
        source[inside] = VREF / 2 + slope * np.clip(time[inside] - fall, -150e-9, 5e-9)
        tracking = VREF / 2 + slope * np.clip(time[inside] - fall - lag, -150e-9, 5e-9)
        held.append(VREF / 2 + slope * (aperture - lag) + held_errors[4])
        top[inside] = np.where(time[inside] < fall + aperture, tracking, held[-1])
        moving = inside & (time > fall - 150e-9 + lag) & (time < fall)
        current[moving] = capacitance * slope
    if swap_held:
        for index, fall in enumerate(falls[9:]):
            top[(time >= fall + aperture) & (time < fall + 49.5e-9)] = held[1 - index]

    inject = np.where((time > falls[-1] + 40.5e-9) & (time < falls[-1] + 49.5e-9), 200e-6, 0.0)
    top += np.cumsum(inject) * step / capacitance
    return {"time": time, "port": port, "source": source, "top": top, "current": current, "inject": inject}


def test_held_error_and_aperture_of_a_known_switch():
    found = model_bench.held_error_and_aperture(hold_record(), VDD, VREF)
    for index, error in enumerate(HELD_ERRORS):
        assert found[f"switch_held_error_{index}"] == pytest.approx(error, abs=0.1e-6)
    assert found["switch_side_f"] == pytest.approx(36e-12, rel=1e-3)
    assert found["switch_lag_s"] == pytest.approx(239 * 36e-12, rel=2e-3)
    assert found["switch_aperture_s"] == pytest.approx(0.63e-9, abs=20e-12)
    assert found["switch_ron_mid"] == pytest.approx(39.0, abs=0.5)


def test_aperture_is_the_same_with_the_falling_ramp_first():
    record = hold_record(aperture=1.4e-9, slopes=(-1.885e6, 1.885e6))
    found = model_bench.held_error_and_aperture(record, VDD, VREF)
    assert found["switch_aperture_s"] == pytest.approx(1.4e-9, abs=20e-12)
    assert found["switch_t_eff_s"] == pytest.approx(1.4e-9 - 239 * 36e-12, abs=20e-12)


def test_aperture_follows_the_lag_of_a_larger_capacitance():
    found = model_bench.held_error_and_aperture(hold_record(capacitance=72e-12), VDD, VREF)
    assert found["switch_lag_s"] == pytest.approx(239 * 72e-12, rel=2e-3)
    assert found["switch_aperture_s"] == pytest.approx(0.63e-9, abs=20e-12)


def test_held_values_of_the_ramps_swapped_fail():
    with pytest.raises(blocks.BenchError):
        model_bench.held_error_and_aperture(hold_record(swap_held=True), VDD, VREF)


def test_ramps_of_the_same_slope_fail():
    with pytest.raises(blocks.BenchError):
        model_bench.held_error_and_aperture(hold_record(slopes=(1.885e6, 1.885e6)), VDD, VREF)


def test_hold_record_without_a_column_fails():
    record = hold_record()
    del record["inject"]
    with pytest.raises(MeasureError):
        model_bench.held_error_and_aperture(record, VDD, VREF)


def test_hold_record_with_a_release_missing_fails():
    record = hold_record()
    record["port"][record["time"] > 4.3e-6] = 0.0
    with pytest.raises(blocks.BenchError):
        model_bench.held_error_and_aperture(record, VDD, VREF)


def test_held_plate_still_moving_fails():
    record = hold_record()
    time = record["time"]
    fall = 413e-9 + 3 * 412.5e-9
    moving = (time > fall + 20e-9) & (time < fall + 49.5e-9)
    record["top"][moving] += (time[moving] - fall - 20e-9) * 2e3
    with pytest.raises(blocks.BenchError):
        model_bench.held_error_and_aperture(record, VDD, VREF)


@pytest.mark.parametrize("first, last", [(-890e-6, 300e-6), (300e-6, -890e-6)])
def test_held_error_figures_take_the_largest_magnitude_in_either_order(first, last, tmp_path):
    values = block_values()
    errors = [first, 100e-6, -200e-6, 0, 50e-6, 0, 0, 0, last]
    values.update({f"switch_held_error_{index}": error for index, error in enumerate(errors)})
    values.update({"switch_aperture_s": 0.63e-9, "switch_t_eff_s": -7.96e-9, "switch_lag_s": 8.59e-9,
                   "switch_side_f": 36e-12, "switch_ron_mid": 38.7})
    found = model_bench.block_figures(values, setting(tmp_path))
    assert found["switch_held_error_max_uv"] == pytest.approx(890)
    assert found["switch_held_error_odd_uv"] == pytest.approx((last - first) / 2 * 1e6)
    assert found["switch_aperture_ns"] == pytest.approx(0.63)
    assert found["switch_side_pf"] == pytest.approx(36)


def test_hold_deck_uses_the_bench_source_and_wire():
    text = (blocks.TEMPLATES / "switch_hold.sp").read_text()
    assert re.search(r"^\.param source_ohm = (\S+)$", text, re.MULTILINE).group(1) == str(model_bench.SOURCE_OHM)
    assert re.search(r"^cwire top 0 (\S+)f$", text, re.MULTILINE).group(1) == f"{model_bench.TOP_WIRE_F * 1e15:g}"
