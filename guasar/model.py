"""Runner of the real-number SystemVerilog model: parameters, compilation, runs and figures."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from guasar import linearity, record, spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/model/model_source.sv", ROOT / "rtl/sequencer.sv",
           ROOT / "rtl/model/guasar_model.sv", ROOT / "rtl/model/guasar_model_bench.sv"]
INCLUDE = "model_parameters.svh"
PROGRAM = "guasar_model.vvp"

GROUPS = [f"cap_{side}_{half}{index}" for side in "pn" for half in "hl" for index in range(1, 9)]
HELD_ERRORS = [f"switch_held_error_{k}" for k in range(9)]
# a bottom plate's move to vref or ground, or to vcm from either
MOVES = ["vref", "ground", "vcm_from_vref", "vcm_from_ground"]
DRIVER_MOVES = [name for move in MOVES
                for name in (f"driver_tau_{move}_s", f"driver_delay_{move}_s", f"driver_tail_{move}")]
# a move's tail may start above its step (a slow start) or below zero (an overshoot), within these bounds
TAIL_LIMITS = (-1.0, 3.0)
NAMES = ["vdd", "vref", "temp_c", *GROUPS, "cap_p_top", "cap_n_top",
         *(f"switch_vin_{k}" for k in range(9)), *(f"switch_ron_{k}" for k in range(9)), *HELD_ERRORS,
         "switch_aperture_s", "comparator_offset_v", "comparator_noise_v",
         "preamp_gain", "preamp_tau_s", "preamp_clip_v", "preamp_slew_v_s", "comparator_eq_end_s", "comparator_decision_s",
         *DRIVER_MOVES,
         "sequencer_delay_s", "vcm_v", "source_ohm"]
POSITIVE = {"vdd", "vref", *GROUPS, "cap_p_top", "cap_n_top", *(f"switch_ron_{k}" for k in range(9)),
            "preamp_gain", "preamp_clip_v", "preamp_slew_v_s", "comparator_eq_end_s", "comparator_decision_s",
            *(f"driver_tau_{move}_s" for move in MOVES), "vcm_v", "source_ohm"}
NOT_NEGATIVE = {"comparator_noise_v", "switch_aperture_s", "preamp_tau_s", "sequencer_delay_s",
                *(f"driver_delay_{move}_s" for move in MOVES)}
# a held error this large is a broken switch run, not a switch
HELD_ERROR_LIMIT_V = 0.05

# The SystemVerilog name says that the comparator's noise is an estimate from .noise.
SV_NAMES = {"comparator_noise_v": "COMPARATOR_NOISE_ESTIMATE_V"}

CONVERSION_S = 1e-6
AMPLITUDE_DBFS = -0.2
RAMP_OVERDRIVE = 1.02
RAMP_SAMPLES = 16384
# the ramp moves 0.15 uV a conversion, so a coarse tracking step loses nothing and saves two thirds of the run
RAMP_STEP_NS = 4.0


class ModelError(Exception):
    pass


def read_parameters(path):
    """The parameter file as {name: value}; every name once, numeric and in range."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    parameters = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{path}:{number}: expected 'name = value', got {line!r}")
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {value!r} is not a number") from None
    check_parameters(parameters, str(path))
    return parameters


