import numpy as np
import pytest

from mbatspc import fractional

FREF = fractional.FREF


def test_mash_matches_the_rtl():
    # first values of rtl/mash.sv in Icarus for 0x4000 and 0xA5C3
    assert fractional.mash(0x4000, 8).tolist() == [0, 1, -1, 2, -2, 3, -2, 1]
    assert fractional.mash(0xA5C3, 20).tolist() == [0, 2, 0, 0, 2, 0, 0, 1, 1, 1, 0, 0, 2, 0, 1, 0, 1, 1, 0, 1]


@pytest.mark.parametrize("word", [0x0001, 0x1235, 0xA5C3, 0xFFFF])
def test_mash_mean_and_range(word):
    out = fractional.mash(word, 1 << 16)
    assert abs(out.sum() - word) <= 1
    assert out.min() >= -3 and out.max() <= 4


def test_split_ratio_and_writes():
    assert fractional.split_ratio(14.25) == (14, 0x4000)
    assert fractional.calibration_ratio(14.25) == 14
    assert fractional.calibration_ratio(14.5) == 15
    writes = fractional.register_writes(14.25, at=0.0)
    assert [(address, data) for _, address, data in writes] == [(0xC, 0x00), (0xD, 0x40), (0x0, 0x8E)]
    assert all(b[0] - a[0] >= 4e-9 for a, b in zip(writes, writes[1:]))
    for bad in (11.5, 28.0, 8.25):
        with pytest.raises(fractional.FractionalError):
            fractional.split_ratio(bad)
    with pytest.raises(fractional.FractionalError):
        fractional.mash(1 << 16, 4)


def flat(frequencies):
    return np.ones_like(frequencies)


def test_quantisation_jitter_known_answer():
    low, high, carrier = 1e4, 1e8, 3.5625e9
    a = np.pi / FREF

    # integral of 16 sin^4(a f)
    def primitive(f):
        return 16 * (3 * f / 8 - np.sin(2 * a * f) / (4 * a) + np.sin(4 * a * f) / (32 * a))

    variance = (2 * np.pi) ** 2 / 12 * 2 / FREF * (primitive(high) - primitive(low))
    expected = np.sqrt(variance) / (2 * np.pi * carrier)
    _, jitter = fractional.quantisation_noise(0x4000, flat, carrier, low, high)
    assert jitter == pytest.approx(expected, rel=0.02)


def test_quantisation_spur_known_answer():
    # 0x4000 repeats every 8 cycles, so its phase has lines at fref/8, 2 fref/8 and 3 fref/8
    phase = 2 * np.pi * np.array([-0.25, 0.5, -0.75, 1.0, -1.25, 1.5, -0.75, 0.0])
    lines = {m: 2 * abs(np.sum((phase - phase.mean()) * np.exp(-2j * np.pi * m * np.arange(8) / 8))) / 8
             for m in (1, 2, 3)}
    expected = 20 * np.log10(max(lines.values()) / 2)
    spur, _ = fractional.quantisation_noise(0x4000, flat, 3.5625e9)
    assert spur == pytest.approx(expected, abs=0.05)

    # the worst line after the loop, whichever side it lies on
    def weight(line):
        return lambda f: np.where(np.abs(f - line * FREF / 8) < 1e3, 1.0, 1e-3)

    for line in (1, 3):
        spur, _ = fractional.quantisation_noise(0x4000, weight(line), 3.5625e9)
        assert spur == pytest.approx(20 * np.log10(lines[line] / 2), abs=0.05)
    assert lines[1] != pytest.approx(lines[3])


def test_quantisation_rejects_a_band_past_nyquist():
    with pytest.raises(fractional.FractionalError):
        fractional.quantisation_noise(0x4000, flat, 3.5625e9, 1e4, 2e8)


class FakeRun:
    """Edges of a locked fractional loop whose output carries a known error."""

    def __init__(self, ratio, count, error, wrong_at=None):
        integer, word = fractional.split_ratio(ratio)
        self.applied = integer + fractional.mash(word, count)
        period = 1 / (ratio * FREF)
        start = 2e-6
        cycles = np.concatenate(([0], np.cumsum(self.applied[:-1])))
        self.div = start + cycles * period + error(np.arange(count))
        self.ref = start + np.arange(-2, count + 2) / FREF
        if wrong_at is not None:
            self.applied = self.applied.copy()
            self.applied[wrong_at] += 1
        self.release = start - fractional.ACQUIRE - 0.2e-6
        self.time = np.array([0.0, self.div[-1] + 1e-9])
        self.flag = True

    def bus(self, name, when):
        k = int(np.searchsorted(self.div, when + 1e-9)) - 1
        ratio = int(self.applied[max(k, 0)])
        return {"p": ratio // 3, "s": ratio % 3, "band": 7, "icp": 5}[name]

    def rises(self, name, after=0.0):
        flags = [self.release + 0.3e-6] if self.flag else []
        times = {"pfd_en": [self.release], "lock": flags, "cal_fail": []}[name]
        return np.array([t for t in times if t > after])


def test_output_errors_recover_the_output_error():
    def error(k):
        return 5e-12 * np.sin(2 * np.pi * k / 32)

    run = FakeRun(14.25, 600, error)
    times, errors, applied, measured = fractional.output_errors(run, 14.25, run.release)
    assert applied.tolist() == run.applied.tolist()
    assert measured.tolist() == run.applied[:-1].tolist()
    assert np.allclose(errors - errors.mean(), error(np.arange(600)) - error(np.arange(600)).mean(), atol=1e-15)

    figures = fractional.lock_figures(run, 14.25)
    assert figures["frac_error_ps"] == pytest.approx(5.0, rel=0.02)
    assert figures["frac_error_rms_ps"] == pytest.approx(5.0 / np.sqrt(2), rel=0.01)
    assert abs(figures["frac_frequency_ppm"]) < 0.1
    assert figures["frac_ratio_min"] == 12 and figures["frac_ratio_max"] == 17
    assert figures["frac_wrong_cycles"] == 0


def test_a_cycle_off_its_ratio_is_counted():
    run = FakeRun(14.25, 300, lambda k: 0.0 * k, wrong_at=100)
    figures = fractional.lock_figures(run, 14.25, log=lambda line: None)
    assert figures["frac_wrong_cycles"] == 1
    assert figures["frac_error_ps"] < 1e-3


def test_a_ragged_cycle_fails():
    run = FakeRun(14.25, 300, lambda k: np.where(k == 150, 120e-12, 0.0))
    with pytest.raises(fractional.FractionalError):
        fractional.output_errors(run, 14.25, run.release)


def test_no_lock_counts_the_whole_run():
    run = FakeRun(14.25, 300, lambda k: 0.0 * k)
    run.flag = False
    figures = fractional.lock_figures(run, 14.25, log=lambda line: None)
    assert figures["frac_lock_us"] == pytest.approx((run.time[-1] - fractional.RELEASE) * 1e6)
