import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guasar import linearity, measure, model, record, spectrum

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests/cases/model_parameters_nominal.txt"
SAMPLES = 4096
CYCLES = 2047


def quantised_sine(amplitude_lsb, noise_lsb=0.0, samples=SAMPLES, cycles=CYCLES, seed=3):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    values = amplitude_lsb * np.sin(phase)
    if noise_lsb:
        values = values + np.random.default_rng(seed).normal(0.0, noise_lsb, samples)
    return np.clip(512 + np.floor(values), 0, 1023).astype(int)


def require_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")


# spectrum

def test_ideal_quantised_sine_gives_the_ideal_sndr():
    tone = spectrum.analyse(quantised_sine(511.0), CYCLES)
    assert abs(tone.sndr_db - 61.96) < 0.2
    assert abs(tone.enob_bits - 10.0) < 0.05
    assert abs(tone.signal_dbfs - 20 * math.log10(511 / 512)) < 0.01


def test_white_noise_of_known_power():
    amplitude, sigma = 500.0, 1.0
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    tone = spectrum.analyse(quantised_sine(amplitude, sigma), CYCLES)
    assert abs(tone.sndr_db - expected) < 0.3


def test_unquantised_tone_with_noise_and_a_spur():
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    noise = np.random.default_rng(5).normal(0.0, 0.5, SAMPLES)
    spur = 0.8 * np.sin(2 * np.pi * 301 * np.arange(SAMPLES) / SAMPLES)
    tone = spectrum.analyse(400 * np.sin(phase) + noise + spur, CYCLES)
    expected = 10 * math.log10(400 ** 2 / 2 / (0.25 + 0.8 ** 2 / 2))
    assert abs(tone.sndr_db - expected) < 0.3
    assert abs(tone.sfdr_db - 20 * math.log10(400 / 0.8)) < 0.5


@pytest.mark.parametrize("cycles", [2048, 2046, 0, 3000, 2047.5])
def test_incoherent_or_aliased_bins_are_rejected(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(quantised_sine(400.0), cycles)


def test_end_codes_count_as_clipping():
    codes = quantised_sine(400.0)
    spectrum.check_unclipped(codes)
    codes[10] = 1023
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_unclipped(codes)


def test_nyquist_bin_is_coprime():
    assert model.nyquist_cycles(4096) == 2047
    assert model.nyquist_cycles(16384) == 8191
    assert model.nyquist_cycles(1000) == 499


# records

def sine_record(path, codes=None):
    codes = quantised_sine(480.0) if codes is None else codes
    return record.write(path, "sine", codes, (codes - 511.5) * 2.4 / 1024, cycles=CYCLES, amplitude_v=1.125,
                        seed=1, noise=1)


def test_record_reads_back(tmp_path):
    codes = quantised_sine(480.0)
    found = record.read(sine_record(tmp_path / "sine.txt", codes), "sine")
    assert np.array_equal(found.codes, codes)
    assert found.header["cycles"] == CYCLES and found.header["samples"] == SAMPLES


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def swap_fields(line, first, second):
    fields = line.split()
    fields[first], fields[second] = fields[second], fields[first]
    return " ".join(fields)


def reverse_bits(line):
    fields = line.split()
    return " ".join(fields[:2] + fields[2:12][::-1] + fields[12:])


def data_lines(lines, change):
    return [change(line) if line[:1].isdigit() else line for line in lines]


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: data_lines(lines, lambda line: swap_fields(line, 0, 1)), id="index and code swapped"),
    pytest.param(lambda lines: data_lines(lines, lambda line: swap_fields(line, 1, 12)), id="code and input swapped"),
    pytest.param(lambda lines: [swap_fields(line, 0, 1) if line.startswith("index") else line for line in lines],
                 id="column names swapped"),
    pytest.param(lambda lines: data_lines(lines, reverse_bits), id="bit order reversed"),
    pytest.param(lambda lines: [reverse_bits(line) if line.startswith("index") else line for line in lines],
                 id="bit names reversed"),
    pytest.param(lambda lines: lines[:-1], id="no end line"),
    pytest.param(lambda lines: lines[:-200], id="truncated"),
    pytest.param(lambda lines: lines[:-2] + lines[-1:], id="one line short"),
    pytest.param(lambda lines: lines[:20] + [lines[20].rsplit(" ", 1)[0]] + lines[21:], id="cut field"),
    pytest.param(lambda lines: [line.replace("# cycles = 2047", "# cycles = 2O47") for line in lines],
                 id="garbled header"),
    pytest.param(lambda lines: [line for line in lines if not line.startswith("# cycles")], id="no tone bin"),
    pytest.param(lambda lines: lines[:1] + ["# samples = 4096"] + lines[1:], id="duplicate header"),
])
def test_damaged_records_fail(tmp_path, change):
    path = sine_record(tmp_path / "sine.txt")
    rewrite(path, change)
    with pytest.raises(record.RecordError):
        record.read(path, "sine")


def test_record_of_another_kind_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.read(sine_record(tmp_path / "sine.txt"), "ramp")


# parameters

def parameter_lines():
    return NOMINAL.read_text().splitlines()


