"""Fractional-N mode: the MASH 1-1-1 sequence, a model run from reset, and the quantisation spur and jitter."""

import argparse
import sys
import time

import numpy as np

from . import fit as fitting
from . import model, noise, sim

FREF = model.FREF
WIDTH = 16
RATIO = 14.25
INTEGER_MIN, INTEGER_MAX = 12, 27

# register map
RATIO_ADDRESS = 0x0
FRACTIONAL = 0x80
FRACTION_LOW = 0xC
FRACTION_HIGH = 0xD

RELEASE = 20e-9
WRITE_AT = 30e-9
WRITE_SPACING = 8e-9
LOCK_STOP = 18e-6
LOCK_WINDOW = 20e-12
TAIL_CYCLES = 256
PERIOD_WINDOW = 16
# P and S are read this long before a divided edge, because the counters of
# model/loop.sp load on the prescaler edge that sets div_d 82 ps later
LOAD_LEAD = 100e-12
ACQUIRE = 1e-6
SPECTRUM_CYCLES = 1 << 18
GRID_POINTS = 400


class FractionalError(RuntimeError):
    pass


def split_ratio(ratio):
    """(integer part, fraction word) of a fractional ratio, as written to RATIO and FRACTION."""
    integer = int(np.floor(ratio))
    word = int(round((ratio - integer) * (1 << WIDTH)))
    if word == 1 << WIDTH:
        integer, word = integer + 1, 0
    if not INTEGER_MIN <= integer <= INTEGER_MAX:
        raise FractionalError(f"integer part {integer} of {ratio} lies outside {INTEGER_MIN} to {INTEGER_MAX}")
    return integer, word


def calibration_ratio(ratio):
    """N rounded as the controller rounds it for the band search and the trim."""
    integer, word = split_ratio(ratio)
    return integer + (word >> (WIDTH - 1))


def mash(word, count):
    """The modulator's output over count enabled reference cycles, bit-exact with rtl/mash.sv."""
    if not 0 <= word < 1 << WIDTH:
        raise FractionalError(f"fraction word {word} does not fit {WIDTH} bits")
    modulus = 1 << WIDTH
    sums = [0, 0, 0]
    carry2_last = carry3_last = carry3_before = 0
    out = np.empty(count, dtype=int)
    for k in range(count):
        total1 = sums[0] + word
        total2 = sums[1] + total1 % modulus
        total3 = sums[2] + total2 % modulus
        carry1, carry2, carry3 = total1 >= modulus, total2 >= modulus, total3 >= modulus
        out[k] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before
        sums = [total1 % modulus, total2 % modulus, total3 % modulus]
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return out


def ratio_sequence(integer, word, count, skip=0):
    """The ratios that the controller sends to the divider, one per reference cycle."""
    return integer + mash(word, skip + count)[skip:]


def register_writes(ratio, at=WRITE_AT):
    """Writes that select the fractional ratio: the fraction first, then N with the mode bit."""
    integer, word = split_ratio(ratio)
    data = [(FRACTION_LOW, word & 0xFF), (FRACTION_HIGH, word >> 8), (RATIO_ADDRESS, FRACTIONAL | integer)]
    return [(at + k * WRITE_SPACING, address, value) for k, (address, value) in enumerate(data)]


# model run

