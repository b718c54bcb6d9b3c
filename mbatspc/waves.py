"""Transient waveforms from ngspice: wrdata text and binary raw files."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_waves(path, names=None):
    """Read either format, told apart by the raw file's title line."""
    blob = _load(path)
    if blob.startswith(b"Title:"):
        return _raw(path, blob, names)
    return _wrdata(path, blob, names)


def read_wrdata(path, names=None):
    """Columns of `wrdata` written with wr_singlescale and wr_vecnames set.

    Returns a dict of float arrays keyed "time" and by each requested name
    (every column when names is None)."""
    return _wrdata(path, _load(path), names)


def read_raw(path, names=None):
    """The one plot of a binary raw file (`set filetype=binary`, `write`)."""
    return _raw(path, _load(path), names)


def _load(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such waveform file") from None
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    if not blob.strip():
        raise WaveError(f"{path}: file is empty")
    return blob


def _wrdata(path, blob, names):
    if blob.startswith(b"Title:"):
        raise WaveError(f"{path}: this is a raw file, not wrdata text")
    try:
        text = blob.decode("ascii")
    except UnicodeDecodeError as error:
        raise WaveError(f"{path}: not text (byte {error.start} is not ASCII)") from None

    # header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    number, header = lines[0]
    if _numeric(header[0]):
        raise WaveError(f"{path}: line {number} holds numbers, expected the vector names "
                        "(set wr_vecnames before wrdata)")
    body = lines[1:]
    if not body:
        raise WaveError(f"{path}: header but no data rows")

    # rows
    short = next(((n, row) for n, row in body if len(row) != len(header)), None)
    if short:
        raise WaveError(f"{path}: line {short[0]} has {len(short[1])} fields, "
                        f"the header names {len(header)}")
    try:
        values = np.array([row for _, row in body], dtype=float)
    except ValueError:
        for n, row in body:
            bad = next((field for field in row if not _numeric(field)), None)
            if bad is not None:
                raise WaveError(f"{path}: line {n}: {bad!r} is not a number") from None
        raise WaveError(f"{path}: a data row does not parse as numbers") from None
    return _columns(path, header, values, [n for n, _ in body], names)


def _raw(path, blob, names):
    at = blob.find(b"\nBinary:\n")
    if at < 0:
        kind = "an ASCII raw file (set filetype=binary)" if b"\nValues:" in blob else "no Binary: section"
        raise WaveError(f"{path}: {kind}")
    fields, variables = {}, []
    lines = blob[:at].decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = [entry.split() for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()

    # header figures
    flags = fields.get("flags", "").split()
    if "complex" in flags or "real" not in flags:
        raise WaveError(f"{path}: flags {flags}, expected a real transient plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: header lacks a valid No. Variables or No. Points") from None
    if len(variables) != count or any(len(entry) < 3 or entry[0] != str(index)
                                       for index, entry in enumerate(variables)):
        raise WaveError(f"{path}: {len(variables)} variable lines do not match No. Variables: {count}")
    if points < 1:
        raise WaveError(f"{path}: no data points")

    # data
    data = blob[at + len(b"\nBinary:\n"):]
    size = 8 * count * points
    if len(data) != size:
        raise WaveError(f"{path}: {len(data)} data bytes where {points} points of {count} "
                        f"variables need {size} (truncated, or more than one plot)")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return _columns(path, [entry[1] for entry in variables], values, None, names)


def _columns(path, header, values, line_numbers, names):
    """Check the time column and the values, then pick the requested vectors."""
    def where(row):
        return f"line {line_numbers[row]}" if line_numbers else f"point {row}"

    folded = [name.lower() for name in header]
    if folded[0] != "time":
        raise WaveError(f"{path}: first vector is {header[0]!r}, expected time (a transient plot)")
    if len(set(folded)) != len(folded):
        raise WaveError(f"{path}: repeated vector names {header} (set wr_singlescale before wrdata)")

    bad = np.flatnonzero(~np.isfinite(values).all(axis=1))
    if bad.size:
        raise WaveError(f"{path}: {where(bad[0])} holds a value that is not finite")
    back = np.flatnonzero(np.diff(values[:, 0]) < 0)
    if back.size:
        row = back[0] + 1
        raise WaveError(f"{path}: time steps back at {where(row)} "
                        f"({values[row - 1, 0]:.6e} to {values[row, 0]:.6e} s)")

    wanted = header[1:] if names is None else [names] if isinstance(names, str) else list(names)
    missing = [name for name in wanted if name.lower() not in folded]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)}; the file has {', '.join(header)}")
    result = {"time": values[:, 0].copy()}
    for name in wanted:
        result[name] = values[:, folded.index(name.lower())].copy()
    return result


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
