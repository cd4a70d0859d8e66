"""Time constants of the driver and vcm block runs, from their transient records."""

import math

import numpy as np

from guasar.measure import MeasureError, crossings, value_at


def mean(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def step_settling(time, values, edge, settled, near=0.9, far=0.999):
    """Delay and time constant of the single pole that matches a step's tail.

    The step runs from its value at edge to its value at settled. The time constant comes from the crossings of
    near and far of the step, and the delay puts the start of that exponential where it passes through near, so
    the settling error of the fit equals the record's over the tail. A step that starts faster than its tail
    gives a negative delay.
    """
    initial = value_at(time, values, edge)
    final = value_at(time, values, settled)
    size = final - initial
    if abs(size) < 1e-3:
        raise MeasureError(f"the step at {edge * 1e9:.2f} ns moves only {size * 1e3:.3f} mV")
    window = (time >= edge) & (time <= settled)
    fraction = (values[window] - initial) / size
    inside = time[window]
    first = crossings(inside, fraction, near)
    if not len(first):
        raise MeasureError(f"the step at {edge * 1e9:.2f} ns never reaches {near:.0%}")
    second = crossings(inside[inside >= first[0]], fraction[inside >= first[0]], far)
    if not len(second):
        raise MeasureError(f"the step at {edge * 1e9:.2f} ns never reaches {far:.1%}")
    tau = (second[0] - first[0]) / math.log((1 - near) / (1 - far))
    delay = first[0] - edge - tau * math.log(1 / (1 - near))
    if not tau > 0:
        raise MeasureError(f"the step at {edge * 1e9:.2f} ns gives a time constant of {tau * 1e9:.3f} ns")
    return delay, tau


def recovery(time, values, kick, rest, floor=0.01):
    """Time constant of the slowest exponential from the peak deviation after kick that still bounds the deviation,
    once it has fallen to 1/e of the peak, down to floor of the peak; and the overshoot past rest as a share of it.
    """
    after = time >= kick
    inside = time[after]
    deviation = values[after] - rest
    if not len(inside):
        raise MeasureError(f"the record ends before the kick at {kick * 1e9:.1f} ns")
    top = int(np.argmax(np.abs(deviation)))
    peak = deviation[top]
    if abs(peak) < 1e-5:
        raise MeasureError(f"the kick at {kick * 1e9:.1f} ns moves the node by only {abs(peak) * 1e6:.2f} uV")
    ratio = deviation[top:] / peak
    below = np.nonzero(ratio <= 1 / math.e)[0]
    if not len(below):
        raise MeasureError("the deviation never falls to 1/e of its peak")
    last = np.nonzero(np.abs(ratio) >= floor)[0][-1]
    if last >= len(ratio) - 1:
        raise MeasureError(f"the deviation is still above {floor:.0%} of its peak when the record ends")
    span = slice(below[0], last + 1)
    elapsed = inside[top:][span] - inside[top]
    share = np.abs(ratio[span])
    tau = float(np.max(elapsed / np.log(1 / share)))
    overshoot = float(max(0.0, -np.min(ratio)))
    return tau, overshoot
