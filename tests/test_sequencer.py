import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 62.5e-9
FIRST_RISE = 31.25e-9
RELEASE = 200.05e-9
VDD = 1.7
DELAY = 2e-9


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def test_icarus_bench(tmp_path):
    require("iverilog")
    require("vvp")
    compiled = tmp_path / "sequencer_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(compiled),
         str(ROOT / "tests/sequencer/sequencer_tb.sv"), str(ROOT / "rtl/sequencer.sv")],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                         timeout=300)
    lines = run.stdout.strip().splitlines()
    assert lines, run.stderr
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, run.stdout[-2000:] + run.stderr
    assert int(summary.group(2)) == 0, run.stdout[-4000:]
    assert int(summary.group(1)) > 0
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr


def build_library():
    require("make")
    require("ngspice")
    require("verilator")
    result = subprocess.run(["make", "-f", "mk/sequencer.mk", "build/cosim/sequencer.so"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]


def test_cosim_deck(tmp_path):
    build_library()
    subcircuit = (ROOT / "circuits/sequencer.spice").read_text()
    assert "$ROOT/build/cosim/sequencer.so" in subcircuit
    (tmp_path / "sequencer.spice").write_text(subcircuit.replace("$ROOT", str(ROOT)))
    shutil.copy(ROOT / "tests/cases/sequencer_cosim.sp", tmp_path)

    run = subprocess.run(["ngspice", "-b", "sequencer_cosim.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-4000:]
    assert "Cannot open" not in log and "failed to load" not in log, log[-4000:]
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", run.stdout, re.MULTILINE)}

    # tracking starts 7 rising edges after the first edge that sees pd low
    first_edge = math.ceil((RELEASE - FIRST_RISE) / PERIOD)
    start = FIRST_RISE + (first_edge + 6) * PERIOD
    expected = {
        "smp_rise": 0, "az_rise": 0, "az_fall": 4.5, "smp_fall": 5, "iso_rise": 5.5,
        "cmpen_rise": 5.5, "cmpen_fall": 15.5, "iso_fall": 16, "dvalid_rise": 16,
        "dvalid_fall": 17, "dvalid_rise2": 32,
    }
    for name, cycles in expected.items():
        assert name in figures, f"{name} not measured\n{log[-4000:]}"
        delay = figures[name] - (start + cycles * PERIOD)
        assert delay == pytest.approx(DELAY, abs=0.03e-9), f"{name} at {figures[name]:.4e} s, {delay:.3e} s late"

    assert figures["clk_rise"] == pytest.approx(start, abs=1e-10)
    assert figures["dvalid_rise"] - RELEASE <= 23 * PERIOD
    assert figures["output_high"] == pytest.approx(VDD, abs=1e-3)

    levels = {
        "reset_rph1": 1, "reset_gpl1": 1, "reset_dout9": 0,
        "last_rph1": 0, "last_gph1": 1, "last_rnl1": 1, "last_gnl1": 0,
        "last_gph8": 1, "last_rnl8": 0, "last_gnl8": 0, "last_gpl1": 1,
        "back_rph1": 1, "back_gnl1": 1,
        "code_dout9": 1, "code_dout5": 1, "code_dout0": 1,
    }
    for name, level in levels.items():
        assert name in figures, f"{name} not measured\n{log[-4000:]}"
        assert figures[name] == pytest.approx(level * VDD, abs=0.05), name