def check_parameters(parameters, where="parameters"):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")
    for name in NAMES:
        value = parameters[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{where}: {name} = {value} must be positive")
    for name in sorted(NOT_NEGATIVE):
        if parameters[name] < 0:
            raise ModelError(f"{where}: {name} = {parameters[name]} is negative")
    for move in MOVES:
        if not TAIL_LIMITS[0] <= parameters[f"driver_tail_{move}"] <= TAIL_LIMITS[1]:
            raise ModelError(f"{where}: driver_tail_{move} = {parameters[f'driver_tail_{move}']} is out of range")
    for name in HELD_ERRORS:
        if abs(parameters[name]) > HELD_ERROR_LIMIT_V:
            raise ModelError(f"{where}: {name} = {parameters[name]} V is out of range")
    for name in ("comparator_eq_end_s", "comparator_decision_s", "sequencer_delay_s", "switch_aperture_s",
                 *(f"driver_delay_{move}_s" for move in MOVES)):
        if parameters[name] >= CONVERSION_S / 32:
            raise ModelError(f"{where}: {name} = {parameters[name]} s is longer than half a clock period")
    vin = [parameters[f"switch_vin_{k}"] for k in range(9)]
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise ModelError(f"{where}: switch_vin_0..8 do not ascend")
    if abs(vin[0]) > 0.01 * parameters["vref"] or abs(vin[-1] - parameters["vref"]) > 0.01 * parameters["vref"]:
        raise ModelError(f"{where}: switch_vin_0..8 must run from 0 to vref")


def include_text(parameters):
    lines = [f"// generated by guasar/model.py from the model parameters; do not edit"]
    for name in NAMES:
        lines.append(f"localparam real {SV_NAMES.get(name, name.upper())} = {parameters[name]!r};")
    return "\n".join(lines) + "\n"


def compile_model(parameters, folder):
    """Write the parameter include and compile the model into folder, once for each parameter set."""
    check_parameters(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / INCLUDE
    program = folder / PROGRAM
    text = include_text(parameters)
    if program.exists() and include.exists() and include.read_text() == text:
        newest = max(source.stat().st_mtime for source in SOURCES)
        if program.stat().st_mtime >= newest:
            return program
    include.write_text(text)
    program.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "guasar_model_bench",
                             "-o", str(program), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def simulate(parameters, folder, arguments, record_path, kind):
    folder = Path(folder).resolve()
    record_path = Path(record_path).resolve()
    program = compile_model(parameters, folder)
    record_path.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+record={record_path}", *arguments],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in output or "FATAL" in output:
        raise ModelError(f"model run failed ({' '.join(arguments)}):\n{output[-4000:]}")
    try:
        return record.read(record_path, kind)
    except record.RecordError as error:
        raise ModelError(str(error)) from None


def run_dc(parameters, inputs_v, folder, seed):
    """Codes of the differential inputs, one conversion each in order after a power-down release."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    levels = folder / "dc_levels.txt"
    levels.write_text("".join(f"{value!r}\n" for value in inputs_v))
    found = simulate(parameters, folder, ["+kind=dc", f"+samples={len(inputs_v)}", f"+levels={levels}",
                                          f"+seed={seed}"], folder / "dc.txt", "dc")
    return [int(code) for code in found.codes]


def run_sine(parameters, samples, cycles, amplitude_v, folder, seed):
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not a coherent tone below Nyquist")
    path = Path(folder) / f"sine_{samples}.txt"
    simulate(parameters, folder, ["+kind=sine", f"+samples={samples}", f"+cycles={cycles}",
                                  f"+amplitude_v={amplitude_v!r}", f"+seed={seed}"], path, "sine")
    return path


def run_tone(parameters, samples, amplitude_v, frequency_hz, phase_rad, folder, *, release_s, clock_rise_s,
             clock_high_s, seed=1, noise=False):
    """The record of a differential sine amplitude_v sin(2 pi frequency_hz t + phase_rad) on a deck's own time axis,
    for the first samples conversions after the pd release at release_s, with the model's clock (the sequencer's clk
    pin) rising at clock_rise_s and every period after it, high for clock_high_s."""
    path = Path(folder) / f"tone_{samples}.txt"
    arguments = ["+kind=tone", f"+samples={samples}", f"+amplitude_v={amplitude_v!r}",
                 f"+frequency_hz={frequency_hz!r}", f"+phase_rad={phase_rad!r}", f"+seed={seed}",
                 f"+release_ns={release_s * 1e9!r}", f"+clock_rise_ns={clock_rise_s * 1e9!r}",
                 f"+clock_high_ns={clock_high_s * 1e9!r}"]
    if not noise:
        arguments.append("+quiet_model")
    return simulate(parameters, folder, arguments, path, "tone")


def run_ramp(parameters, samples, folder, seed, noise=True):
    """A slow differential ramp from 2% beyond negative full scale to 2% beyond positive full scale."""
    span = RAMP_OVERDRIVE * parameters["vref"]
    path = Path(folder) / f"ramp_{samples}.txt"
    arguments = ["+kind=ramp", f"+samples={samples}", f"+start_v={-span!r}", f"+stop_v={span!r}", f"+seed={seed}",
                 f"+tracking_step_ns={RAMP_STEP_NS}"]
    if not noise:
        arguments.append("+quiet_model")
    simulate(parameters, folder, arguments, path, "ramp")
    return path


def nyquist_cycles(samples):
    """The largest tone bin below Nyquist that is coprime with the record length."""
    cycles = (samples - 1) // 2
    while math.gcd(samples, cycles) != 1:
        cycles -= 1
    return cycles


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guasar.model",
                                     description="SNDR near Nyquist, DNL and INL of the real-number model")
    parser.add_argument("--parameters", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--samples", type=int, default=4096, help="length of the coherent sine record")
    parser.add_argument("--ramp-samples", type=int, default=RAMP_SAMPLES,
                        help="conversions of the ramp histogram, 0 for none")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    parameters = read_parameters(arguments.parameters)
    print(f"comparator noise {parameters['comparator_noise_v'] * 1e6:.1f} uV rms, an estimate from .noise",
          file=sys.stderr)

    cycles = nyquist_cycles(arguments.samples)
    amplitude = parameters["vref"] * 10 ** (AMPLITUDE_DBFS / 20)
    sine = record.read(run_sine(parameters, arguments.samples, cycles, amplitude, arguments.folder,
                                arguments.seed), "sine")
    spectrum.check_unclipped(sine.codes)
    tone = spectrum.analyse(sine.codes, sine.header["cycles"])
    print(f"amplitude_dbfs = {AMPLITUDE_DBFS}")
    print(f"tone_bin = {cycles}")
    print(f"record_samples = {arguments.samples}")
    print(f"sndr_db = {tone.sndr_db:.3f}")
    print(f"sfdr_db = {tone.sfdr_db:.3f}")
    print(f"enob_bits = {tone.enob_bits:.3f}")

    # static linearity: the ramp runs without the model's noise, so each code's width is read to 1/16 LSB
    if arguments.ramp_samples == 0:
        print("no ramp: dnl and inl not run", file=sys.stderr)
        print(f"comparator_noise_estimate_uv = {parameters['comparator_noise_v'] * 1e6:.2f}")
        return
    ramp = record.read(run_ramp(parameters, arguments.ramp_samples, arguments.folder, arguments.seed, noise=False),
                       "ramp")
    widths = linearity.code_density(ramp.codes)
    print(f"ramp_samples = {arguments.ramp_samples}")
    print(f"dnl_lsb = {linearity.worst(widths.dnl):.4f}")
    print(f"inl_lsb = {linearity.worst(widths.inl):.4f}")
    print(f"dnl_min_lsb = {widths.dnl.min():.4f}")
    print(f"dnl_max_lsb = {widths.dnl.max():.4f}")
    print(f"inl_min_lsb = {widths.inl.min():.4f}")
    print(f"inl_max_lsb = {widths.inl.max():.4f}")
    print(f"comparator_noise_estimate_uv = {parameters['comparator_noise_v'] * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, record.RecordError, spectrum.SpectrumError, linearity.LinearityError) as error:
        sys.exit(f"model: {error}")
