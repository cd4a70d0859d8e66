"""Conversion records of the real-number model: one line a conversion under a header that names its columns."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TITLE = "# guasar model record"
END = "# end"
BITS = 10
COLUMNS = ["index", "code", *(f"dout{bit}" for bit in range(BITS - 1, -1, -1)), "input_v", "hold_ns"]
KEYS = {
    "sine": ["kind", "samples", "cycles", "amplitude_v", "seed", "noise"],
    "ramp": ["kind", "samples", "start_v", "stop_v", "seed", "noise"],
    "dc": ["kind", "samples", "seed", "noise"],
    "tone": ["kind", "samples", "amplitude_v", "frequency_hz", "phase_rad", "seed", "noise"],
}
INTEGER_KEYS = {"samples", "cycles", "seed", "noise"}


class RecordError(Exception):
    pass


@dataclass
class Record:
    kind: str
    header: dict
    codes: np.ndarray
    inputs: np.ndarray = field(repr=False)
    holds_ns: np.ndarray = field(repr=False)


def write(path, kind, codes, inputs, holds_ns=None, **header):
    """A record in the model bench's own format, for tests and for records made outside the simulator. Without
    hold times the conversions are put 1 us apart."""
    header = {"kind": kind, "samples": len(codes), **header}
    if holds_ns is None:
        holds_ns = [1000.0 * index for index in range(len(codes))]
    if kind not in KEYS or list(header) != KEYS[kind]:
        raise RecordError(f"a {kind} record has the header {KEYS.get(kind)}, not {list(header)}")
    lines = [TITLE, *(f"# {key} = {value}" for key, value in header.items()), " ".join(COLUMNS)]
    for index, (code, value, hold) in enumerate(zip(codes, inputs, holds_ns, strict=True)):
        bits = " ".join(str((int(code) >> bit) & 1) for bit in range(BITS - 1, -1, -1))
        lines.append(f"{index} {int(code)} {bits} {value:.9e} {hold:.4f}")
    lines.append(END)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _header_value(key, text, where):
    try:
        if key in INTEGER_KEYS:
            return int(text)
        if key == "kind":
            return text
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {key} is not finite")
    return value


def read(path, kind=None):
    """Read a record strictly: its title, its header keys in order, its column names, every line's fields,
    each code against its bits, the running index, the declared sample count and the end line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if not lines or lines[0] != TITLE:
        raise RecordError(f"{path}: not a guasar model record")

    header = {}
    row = 1
    while row < len(lines) and lines[row].startswith("# ") and lines[row] != END:
        key, equals, text = lines[row][2:].partition(" = ")
        if not equals:
            raise RecordError(f"{path}:{row + 1}: garbled header line")
        if key in header:
            raise RecordError(f"{path}:{row + 1}: {key} given twice")
        header[key] = _header_value(key, text.strip(), f"{path}:{row + 1}")
        row += 1
    found = header.get("kind")
    if found not in KEYS:
        raise RecordError(f"{path}: unknown record kind {found!r}")
    if kind is not None and found != kind:
        raise RecordError(f"{path}: a {found} record, expected {kind}")
    if list(header) != KEYS[found]:
        raise RecordError(f"{path}: header keys {list(header)}, expected {KEYS[found]}")
    samples = header["samples"]
    if samples < 1:
        raise RecordError(f"{path}: {samples} samples")

    if row >= len(lines) or lines[row].split() != COLUMNS:
        raise RecordError(f"{path}:{row + 1}: columns are not {' '.join(COLUMNS)}")
    row += 1

    body = lines[row:]
    if not body or body[-1] != END:
        raise RecordError(f"{path}: no end line, the record is truncated")
    if len(body) - 1 != samples:
        raise RecordError(f"{path}: {len(body) - 1} conversions, the header declares {samples}")
    codes = np.empty(samples, dtype=int)
    inputs = np.empty(samples)
    holds = np.empty(samples)
    weights = [1 << bit for bit in range(BITS - 1, -1, -1)]
    for index, line in enumerate(body[:-1]):
        where = f"{path}:{row + index + 1}"
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            number, code, *bits = (int(text) for text in fields[:-2])
            value, hold = float(fields[-2]), float(fields[-1])
        except ValueError:
            raise RecordError(f"{where}: unparsable line") from None
        if number != index:
            raise RecordError(f"{where}: index {number}, expected {index}")
        if any(bit not in (0, 1) for bit in bits):
            raise RecordError(f"{where}: a bit is not 0 or 1")
        if code != sum(weight * bit for weight, bit in zip(weights, bits)):
            raise RecordError(f"{where}: code {code} does not match its bits dout9..dout0")
        if not math.isfinite(value) or not math.isfinite(hold):
            raise RecordError(f"{where}: input or hold time is not finite")
        if index and hold <= holds[index - 1]:
            raise RecordError(f"{where}: hold at {hold} ns is not after the one before")
        codes[index] = code
        inputs[index] = value
        holds[index] = hold
    return Record(found, header, codes, inputs, holds)
