"""Edge, frequency and phase-error measurements on transient waveforms (times in seconds)."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .waves import WaveError, read_waves

__all__ = ["MeasureError", "WaveError", "Edges", "FrequencyDuty", "PhaseTrace", "crossings",
           "edges", "frequency_and_duty", "frequency_and_duty_from_edges", "phase_trace",
           "phase_errors", "lock_error", "lock_error_from_file", "phase_trace_from_file"]


class MeasureError(ValueError):
    pass


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, need at least 2")
    for label, values in (("time", t), ("signal", v)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{label} is not finite at sample {bad[0]} ({values[bad[0]]})")
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        raise MeasureError(f"time steps back at sample {back[0] + 1} ({t[back[0]]:.6e} to {t[back[0] + 1]:.6e} s)")
    return t, v


def _times(values, label):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{label} edge times must be 1-D, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise MeasureError(f"{label} edge times hold a value that is not finite")
    repeat = np.flatnonzero(np.diff(values) <= 0)
    if repeat.size:
        raise MeasureError(f"{label} edge times do not increase at index {repeat[0] + 1} "
                           f"({values[repeat[0]]:.6e} then {values[repeat[0] + 1]:.6e} s)")
    return values


def crossings(t, v, level, direction="rise", hysteresis=0.0):
    """Interpolated times at which v crosses level in one direction.

    With hysteresis h an edge counts only once v has gone from below level - h
    to above level + h (or back, for "fall"), so ringing inside that band adds
    no edge. Its time is the last crossing of level before the far threshold,
    linearly interpolated between the two samples around it. A record that
    starts inside the band gives no edge until v has settled on one side."""
    t, v = _record(t, v)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if not (np.isfinite(level) and np.isfinite(hysteresis) and hysteresis >= 0):
        raise MeasureError(f"bad level {level} or hysteresis {hysteresis}")
    if direction == "fall":
        v, level = -v, -level

    # Schmitt state, held through the band
    state = np.where(v > level + hysteresis, 1, np.where(v < level - hysteresis, -1, 0))
    held = state[np.maximum.accumulate(np.where(state != 0, np.arange(v.size), 0))]
    arrive = np.flatnonzero((held[:-1] == -1) & (held[1:] == 1)) + 1

    # last crossing of level before each arrival
    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    i = upward[np.searchsorted(upward, arrive) - 1]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


@dataclass(frozen=True)
class Edges:
    """Rising and falling edge times of one clock, with its level before the first edge.

    The lists must alternate, starting with a rise when start is "low" and with a
    fall when it is "high". Two rises in a row, or the two lists swapped against
    the clock's own start level, raise MeasureError on construction."""
    rises: np.ndarray
    falls: np.ndarray
    start: str = "low"

    def __post_init__(self):
        rises = _times(self.rises, "rising")
        falls = _times(self.falls, "falling")
        if self.start not in ("low", "high"):
            raise MeasureError(f"start must be 'low' or 'high', got {self.start!r}")
        object.__setattr__(self, "rises", rises)
        object.__setattr__(self, "falls", falls)

        # alternation
        times = np.concatenate([rises, falls])
        rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
        order = np.argsort(times, kind="stable")
        times, rising = times[order], rising[order]
        expected = (np.arange(times.size) % 2 == 0) == (self.start == "low")
        wrong = np.flatnonzero(rising != expected)
        if wrong.size:
            k = wrong[0]
            kind = "rising" if rising[k] else "falling"
            if k == 0:
                raise MeasureError(f"the clock starts {self.start} but its first edge is {kind} "
                                   f"at {times[0]:.6e} s (rise and fall swapped)")
            raise MeasureError(f"two {kind} edges in a row at {times[k - 1]:.6e} and {times[k]:.6e} s")

    def after(self, time):
        """The edges at or after time, with the start level that then holds."""
        rises = self.rises[self.rises >= time]
        falls = self.falls[self.falls >= time]
        dropped = self.rises.size - rises.size + self.falls.size - falls.size
        flip = {"low": "high", "high": "low"}
        return Edges(rises, falls, self.start if dropped % 2 == 0 else flip[self.start])


