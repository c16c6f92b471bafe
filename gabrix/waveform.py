# ---------------------------------------------------------------------------
# waveform.py : reader for ngspice wrdata files
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def vector_key(name):
    """Lookup key of a vector name, so that lo_i and v(lo_i) match."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


class Waveforms:
    """Vectors on one time scale, looked up by name with or without v()."""

    def __init__(self, time, vectors, source="<arrays>"):
        self.source = str(source)
        self.time = np.asarray(time, dtype=float)
        self.names = list(vectors)
        self.columns = {}
        for name, values in vectors.items():
            key = vector_key(name)
            if key in self.columns:
                raise WaveformError(f"{self.source}: vector {name} appears twice")
            values = np.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise WaveformError(
                    f"{self.source}: vector {name} has {values.size} points, "
                    f"time has {self.time.size}")
            self.columns[key] = values

    def __contains__(self, name):
        return vector_key(name) in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[vector_key(name)]
        except KeyError:
            raise WaveformError(
                f"{self.source}: no vector {name}, it holds "
                f"{', '.join(self.names)}") from None

    def __len__(self):
        return self.time.size


# ---------------------------------------------------------------------------
# File reader
# ---------------------------------------------------------------------------

def parse_header(path, line):
    names = line.split()
    if not names:
        raise WaveformError(f"{path}: line 1: missing header")
    if any(is_number(name) for name in names):
        raise WaveformError(
            f"{path}: line 1: missing header, found numbers where names belong "
            "(write the file with set wr_vecnames)")
    if names[0].lower() != "time":
        raise WaveformError(
            f"{path}: line 1: malformed header, first name is {names[0]}, not time")
    if len(names) < 2:
        raise WaveformError(f"{path}: line 1: malformed header, no vector after time")
    return names


def parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise WaveformError(
            f"{path}: line {number}: {len(fields)} columns, header has {width}")
    try:
        row = [float(field) for field in fields]
    except ValueError:
        bad = next(field for field in fields if not is_number(field))
        raise WaveformError(f"{path}: line {number}: {bad!r} is not a number") from None
    if not all(math.isfinite(value) for value in row):
        raise WaveformError(f"{path}: line {number}: value is not finite")
    return row


def read(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform file ({error})") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty waveform file")
    lines = text.splitlines()

    names = parse_header(path, lines[0])
    rows = [parse_row(path, number, line, len(names))
            for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: time does not increase at {time[index]:.7e} s "
            f"(data row {index + 1})")

    vectors = {name: data[:, column] for column, name in enumerate(names[1:], start=1)}
    return Waveforms(time, vectors, source=path)
