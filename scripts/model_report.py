"""Long records of the real-number model, written into doc/ as a short page and a plot, failures too."""

import argparse
import shlex
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from guasar import linearity, model, record, spectrum  # noqa: E402

try:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    pyplot = None


def origin(path):
    """The first comment of a parameter file, which says where its figures come from."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            return line.lstrip("# ").strip()
    return "no origin given"


def page(title, body):
    return f"{title}\n{'=' * len(title)}\n\n{body.strip()}\n"


def table(rows):
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    lines = [rule, f"{'Figure':<{width}}  {'Value':<{value_width}}", rule]
    lines += [f"{name:<{width}}  {value:<{value_width}}" for name, value in rows]
    lines.append(rule)
    return "\n".join(lines)


def spectrum_page(arguments, command):
    parameters = model.read_parameters(arguments.parameters)
    cycles = model.nyquist_cycles(arguments.samples)
    amplitude = parameters["vref"] * 10 ** (model.AMPLITUDE_DBFS / 20)
    path = model.run_sine(parameters, arguments.samples, cycles, amplitude, arguments.folder, arguments.seed)
    tone_record = record.read(path, "sine")
    spectrum.check_unclipped(tone_record.codes)
    tone = spectrum.analyse(tone_record.codes, cycles)

    plot = arguments.out / "model_spectrum.png"
    if pyplot:
        frequency = np.arange(len(tone.spectrum_dbfs)) / arguments.samples * 1e3
        figure, axes = pyplot.subplots(figsize=(7, 3.5), dpi=100)
        axes.plot(frequency[1:], tone.spectrum_dbfs[1:], linewidth=0.5)
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("power (dBFS)")
        axes.set_ylim(-140, 5)
        axes.set_xlim(0, 500)
        axes.grid(True, linewidth=0.3)
        axes.set_title(f"model, {arguments.samples} samples, bin {cycles}, {model.AMPLITUDE_DBFS} dBFS")
        figure.tight_layout()
        figure.savefig(plot)
        picture = f".. image:: {plot.name}\n"
    else:
        picture = "matplotlib is not installed, so no plot was drawn.\n"

    rows = [("samples", str(arguments.samples)), ("tone bin", str(cycles)),
            ("tone frequency (kHz)", f"{cycles / arguments.samples * 1e3:.3f}"),
            ("amplitude (dBFS)", f"{model.AMPLITUDE_DBFS}"), ("signal (dBFS)", f"{tone.signal_dbfs:.3f}"),
            ("SNDR (dB)", f"{tone.sndr_db:.3f}"), ("SFDR (dB)", f"{tone.sfdr_db:.3f}"),
            ("ENOB (bits)", f"{tone.enob_bits:.3f}")]
    body = f"""
The spectrum comes from the real-number model of the converter at 1 MS/s with a coherent tone near Nyquist,
without a window. The model's parameters are those of {arguments.parameters} ({origin(arguments.parameters)}), seed {arguments.seed}. The
comparator noise in that file, {parameters['comparator_noise_v'] * 1e6:.0f} uV rms, is an estimate from .noise.
It was made by ``{command}``.

{table(rows)}

{picture}"""
    return page("Model spectrum", body)


def histogram_page(arguments, command):
    parameters = model.read_parameters(arguments.parameters)
    path = model.run_ramp(parameters, arguments.samples, arguments.folder, arguments.seed)
    ramp = record.read(path, "ramp")
    found = linearity.code_density(ramp.codes)
    hits = found.counts[1:-1].mean()

    plot = arguments.out / "model_histogram.png"
    if pyplot:
        figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
        upper.plot(found.codes, found.dnl, linewidth=0.5)
        upper.set_ylabel("DNL (LSB)")
        lower.plot(found.codes, found.inl, linewidth=0.5)
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code")
        for axes in (upper, lower):
            axes.grid(True, linewidth=0.3)
        upper.set_title(f"model, code density of {arguments.samples} conversions")
        figure.tight_layout()
        figure.savefig(plot)
        picture = f".. image:: {plot.name}\n"
    else:
        picture = "matplotlib is not installed, so no plot was drawn.\n"

    rows = [("conversions", str(arguments.samples)), ("mean hits a code", f"{hits:.1f}"),
            ("worst DNL (LSB)", f"{linearity.worst(found.dnl):.4f}"),
            ("DNL range (LSB)", f"{found.dnl.min():.4f} to {found.dnl.max():.4f}"),
            ("worst INL (LSB)", f"{linearity.worst(found.inl):.4f}"),
            ("INL range (LSB)", f"{found.inl.min():.4f} to {found.inl.max():.4f}")]
    body = f"""
The histogram comes from the real-number model of the converter on a slow differential ramp from 2% beyond
negative to 2% beyond positive full scale, with the model's comparator and kT/C noise. DNL and INL cover
codes 1 to 1022 and are taken against the endpoint line (the mean width of codes 1 to 1022), the INL at each
code's centre. The model's parameters are those of {arguments.parameters} ({origin(arguments.parameters)}), seed {arguments.seed}. The
comparator noise in that file, {parameters['comparator_noise_v'] * 1e6:.0f} uV rms, is an estimate from .noise.
It was made by ``{command}``.

{table(rows)}

{picture}"""
    return page("Model histogram", body)


def main():
    parser = argparse.ArgumentParser(description="long model records into doc/")
    parser.add_argument("record", choices=["spectrum", "histogram"])
    parser.add_argument("--parameters", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    command = "python3 scripts/model_report.py " + shlex.join(sys.argv[1:])

    target = arguments.out / f"model_{arguments.record}.rst"
    try:
        text = (spectrum_page if arguments.record == "spectrum" else histogram_page)(arguments, command)
    except Exception as error:
        title = "Model spectrum" if arguments.record == "spectrum" else "Model histogram"
        target.write_text(page(title, f"The run ``{command}`` failed:\n\n::\n\n    {error}\n"))
        traceback.print_exc()
        sys.exit(1)
    target.write_text(text)
    print(target.read_text())


if __name__ == "__main__":
    main()