def edges(t, v, vdd, start=None, hysteresis=0.1):
    """Edges at vdd/2 with a band of +-hysteresis*vdd.

    start ("low" or "high") is the level the caller expects before the first
    edge, and a clock that starts the other way raises."""
    t, v = _record(t, v)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if not 0 <= hysteresis < 0.5:
        raise MeasureError(f"hysteresis must be a fraction of vdd below 0.5, got {hysteresis}")
    level, band = vdd / 2, hysteresis * vdd
    rises = crossings(t, v, level, "rise", band)
    falls = crossings(t, v, level, "fall", band)
    if not rises.size and not falls.size:
        raise MeasureError(f"no edge: the signal spans {v.min():.4g} to {v.max():.4g} V and never "
                           f"crosses both {level - band:.4g} and {level + band:.4g} V")

    settled = np.flatnonzero(np.abs(v - level) > band)[0]
    found = Edges(rises, falls, "high" if v[settled] > level else "low")
    if start is not None and start != found.start:
        raise MeasureError(f"the clock starts {found.start}, expected {start}")
    return found


class FrequencyDuty(NamedTuple):
    frequency: float
    duty: float


def frequency_and_duty(t, v, vdd, min_cycles=3, after=None):
    """Mean frequency over whole cycles between the first and last rising edge,
    and the mean of high time over period.

    Edges before after (seconds) are left out, to skip a start-up."""
    t, v = _record(t, v)
    found = edges(t, v, vdd)
    if after is not None:
        found = found.after(after)
    return frequency_and_duty_from_edges(found, t[-1], min_cycles)


def frequency_and_duty_from_edges(found, end, min_cycles=3):
    """As frequency_and_duty, from an Edges object and the record's end time.

    Raises when there are fewer than min_cycles whole cycles, when one period is
    off the median by more than half (a pause or a glitch), and when the last
    edge comes more than 1.5 periods before the end (the clock stopped)."""
    if not isinstance(found, Edges):
        raise MeasureError(f"expected Edges, got {type(found).__name__}")
    if int(min_cycles) != min_cycles or min_cycles < 1:
        raise MeasureError(f"min_cycles must be a whole number of at least 1, got {min_cycles}")
    rises, falls = found.rises, found.falls
    cycles = rises.size - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} whole cycles, need at least {min_cycles} "
                           "(record truncated or clock not running)")

    # regularity
    periods = np.diff(rises)
    typical = np.median(periods)
    odd = np.flatnonzero((periods > 1.5 * typical) | (periods < 0.5 * typical))
    if odd.size:
        k = odd[0]
        raise MeasureError(f"period of {periods[k] * 1e12:.2f} ps from the rise at {rises[k]:.6e} s "
                           f"against a median of {typical * 1e12:.2f} ps (clock pauses or glitches)")

    # clock still running at the end
    period = (rises[-1] - rises[0]) / cycles
    last = max(rises[-1], falls[-1]) if falls.size else rises[-1]
    if not np.isfinite(end) or end < last:
        raise MeasureError(f"record end {end} s lies before the last edge at {last:.6e} s")
    if end - last > 1.5 * period:
        raise MeasureError(f"clock stops: last edge at {last:.6e} s, record ends "
                           f"{(end - last) / period:.1f} periods later at {end:.6e} s")

    # high time after each rise
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return FrequencyDuty(float(1 / period), float(np.mean(high / periods)))


@dataclass(frozen=True)
class PhaseTrace:
    """Paired rising edges and the error div - ref of each pair (positive when div lags)."""
    reference: np.ndarray
    divided: np.ndarray
    error: np.ndarray


def _rising(found, label):
    return found.rises if isinstance(found, Edges) else _times(found, label)