def test_nominal_parameters_read():
    parameters = model.read_parameters(NOMINAL)
    assert set(parameters) == set(model.NAMES)
    assert parameters["cap_p_h1"] == pytest.approx(64 * 133e-15)


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: [line for line in lines if not line.startswith("cap_n_l3 ")], id="missing"),
    pytest.param(lambda lines: lines + ["driver_delay_vref_s = 0.5e-9"], id="duplicate"),
    pytest.param(lambda lines: [line.replace("= 275e-6", "= 275u") for line in lines], id="not a number"),
    pytest.param(lambda lines: [line.replace("vcm_v = 0.6", "vcm_v 0.6") for line in lines], id="no equals sign"),
    pytest.param(lambda lines: lines + ["cap_p_h9 = 1e-13"], id="unknown"),
    pytest.param(lambda lines: [line.replace("source_ohm = 200", "source_ohm = nan") for line in lines], id="nan"),
    pytest.param(lambda lines: [line.replace("cap_p_h2 = ", "cap_p_h2 = -") for line in lines], id="negative"),
    pytest.param(lambda lines: [line.replace("switch_vin_4 = 0.6000", "switch_vin_4 = 0.3") for line in lines],
                 id="switch table out of order"),
])
def test_bad_parameters_fail(tmp_path, change):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(change(parameter_lines())) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_cli_fails_on_bad_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(line for line in parameter_lines() if not line.startswith("vref ")) + "\n")
    result = subprocess.run([sys.executable, "-m", "guasar.model", "--parameters", str(path),
                             "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vref" in result.stderr
    assert "sndr_db" not in result.stdout


# linearity

def ramp_codes(per_code=16, transitions=None):
    """Codes of a noiseless ramp over an ideal or given set of transition levels (in LSB from -512)."""
    if transitions is None:
        transitions = np.arange(1, 1024) - 512.0
    levels = np.arange(-514.0, 514.0, 1.0 / per_code)
    return np.searchsorted(transitions, levels, side="right")


def test_ideal_ramp_has_no_dnl():
    found = linearity.code_density(ramp_codes())
    assert np.max(np.abs(found.dnl)) < 1e-9
    assert np.max(np.abs(found.inl)) < 1e-9


def test_missing_code_gives_dnl_minus_one():
    transitions = np.arange(1, 1024) - 512.0
    transitions[300] = transitions[299]
    found = linearity.code_density(ramp_codes(transitions=transitions))
    assert found.dnl[300 - 1] == -1.0
    assert linearity.worst(found.dnl) == -1.0


def test_wide_code_and_its_inl():
    transitions = np.arange(1, 1024) - 512.0
    transitions[600:] += 0.5
    found = linearity.code_density(ramp_codes(per_code=32, transitions=transitions))
    assert found.dnl[600 - 1] == pytest.approx(0.5, abs=0.06)
    assert abs(found.inl[-1]) < 0.05
    # the endpoint line tilts by the extra half LSB, so the worst INL sits just below the wide code
    assert linearity.worst(found.inl) == pytest.approx(-0.5 * 599 / 1022, abs=0.03)
    assert found.inl[599 - 1] == pytest.approx(-0.5 * 599 / 1022, abs=0.03)


def test_short_or_one_sided_ramps_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(ramp_codes(per_code=4))
    codes = ramp_codes()
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes[codes < 1023])


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert linearity.worst(values) == expected


# model

def test_six_dc_inputs_convert_to_ideal_codes(tmp_path):
    require_icarus()
    parameters = model.read_parameters(NOMINAL)
    lsb = 2 * parameters["vref"] / 1024
    inputs = [position * lsb for position in (-486.5, -306.5, -101.5, 51.5, 255.5, 486.5)]
    ideal = [measure.ideal_code(value, parameters["vref"]) for value in inputs]
    assert ideal == [25, 205, 410, 563, 767, 998]
    assert model.run_dc(parameters, inputs, tmp_path, seed=1) == ideal


def test_comparator_offset_moves_the_code(tmp_path):
    require_icarus()
    parameters = model.read_parameters(NOMINAL)
    lsb = 2 * parameters["vref"] / 1024
    parameters["comparator_offset_v"] = 2 * lsb
    assert model.run_dc(parameters, [51.5 * lsb, -101.5 * lsb], tmp_path, seed=1) == [561, 408]


def test_short_sine_is_near_ideal(tmp_path):
    require_icarus()
    parameters = model.read_parameters(NOMINAL)
    amplitude = parameters["vref"] * 10 ** (model.AMPLITUDE_DBFS / 20)
    found = record.read(model.run_sine(parameters, 256, 127, amplitude, tmp_path, seed=2), "sine")
    spectrum.check_unclipped(found.codes)
    assert spectrum.analyse(found.codes, 127).sndr_db > 60.0


def test_sndr_path_rejects_a_clipped_record(tmp_path, monkeypatch, capsys):
    require_icarus()
    monkeypatch.setattr(model, "AMPLITUDE_DBFS", 0.5)
    with pytest.raises(spectrum.SpectrumError, match="clips"):
        model.main(["--parameters", str(NOMINAL), "--folder", str(tmp_path), "--samples", "256"])
    assert "sndr_db" not in capsys.readouterr().out
