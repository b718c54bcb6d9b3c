"""Known-answer tests of the bias noise bench's arithmetic and parsing (no simulation)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def flat_jitter(level, carrier, bandwidth, low=1e4, high=1e8):
    """rms jitter of a flat S_f through a first-order high-pass, in closed form."""
    variance = level / bandwidth * (math.atan(high / bandwidth) - math.atan(low / bandwidth))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def test_flat_frequency_noise_gives_the_closed_form():
    f = np.logspace(3, 9, 61)
    s = np.full_like(f, 1.0e3)
    assert bias_noise.loop_jitter(f, s, 4.5e9) == pytest.approx(flat_jitter(1.0e3, 4.5e9, 5e6), rel=2e-3)


def test_jitter_follows_the_loop_and_the_level():
    f = np.logspace(3, 9, 61)
    s = np.full_like(f, 1.0e3)
    base = bias_noise.loop_jitter(f, s, 4.5e9)
    # four times the noise doubles the jitter; a loop twice as wide takes about 1/sqrt(2) of it
    assert bias_noise.loop_jitter(f, 4 * s, 4.5e9) == pytest.approx(2 * base, rel=1e-9)
    wide = bias_noise.loop_jitter(f, s, 4.5e9, bandwidth=10e6)
    assert wide == pytest.approx(flat_jitter(1.0e3, 4.5e9, 10e6), rel=2e-3)
    assert wide < 0.75 * base


def test_noise_outside_the_band_is_left_out():
    f = np.logspace(3, 9, 601)
    low_only = np.where(f < 5e3, 1e6, 0.0)
    assert bias_noise.loop_jitter(f, low_only, 4.5e9) < 1e-3 * bias_noise.loop_jitter(f, np.full_like(f, 1e6), 4.5e9)


def test_phase_noise_of_a_known_level():
    # -91 dBc/Hz at 1 MHz is S_f = 2 (1 MHz)^2 10^-9.1
    level = 2 * 1e12 * 10 ** -9.1
    assert bias_noise.phase_noise_dbc(level, 1e6) == pytest.approx(-91.0, abs=1e-9)
    assert bias_noise.phase_noise_dbc(level, 2e6) == pytest.approx(-91.0 - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("bad", ["nan", "negative", "falling", "short"])
def test_bad_spectra_fail(bad):
    f = np.logspace(3, 9, 61)
    s = np.full_like(f, 1.0)
    if bad == "nan":
        s[10] = np.nan
    elif bad == "negative":
        s[10] = -1
    elif bad == "falling":
        f = f[::-1]
    else:
        f, s = f[20:], s[20:]
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.loop_jitter(f, s, 4.5e9)


def test_parts_by_device_name():
    assert bias_noise.part_of("n.xbias.nrefp") == "iosc"
    assert bias_noise.part_of("r.xbias.rref") == "iosc"
    assert bias_noise.part_of("n.xpath.nosc") == "fixed"
    assert bias_noise.part_of("r.xpath.rfix") == "fixed"
    assert bias_noise.part_of("r.xpath.rvn") == "vctrl"
    assert bias_noise.part_of("n.xpath.nhead") == "mirrors"
    assert bias_noise.part_of("n.nicp_load") == "other"


def test_resistor_noise_reads_back():
    # a 1 kohm resistor at 25 C alone on its node: onoise is sqrt(4kTR) at every frequency
    data = bias_noise.read_noise(CASES / "noise_1k.raw")
    expected = math.sqrt(4 * BOLTZMANN * 298.15 * 1e3)
    assert data["frequency"][0] == pytest.approx(1e3)
    assert np.allclose(data["onoise_spectrum"], expected, rtol=1e-3)
    assert np.allclose(data["onoise_r1"], expected, rtol=1e-3)


def test_truncated_raw_fails(tmp_path):
    text = (CASES / "noise_1k.raw").read_text()
    broken = tmp_path / "broken.raw"
    broken.write_text(text[: int(len(text) * 0.7)])
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.read_noise(broken)
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.read_noise(tmp_path / "missing.raw")


RING = """.subckt vco vctrl band0 en iosc ckp vdd vss
Nosc iosc iosc vss vss nmos_slvt l=120n nfin=4
Rfix iosc fg {40Meg*rscale}
Nfix fd fg vss vss nmos_slvt l=120n nfin=80
Npb pb pb vdd vdd pmos_slvt l=80n nfin=128
Nhead rail_p pb vdd vdd pmos_slvt l=80n nfin=900
Ntail rail_n nb vss vss nmos_slvt l=80n nfin=900
Nip1 p1 n4 rail_p vdd pmos_slvt l=60n nfin=384
Xbank_p1 p1 sel1 vss vco_bank
Nrp1 rp p4 vdd vdd pmos_slvt l=20n nfin=3
Nckp1 ckp rp vdd vdd pmos_slvt l=20n nfin=8
Cw_p1 p1 vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
.ends vco
"""


def test_bias_copy_keeps_the_bias_path_only():
    text = bias_noise.bias_copy(RING)
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert names == ["Nosc", "Rfix", "Nfix", "Npb", "Nhead", "Ntail", "Cw_pb"]
    assert text.splitlines()[0] == ".subckt vco_bias vctrl en iosc vdd vss pb rail_p rail_n"


def test_bias_copy_without_rails_fails():
    with pytest.raises(bias_noise.NoiseError, match="rail_n"):
        bias_noise.bias_copy(RING.replace("rail_n", "tail_node"))


def test_probe_copy_adds_ports():
    header = bias_noise.probe_copy(RING).splitlines()[1]
    assert header == ".subckt vco_probe vctrl band0 en iosc ckp vdd vss pb rail_p rail_n"


def test_each_test_current_is_on_for_its_own_window():
    windows = [(1e-9, 2e-9), (2.5e-9, 3.5e-9), (4e-9, 5e-9), (5.5e-9, 6.5e-9), (7e-9, 8e-9)]
    lines = bias_noise.step_lines(windows).splitlines()
    assert [line.split()[0] for line in lines] == ["itest_pb", "itest_rail_p", "itest_rail_n"]
    for k, line in enumerate(lines, start=1):
        values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        times, levels = values[0::2], values[1::2]
        on = np.interp(0.5 * (windows[k][0] + windows[k][1]), times, levels)
        off = [np.interp(0.5 * (w[0] + w[1]), times, levels) for j, w in enumerate(windows) if j != k]
        assert on > 0 and not any(off)
    assert lines[1].split()[1:3] == ["vdd", "rail_p"]
    assert lines[2].split()[1:3] == ["rail_n", "vss"]


def test_settle_time_after_the_last_excursion():
    t = np.linspace(0, 3e-6, 3001)
    current = 1e-3 * (1 - np.exp(-np.maximum(t - bias_noise.EN_RISE, 0) / 100e-9))
    # within 0.3 % once exp(-x) < 3e-3, about 5.8 time constants
    expected = 100e-9 * math.log(1 / 3e-3)
    settle, final = bias_noise.settle_time(t, current)
    assert settle == pytest.approx(expected, abs=2e-9)
    assert final == pytest.approx(1e-3, rel=1e-6)


def test_settle_time_of_a_late_step():
    t = np.linspace(0, 3e-6, 3001)
    current = np.where(t > 1.2e-6, 2e-3, 1e-3)
    assert bias_noise.settle_time(t, current)[0] == pytest.approx(1.2e-6 - bias_noise.EN_RISE, abs=2e-9)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(bias_noise.NoiseError, match="moving"):
        bias_noise.settle_time(t, 1e-3 * t / t[-1])
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.settle_time(t[:5], np.ones(5))