def phase_trace(ref_edges, div_edges):
    """Pair every divided rising edge with the nearest reference rising edge.

    Either argument is an Edges object or an array of rising-edge times.
    Divided edges beyond half a period outside the reference record are left
    out, since their partner is not in the record. Pairs must take consecutive
    reference edges, and the divided interval must match the reference one
    within half a period, so a missing or extra edge or a cycle slip raises."""
    ref = _rising(ref_edges, "reference")
    div = _rising(div_edges, "divided")
    if ref.size < 2:
        raise MeasureError(f"{ref.size} reference rising edges, need at least 2")

    # reference must be regular
    spacing = np.diff(ref)
    period = np.median(spacing)
    odd = np.flatnonzero(np.abs(spacing - period) > 0.5 * period)
    if odd.size:
        k = odd[0]
        raise MeasureError(f"reference edges at {ref[k]:.6e} and {ref[k + 1]:.6e} s are "
                           f"{spacing[k] * 1e12:.1f} ps apart against a period of {period * 1e12:.1f} ps")

    # nearest reference edge
    div = div[(div >= ref[0] - period / 2) & (div <= ref[-1] + period / 2)]
    if not div.size:
        raise MeasureError(f"no divided rising edge within the reference record "
                           f"({ref[0]:.6e} to {ref[-1]:.6e} s)")
    index = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    index -= (div - ref[index - 1]) < (ref[index] - div)
    error = div - ref[index]

    # pairing checks
    far = np.flatnonzero(np.abs(error) > period / 2)
    if far.size:
        raise MeasureError(f"divided edge at {div[far[0]]:.6e} s is {error[far[0]] * 1e12:.1f} ps "
                           "from the nearest reference edge, more than half a period")
    step = np.diff(index)
    if (step == 0).any():
        k = np.flatnonzero(step == 0)[0]
        raise MeasureError(f"divided edges at {div[k]:.6e} and {div[k + 1]:.6e} s both pair with "
                           f"the reference edge at {ref[index[k]]:.6e} s (extra divided edge)")
    if (step > 1).any():
        k = np.flatnonzero(step > 1)[0]
        raise MeasureError(f"no divided edge for {step[k] - 1} reference edge(s) after {ref[index[k]]:.6e} s "
                           "(missing divided edge or cycle slip)")
    jump = np.flatnonzero(np.abs(np.diff(error)) > period / 2)
    if jump.size:
        k = jump[0]
        raise MeasureError(f"phase error jumps from {error[k] * 1e12:.1f} to {error[k + 1] * 1e12:.1f} ps "
                           f"at {div[k + 1]:.6e} s, more than half a reference period")
    return PhaseTrace(ref[index], div, error)


def phase_errors(ref_edges, div_edges):
    """Signed phase error in seconds of each divided rising edge, positive when it lags."""
    return phase_trace(ref_edges, div_edges).error


def lock_error(ref_edges, div_edges, cycles=10):
    """Largest |phase error| over the last cycles reference cycles, in seconds."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles}")
    trace = phase_trace(ref_edges, div_edges)
    if trace.error.size < cycles:
        raise MeasureError(f"{trace.error.size} paired edges, need the last {cycles}")

    # A divided clock that stops early would leave the last cycles unmeasured, so
    # allow only the final reference edge, whose partner may fall past the end.
    ref = _rising(ref_edges, "reference")
    unpaired = ref.size - 1 - np.searchsorted(ref, trace.reference[-1])
    if unpaired > 1:
        raise MeasureError(f"divided clock stops: no divided edge for the last {unpaired} reference edges")
    return float(np.max(np.abs(trace.error[-cycles:])))


def _file_edges(path, ref, div, vdd):
    waves = read_waves(path, [ref, div])
    return edges(waves["time"], waves[ref], vdd), edges(waves["time"], waves[div], vdd)


def lock_error_from_file(path, ref="v(ref)", div="v(div_out)", vdd=0.7, cycles=10):
    """Lock error in seconds from a wrdata or binary raw file."""
    return lock_error(*_file_edges(path, ref, div, vdd), cycles=cycles)


def phase_trace_from_file(path, ref="v(ref)", div="v(div_out)", vdd=0.7):
    """Every paired edge and its phase error, for a lock-transient plot."""
    return phase_trace(*_file_edges(path, ref, div, vdd))
