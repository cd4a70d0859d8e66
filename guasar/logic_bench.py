"""The sequencer's self-checking bench around the real-number model, in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from guasar import model

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/model/model_source.sv", ROOT / "rtl/sequencer.sv", ROOT / "rtl/model/guasar_model.sv",
           ROOT / "benches/logic_bench.sv"]
PARAMETERS = ROOT / "tests/cases/model_parameters_ideal.txt"
# zero, the full-scale ends and beyond, seven dc inputs, 126 transition sides, 16 wake-ups and the last one
CONVERSIONS = 156


class BenchError(Exception):
    pass


def summary(output):
    """Figures of the bench's last lines; a missing, repeated or garbled summary fails."""
    figures = {}
    for name in ("conversions", "checks", "failures"):
        found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the bench printed {len(found)} lines '{name} = N'")
        figures[name] = int(found[0])
    if figures["conversions"] != CONVERSIONS and figures["failures"] == 0:
        raise BenchError(f"{figures['conversions']} conversions checked, the bench makes {CONVERSIONS}")
    return figures


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / model.INCLUDE).write_text(model.include_text(model.read_parameters(PARAMETERS)))
    program = folder / "logic_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-I", str(ROOT / "benches"),
                            "-s", "logic_bench", "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(program), "+quiet_model"], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "logic_bench.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{output[-3000:]}")
    return summary(result.stdout), output


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    figures, output = run(folder)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        sys.exit(f"logic bench: {error}")
