"""Measurements on pairs of loop runs from one state: cycle counts, pump charge, step error."""

import numpy as np

from .measure import MeasureError, _times


def count_error(ring_rises, divided_rises, ratio):
    """Largest |ring cycles between consecutive divided edges - ratio|.

    Every ring rise in (d[k], d[k+1]] counts for the interval that ends at d[k+1], so a
    constant divider delay shorter than a ring period drops out."""
    ring = _times(ring_rises, "ring")
    divided = _times(divided_rises, "divided")
    if divided.size < 2:
        raise MeasureError(f"{divided.size} divided edges, need two or more to count a cycle")
    if int(ratio) != ratio or ratio < 1:
        raise MeasureError(f"ratio must be a whole number, got {ratio}")
    if ring.size < 2 or ring[0] > divided[0] or ring[-1] < divided[-1]:
        raise MeasureError("the ring edges do not span the divided edges "
                           f"({divided[0]:.6e} to {divided[-1]:.6e} s)")
    counts = np.diff(np.searchsorted(ring, divided, side="right"))
    return int(np.max(np.abs(counts - int(ratio)))), counts


def net_charge(time, c1_node, vctrl, c1, c2, start, stop):
    """Charge the pump put on the filter between two instants, C1 dV(nc1) + C2 dV(vctrl)."""
    time = _times(time, "sample")
    c1_node = np.asarray(c1_node, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if c1_node.shape != time.shape or vctrl.shape != time.shape:
        raise MeasureError(f"{time.size} times but {c1_node.size} and {vctrl.size} samples")
    if not (np.isfinite(c1_node).all() and np.isfinite(vctrl).all()):
        raise MeasureError("a filter voltage is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"instants {start:.6e} and {stop:.6e} s lie outside the record "
                           f"({time[0]:.6e} to {time[-1]:.6e} s)")
    if not (c1 > 0 and c2 > 0):
        raise MeasureError(f"capacitors must be positive, got {c1} and {c2}")

    def change(v):
        return float(np.interp(stop, time, v) - np.interp(start, time, v))

    return c1 * change(c1_node) + c2 * change(vctrl)


def sign_ok(charge_plus, charge_minus, offset):
    """1 when the charge of the +offset run less that of the -offset run opposes the offset.

    offset is the reference's phase offset in seconds, positive when the reference is
    late. A late reference leaves the divided clock ahead, and the pump must pull vctrl
    down to slow the ring, so the difference must have the offset's opposite sign."""
    values = np.array([charge_plus, charge_minus, offset], dtype=float)
    if not np.isfinite(values).all() or offset == 0:
        raise MeasureError(f"charges {charge_plus}, {charge_minus} and offset {offset} must be finite, "
                           "the offset not zero")
    difference = charge_plus - charge_minus
    if difference == 0:
        raise MeasureError("the two runs put the same charge on the filter")
    return int(np.sign(difference) == -np.sign(offset))


def step_error(ref_plain, div_plain, ref_step, div_step, tolerance=0.05e-12):
    """e(k): the divided edge's shift between two runs less the reference edge's shift.

    The runs must share every edge before the step within tolerance, and hold the same
    number of reference edges. k = 0 is the divided edge that pairs with the first
    shifted reference edge, so e(0) is minus the step."""
    ref_plain, ref_step = _times(ref_plain, "plain reference"), _times(ref_step, "stepped reference")
    div_plain, div_step = _times(div_plain, "plain divided"), _times(div_step, "stepped divided")
    if ref_plain.size != ref_step.size or ref_plain.size < 3:
        raise MeasureError(f"{ref_plain.size} and {ref_step.size} reference edges, need one count of 3 or more")
    shift = ref_step - ref_plain
    moved = np.flatnonzero(np.abs(shift) > tolerance)
    if not moved.size:
        raise MeasureError("the reference never moves between the runs")
    first = moved[0]
    # At the pins the step can differ by a small fraction from edge to edge, since the
    # detector's input loads its driver a little differently; e(k) takes each edge's own.
    if first == 0 or np.any(np.abs(shift[first:] - shift[first]) > 0.1 * abs(shift[first])):
        raise MeasureError("the reference shift is not one step after the first edge")

    # pair each divided edge inside the reference record with the nearest plain reference edge
    period = float(np.median(np.diff(ref_plain)))
    div_plain = div_plain[(div_plain >= ref_plain[0] - period / 2) & (div_plain <= ref_plain[-1] + period / 2)]
    div_step = div_step[(div_step >= ref_plain[0] - period / 2) & (div_step <= ref_plain[-1] + period / 2)]
    if div_plain.size < 2 or div_step.size < 2 or abs(div_plain[0] - div_step[0]) > period / 2:
        raise MeasureError(f"{div_plain.size} and {div_step.size} divided edges within the reference record")
    count = min(div_plain.size, div_step.size)
    div_plain, div_step = div_plain[:count], div_step[:count]
    index = np.clip(np.searchsorted(ref_plain, div_plain), 1, ref_plain.size - 1)
    index -= (div_plain - ref_plain[index - 1]) < (ref_plain[index] - div_plain)
    if np.any(np.abs(div_plain - ref_plain[index]) > period / 2):
        raise MeasureError("a divided edge lies more than half a period from every reference edge")
    if np.any(np.diff(index) != 1):
        raise MeasureError("the divided edges skip or repeat a reference cycle")
    before = index < first
    if not before.any():
        raise MeasureError("no divided edge before the step to show that the runs start alike")
    worst = float(np.max(np.abs(div_step[before] - div_plain[before])))
    if worst > tolerance:
        raise MeasureError(f"the runs differ by {worst * 1e12:.3f} ps before the step")
    after = index >= first
    return (div_step[after] - div_plain[after]) - shift[index[after]]


def far_peak(errors, cycles=60):
    """Largest excursion of e(k) past zero on the side away from e(0), within cycles, signed.

    Zero when e(k) never crosses."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or not np.isfinite(errors[:cycles]).all():
        raise MeasureError(f"{errors.size} finite values of e(k), need {cycles}")
    if errors[0] == 0:
        raise MeasureError("e(0) is zero: no step to respond to")
    side = -np.sign(errors[0])
    beyond = side * errors[:cycles]
    return float(side * max(0.0, float(np.max(beyond))))


def residual(errors, k=40):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= k or not np.isfinite(errors[k]):
        raise MeasureError(f"{errors.size} values of e(k), need e({k})")
    return float(errors[k])


def percent_error(model_value, transistor_value):
    """|model - transistors| / |transistors| x 100."""
    if not (np.isfinite(model_value) and np.isfinite(transistor_value)):
        raise MeasureError(f"values {model_value} and {transistor_value} must be finite")
    if transistor_value == 0:
        raise MeasureError("the transistors' value is zero, so no percentage of it exists")
    return float(abs(model_value - transistor_value) / abs(transistor_value) * 100)