def output_errors(result, ratio, after):
    """Output phase error at every divided edge after a time, with the ratio applied to each
    divided cycle and the count of output periods that it lasted.

    Each divided edge is taken against its nearest reference edge, less the accumulated
    phase of the counts, so what is left is the output's error against an ideal clock of
    ratio x 250 MHz. Its mean is removed by the caller, because the start of the sum sets it."""
    times, deviation = fitting.nearest_errors(result.ref, result.div, after)
    applied = []
    for when in times:
        program, swallow = result.bus("p", when - LOAD_LEAD), result.bus("s", when - LOAD_LEAD)
        if program is None or swallow is None:
            raise FractionalError(f"p or s unknown at the divided edge at {when:.4e} s")
        applied.append(3 * program + swallow)
    applied = np.array(applied)
    lengths = np.diff(times)

    # the output period from its neighbours, since the frequency still moves before lock
    window = np.ones(PERIOD_WINDOW)
    local = np.convolve(lengths, window, "same") / np.convolve(applied[:-1], window, "same")
    counts = lengths / local
    measured = np.round(counts).astype(int)
    ragged = np.flatnonzero(np.abs(counts - measured) > 0.25)
    if ragged.size:
        k = ragged[0]
        raise FractionalError(f"divided cycle at {times[k]:.4e} s lasted {counts[k]:.2f} output periods")
    accumulated = np.concatenate(([0.0], np.cumsum(measured - ratio))) / (ratio * FREF)
    return times, deviation - accumulated, applied, measured


def lock_figures(result, ratio, log=print):
    """Lock time from reset release and the output phase error over the last reference cycles.

    With no lock flag, or an error still outside 20 ps at the end, the lock time is the
    whole run, so that a limit on it fails."""
    if result.rises("cal_fail", after=RELEASE).size:
        raise FractionalError(f"N = {ratio}: cal_fail rose during the run")
    enabled = result.rises("pfd_en", after=RELEASE)
    flags = result.rises("lock", after=RELEASE)
    if not enabled.size:
        raise FractionalError(f"N = {ratio}: the loop was never released")
    # the first cycles after release are left out, because the output frequency still
    # slews there too fast for a count of its periods
    times, errors, applied, measured = output_errors(result, ratio, enabled[-1] + ACQUIRE)
    if times.size < TAIL_CYCLES + 2:
        raise FractionalError(f"N = {ratio}: {times.size} divided edges after release")
    tail = slice(-TAIL_CYCLES, None)
    errors = errors - errors[tail].mean()
    settled = fitting.settled_from(times, errors, LOCK_WINDOW)
    if flags.size and settled is not None:
        locked = max(flags[0], settled) - RELEASE
        log(f"# N = {ratio}: lock flag at {(flags[0] - RELEASE) * 1e6:.3f} us, output phase error within "
            f"20 ps from {(settled - RELEASE) * 1e6:.3f} us")
    else:
        locked = result.time[-1] - RELEASE if result.time.size else times[-1] - RELEASE
        log(f"# N = {ratio}: no lock within the run (flag {'seen' if flags.size else 'never'}, error "
            f"{'settled' if settled is not None else 'not settled'})")
    elapsed = times[-1] - times[-TAIL_CYCLES - 1]
    frequency = measured[-TAIL_CYCLES:].sum() / elapsed
    wrong = measured != applied[:-1]
    after_flag = times[:-1] > flags[0] if flags.size else np.zeros(wrong.size, dtype=bool)
    if np.any(wrong & ~after_flag):
        log(f"# N = {ratio}: {int(np.sum(wrong & ~after_flag))} divided cycles before the lock flag "
            f"did not last the ratio read at their load")
    return {
        "frac_lock_us": locked * 1e6,
        "frac_error_rms_ps": float(np.sqrt(np.mean(errors[tail] ** 2))) * 1e12,
        "frac_error_ps": float(np.max(np.abs(errors[tail]))) * 1e12,
        "frac_frequency_ppm": (frequency / (ratio * FREF) - 1) * 1e6,
        "frac_wrong_cycles": int(np.sum(wrong & after_flag)),
        "frac_ratio_min": int(applied.min()),
        "frac_ratio_max": int(applied.max()),
        "frac_band": result.bus("band", times[-1]),
        "frac_code": result.bus("icp", times[-1]),
    }


