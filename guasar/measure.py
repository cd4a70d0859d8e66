"""Measurements on the adc bench's waveforms: codes, code error, wake time, common mode, settling and current."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: values}, with 'time'. Every vector has its own time column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, interpolated between samples."""
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[found], values[found + 1]
    return time[found] + (level - start) / (end - start) * (time[found + 1] - time[found])


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, values))


def ideal_code(vd, vref):
    """Floor transfer of a 10-bit converter with full scale +-vref, offset binary."""
    lsb = 2 * vref / 1024
    return int(min(1023, max(0, 512 + math.floor(vd / lsb))))


def codes(columns, vdd, delay=10e-9):
    """(time, code) at every rising edge of dvalid, read delay after it. A bit between the rails is an error."""
    time = columns["time"]
    found = []
    for edge in crossings(time, columns["dvalid"], vdd / 2):
        code = 0
        for bit in range(9, -1, -1):
            level = value_at(time, columns[f"dout{bit}"], edge + delay) / vdd
            if 0.2 < level < 0.8:
                raise MeasureError(f"dout{bit} is at {level:.2f} of the supply at {edge * 1e6:.3f} us")
            code = code * 2 + (level >= 0.8)
        found.append((edge, code))
    return found


def conversions(columns, vdd, vref):
    """Each conversion after the first sampling release: sampling end, input, code and ideal code."""
    time = columns["time"]
    ends = crossings(time, columns["smp"], vdd / 2, rising=False)
    results = codes(columns, vdd)
    found = []
    for end in ends:
        after = [(edge, code) for edge, code in results if edge > end]
        if not after:
            continue
        vd = value_at(time, columns["sinp"], end) - value_at(time, columns["sinn"], end)
        edge, code = after[0]
        found.append({"sampled": end, "vd": vd, "valid": edge, "code": code, "ideal": ideal_code(vd, vref)})
    return found


def code_error(found):
    if not found:
        raise MeasureError("no conversion completed")
    return max(abs(item["code"] - item["ideal"]) for item in found)


def wake_time(columns, found, vdd, tolerance=2):
    """From pd's release to the first dvalid whose code is within tolerance of ideal."""
    releases = crossings(columns["time"], columns["pd"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"pd is released {len(releases)} times, expected once")
    good = [item["valid"] for item in found if item["valid"] > releases[0] and abs(item["code"] - item["ideal"]) <= tolerance]
    if not good:
        raise MeasureError("no code within tolerance after release")
    return good[0] - releases[0]


def evaluations(columns, vdd, decisions):
    """For each conversion with that many evaluations: its sampling end and the starts of its first evaluations."""
    time = columns["time"]
    rises = crossings(time, columns["clkc"], vdd / 2)
    found = []
    for end in crossings(time, columns["smp"], vdd / 2, rising=False):
        starts = [edge for edge in rises if edge > end][:decisions]
        if len(starts) == decisions:
            found.append((end, starts))
    if not found:
        raise MeasureError(f"no conversion with {decisions} evaluations")
    return found


def common_mode_shift(columns, vdd, decisions=9):
    """Largest move of the top plates' common mode at the first evaluations of each conversion, from its value at sampling end."""
    time = columns["time"]
    common = (columns["topp"] + columns["topn"]) / 2
    worst = 0.0
    for end, starts in evaluations(columns, vdd, decisions):
        reference = value_at(time, common, end)
        worst = max(worst, *(abs(value_at(time, common, edge) - reference) for edge in starts))
    return worst


def top_settling(columns, vdd, decisions=10, margin=1e-9):
    """Largest change of the top-plate difference over an evaluation, from margin before its rising edge to
    margin before its falling edge.

    The clock edge kicks the top plates for a few hundred ps through the preamplifier, while the bottom plates'
    drivers are still restoring them, so the residue that the latch resolves is read just before the edge.
    """
    time = columns["time"]
    difference = columns["topp"] - columns["topn"]
    falls = crossings(time, columns["clkc"], vdd / 2, rising=False)
    worst = 0.0
    for _, starts in evaluations(columns, vdd, decisions):
        for start in starts:
            later = falls[falls > start]
            if not len(later) or later[0] - margin <= start:
                raise MeasureError(f"the evaluation at {start * 1e6:.4f} us has no end")
            settled = value_at(time, difference, later[0] - margin)
            worst = max(worst, abs(value_at(time, difference, start - margin) - settled))
    return worst


def read_figures(path, names):
    """Named figures of a report written as name = value lines; every name must appear once, as a number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no report {path}: {error.strerror}") from error
    found = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        if name in found:
            raise MeasureError(f"{path}: {name} given twice")
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError as error:
            raise MeasureError(f"{path}: {name} = {found[name]!r} is not a number") from error
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return figures


def average_current(time, current, start, stop):
    """Mean of a supply's current between two times; ngspice gives a source's current negative when it delivers."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, -current)
    return float(np.trapezoid(values, points) / (stop - start))
