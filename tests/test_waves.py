from pathlib import Path

import numpy as np
import pytest

from mbatspc.waves import WaveError, read_raw, read_waves, read_wrdata

# Both files come from one `ngspice -b rc.sp` run of the deck beside them.
CASES = Path(__file__).parent / "cases"
WRDATA = CASES / "rc_wrdata.txt"
RAW = CASES / "rc.raw"


def test_wrdata_reads_rc_step():
    waves = read_wrdata(WRDATA)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["time"].size == 83

    # one time constant after the input ramp's midpoint (100 ps + 7.5 ps)
    at = 1.1075e-9
    assert np.interp(at, waves["time"], waves["v(a)"]) == pytest.approx(0.7, abs=1e-6)
    assert np.interp(at, waves["time"], waves["v(b)"]) == pytest.approx(0.7 * (1 - np.exp(-1)), abs=1e-3)


def test_raw_matches_wrdata():
    text = read_wrdata(WRDATA)
    raw = read_raw(RAW)
    assert list(raw) == list(text)
    for name in text:
        assert np.allclose(raw[name], text[name], rtol=1e-7, atol=1e-12)


@pytest.mark.parametrize("path", [WRDATA, RAW])
def test_read_waves_picks_format_and_vectors(path):
    waves = read_waves(path, ["v(b)"])
    assert list(waves) == ["time", "v(b)"]
    with pytest.raises(WaveError, match="no vector v\\(c\\)"):
        read_waves(path, ["v(b)", "v(c)"])


# bad files

@pytest.mark.parametrize("reader", [read_wrdata, read_raw, read_waves])
def test_missing_and_empty_files_fail(tmp_path, reader):
    with pytest.raises(WaveError, match="no such"):
        reader(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveError, match="empty"):
        reader(tmp_path / "empty.txt")


def edited(tmp_path, row, text):
    lines = WRDATA.read_text().splitlines()
    lines[row] = text
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("row, text, message", [
    (5, " 1.0e-12  0.0  abc", "line 6: 'abc' is not a number"),
    (5, " 1.0e-12  0.0", "line 6 has 2 fields"),
    (5, " 1.0e-12  0.0  nan", "line 6 holds a value that is not finite"),
    (5, " 1.0e-14  0.0  0.0", "time steps back at line 6"),
    (0, " time v(a) time", "repeated vector names"),
    (0, " 0.0 0.0 0.0", "expected the vector names"),
])
def test_garbled_wrdata_fails(tmp_path, row, text, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(edited(tmp_path, row, text))


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(WaveError, match="no data rows"):
        read_wrdata(path)


@pytest.mark.parametrize("cut, message", [(-8, "truncated"), (8, "more than one plot")])
def test_raw_with_wrong_length_fails(tmp_path, cut, message):
    blob = RAW.read_bytes()
    path = tmp_path / "bad.raw"
    path.write_bytes(blob[:cut] if cut < 0 else blob + bytes(cut))
    with pytest.raises(WaveError, match=message):
        read_raw(path)


def test_ascii_raw_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_bytes(RAW.read_bytes().split(b"Binary:")[0] + b"Values:\n 0\t0.0\n")
    with pytest.raises(WaveError, match="ASCII raw"):
        read_raw(path)
