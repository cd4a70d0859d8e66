"""Decks of the command benches: written from templates under benches/model, run one at a time in ngspice."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


class Setting:
    """The corner and sample that signoff gives a command bench through its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vref = float(environment["SIGNOFF_VREF"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            seed = environment.get("SIGNOFF_SEED", "")
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run the bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"corner setting is not a number: {error}") from None
        self.seed = int(seed) if seed.strip() else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")


def figures(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1)] = value
    return found


def require(found, names, deck):
    """The named figures, each present and finite, in the order asked."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{deck}: {', '.join(bad)} is not a number")
    return [found[name] for name in names]


def write_deck(setting, name, includes=(), replace=None, stem=None):
    """Copy benches/model/NAME.sp into the run folder as STEM.sp (NAME.sp by default), with the corner's header,
    the cells and any further includes placed after its title line."""
    template = TEMPLATES / f"{name}.sp"
    lines = template.read_text().splitlines()
    if not lines:
        raise BenchError(f"{template} is empty")
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    head = [lines[0], f".include {setting.header}", f".include {setting.netlist}"]
    head += [f".include {path}" for path in includes]
    deck = setting.folder / f"{stem or name}.sp"
    deck.write_text("\n".join(head) + "\n" + body + "\n")
    return deck


def run_deck(deck, log=None):
    """Run one deck in batch mode, in its own folder; returns its output and the CPU seconds it took.

    ngspice exits 0 after many errors, so a line that it marks as an error fails the run too. A failed measure
    is left to the deck, which prints no figure then, and to the figure's check.
    """
    log = log or deck.with_suffix(".log")
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from None
    after = os.times()
    text = result.stdout + result.stderr
    log.write_text(text)
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error: measure"):
            continue
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text, seconds