def run(fit, entry, ratio=RATIO, tstop=LOCK_STOP, name=None, log=print):
    """Lock from reset with the RTL in fractional mode; figures named frac_*."""
    if fit.get("corner") not in (None, entry["name"]):
        raise FractionalError(f"fit of corner {fit.get('corner')} run at corner {entry['name']}")
    result = model.run(fit, "rtl", tstop, rst_release=RELEASE, writes=register_writes(ratio),
                       name=name or f"frac{ratio:g}".replace(".", "p"))
    return lock_figures(result, ratio, log)


# quantisation noise

def phase_sequence(word, count):
    """The divider's phase error from the modulator alone, in output cycles, one value per reference cycle."""
    steps = mash(word, count) - word / (1 << WIDTH)
    return np.cumsum(steps)


def quantisation_noise(word, transfer, carrier, low=noise.LOW, high=noise.HIGH, cycles=SPECTRUM_CYCLES):
    """(worst spur in dBc, rms jitter in s) of the modulator's noise at the output.

    transfer(f) is the closed loop from divided phase to output phase, 1 at low frequency.
    The jitter integrates (2 pi)^2 / 12 x 2 / fref x |2 sin(pi f / fref)|^4 x |H|^2 (one-sided,
    MASH 1-1-1 error shaped by (1 - z^-1)^3 and taken from frequency to phase). The spurs are the
    lines of the modulator's own phase sequence over a whole number of its periods, each
    sideband half the line's phase amplitude."""
    if not 0 < low < high <= FREF / 2:
        raise FractionalError(f"band {low:.3g} to {high:.3g} Hz does not fit below fref / 2")
    f = np.logspace(np.log10(low), np.log10(high), GRID_POINTS)
    shaped = (2 * np.pi) ** 2 / 12 * 2 / FREF * (2 * np.sin(np.pi * f / FREF)) ** 4
    spectrum = shaped * np.abs(transfer(f)) ** 2
    jitter = noise.jitter(f, spectrum, carrier, low=low, high=high)

    if word == 0:
        return -np.inf, jitter
    phase = 2 * np.pi * phase_sequence(word, 2 * cycles)[cycles:]
    lines = 2 * np.abs(np.fft.rfft(phase - phase.mean())) / cycles
    bins = np.fft.rfftfreq(cycles, 1 / FREF)
    inside = (bins >= low) & (bins <= high)
    if not inside.any():
        return -np.inf, jitter
    sidebands = lines[inside] / 2 * np.abs(transfer(bins[inside]))
    return float(20 * np.log10(np.max(sidebands))), jitter


def loop_noise(fit, ratio=RATIO):
    """frac_spur_dbc and frac_jitter_ps at the output, through the fit's own closed loop."""
    integer, word = split_ratio(ratio)
    counted = calibration_ratio(ratio)
    band = fitting.search_band(fit, counted)
    code, _ = fitting.trim_code(fit, band, counted)
    if fitting.lock_point(fit, band, ratio) is None:
        raise FractionalError(f"band {band} does not reach {ratio} x 250 MHz")

    def transfer(frequencies):
        closed, _ = noise.loop_transfer(fit, band, ratio, code, frequencies)
        return closed

    spur, jitter = quantisation_noise(word, transfer, ratio * FREF)
    return {"frac_spur_dbc": spur, "frac_jitter_ps": jitter * 1e12}


def main():
    parser = argparse.ArgumentParser(description="fit one corner, then the fractional lock run and its noise")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--ratio", type=float, default=RATIO)
    args = parser.parse_args()
    started = time.time()
    entry = sim.corner(args.corner)
    fit, _ = fitting.measure(entry["name"], args.jobs, log=lambda line: print(line, flush=True))
    print(f"fit_s = {time.time() - started:.0f}", flush=True)
    figures = loop_noise(fit, args.ratio)
    figures.update(run(fit, entry, args.ratio))
    sim.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FractionalError, model.ModelError, fitting.FitError, sim.SimulationError, noise.NoiseError) as error:
        print(f"fractional run failed: {error}", file=sys.stderr)
        sys.exit(1)
