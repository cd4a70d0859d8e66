"""DNL and INL of the converter from the group capacitances of both sides' arrays.

A unit capacitor stepped by vref/2 moves its side's top plate by one LSB (vref/512), so a group's error in units
is its error in LSB. The converter's transfer is found by running the switching sequence on a dense sweep of the
differential input, with the measured capacitances and the top-plate parasitic, and reading the code edges.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

WEIGHTS = [64, 32, 16, 8, 4, 2, 1, 1]
GROUPS = [f"{half}{index}" for half in "hl" for index in range(1, 9)]
SIDES = ("p", "n")
UNITS = 256
BITS = 10
STEPS_PER_LSB = 256


class LinearityError(Exception):
    pass


def read_caps(path):
    """{side: {group: capacitance}} from lines 'SIDE GROUP VALUE'; every group of both sides exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LinearityError(f"{path}: {error}") from None
    caps = {side: {} for side in SIDES}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in SIDES or fields[1] not in GROUPS:
            raise LinearityError(f"{path}:{number}: cannot read '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise LinearityError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise LinearityError(f"{path}:{number}: capacitance {value} is not positive")
        if fields[1] in caps[fields[0]]:
            raise LinearityError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        caps[fields[0]][fields[1]] = value
    for side in SIDES:
        missing = [group for group in GROUPS if group not in caps[side]]
        if missing:
            raise LinearityError(f"{path}: side {side} lacks {' '.join(missing)}")
    return caps


def check_side(caps):
    if sorted(caps) != sorted(GROUPS):
        raise LinearityError(f"groups {sorted(caps)} are not {GROUPS}")
    values = np.array([caps[group] for group in GROUPS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LinearityError("a capacitance is not a positive number")
    return values


def group_errors(caps):
    """Each group's error against its share of the side's total, in LSB."""
    values = check_side(caps)
    unit = values.sum() / UNITS
    ideal = np.array(WEIGHTS * 2) * unit
    return dict(zip(GROUPS, (values - ideal) / unit))


def convert(vd, side_p, side_n, vref, parasitic=0.0):
    """Codes for the differential inputs vd, through the one-LSB common-mode-shift sequence."""
    vd = np.asarray(vd, dtype=float)
    caps = {"p": check_side(side_p), "n": check_side(side_n)}
    total = {side: caps[side].sum() + parasitic for side in SIDES}
    vcm = vref / 2
    high = np.arange(8)
    low = np.arange(8, 16)

    # bottom plates at the end of sampling, one row per input
    bottom = {side: np.tile(np.r_[np.full(8, vref), np.zeros(8)], (vd.size, 1)) for side in SIDES}
    start = {side: bottom[side].copy() for side in SIDES}
    sampled = {"p": vcm + vd / 2, "n": vcm - vd / 2}

    def decide():
        plates = {side: sampled[side] + np.einsum("ij,j->i", bottom[side] - start[side], caps[side]) / total[side]
                  for side in SIDES}
        return plates["p"] > plates["n"]

    decisions = [decide()]
    first = decisions[0]

    # the higher side parks its high half on vcm, the lower side its low half
    active = {"p": np.where(first[:, None], high, low), "n": np.where(first[:, None], low, high)}
    rows = np.arange(vd.size)
    for side in SIDES:
        for column in range(8):
            bottom[side][rows, active[side][:, column]] = vcm
    decisions.append(decide())

    for index in range(8):
        higher_p = decisions[-1]
        for side, higher in (("p", higher_p), ("n", ~higher_p)):
            target = np.where(higher, 0.0, vref) if index < 7 else np.where(higher, 0.0, vcm)
            bottom[side][rows, active[side][:, index]] = target
        decisions.append(decide())

    code = np.zeros(vd.size, dtype=int)
    for bit, decision in enumerate(decisions):
        code |= decision.astype(int) << (BITS - 1 - bit)
    return code


def transitions(side_p, side_n, vref, parasitic=0.0):
    """Input at each code edge 1 to 1023, from a sweep of STEPS_PER_LSB points an LSB."""
    lsb = 2 * vref / 2 ** BITS
    count = (2 ** BITS + 8) * STEPS_PER_LSB
    vd = -vref - 4 * lsb + (np.arange(count) + 0.5) * lsb / STEPS_PER_LSB
    codes = np.maximum.accumulate(convert(vd, side_p, side_n, vref, parasitic))
    edges = np.searchsorted(codes, np.arange(1, 2 ** BITS), side="left")
    if edges[0] == 0 or edges[-1] >= count:
        raise LinearityError("the sweep does not reach the end codes")
    return (vd[edges - 1] + vd[edges]) / 2


def linearity(side_p, side_n, vref=1.2, parasitic=0.0):
    """DNL of codes 1 to 1022 and INL of edges 1 to 1023, in LSB, against the line through the end edges."""
    edges = transitions(side_p, side_n, vref, parasitic)
    lsb = (edges[-1] - edges[0]) / (edges.size - 1)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(edges.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError):
        print("dac_linearity: SIGNOFF_VREF is not set to a number", file=sys.stderr)
        return 1
    try:
        caps = read_caps(Path(folder) / "caps.txt")
        errors = group_errors(caps["p"])
        dnl, inl = linearity(caps["p"], caps["n"], vref)
    except LinearityError as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1
    for group, error in errors.items():
        print(f"err_{group}_lsb = {error:.5f}")
    print(f"dnl_lsb = {abs(worst(dnl)):.5f}")
    print(f"inl_lsb = {abs(worst(inl)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
