# -----------------------------------------------------------------------------
# waveform.py  ngspice wrdata reader
# -----------------------------------------------------------------------------
"""Reading ngspice wrdata text and sampling it.

wrdata writes one row per timepoint. By default every vector gets its own
scale column (time, v(a), time, v(b), ...). With `set wr_singlescale` the
time column is written once (time, v(a), v(b), ...), and with
`set wr_vecnames` a header row names the columns. read_wrdata(path) reads
any of these forms. A file without a header needs the vector names, in the
order given to wrdata, as read_wrdata(path, names=[...]).

    wave = read_wrdata("build/steps.txt")
    wave.voltage("vinp", times)           linear interpolation
    wave.logic("h1", times, vdd=1.2)      1 above vdd / 2, else 0

Names match without regard to case, with or without v( ).
"""

from pathlib import Path

import numpy as np


def _key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Waveform:
    """Node voltages against a common, strictly increasing time axis."""

    def __init__(self, time, columns):
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < 2:
            raise ValueError("waveform needs at least two timepoints")
        if not np.all(np.diff(time) > 0):
            raise ValueError("waveform time is not strictly increasing")
        self.time = time
        self.columns = {}
        for name, values in columns.items():
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape:
                raise ValueError(f"column {name} differs in length from time")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"column {name} holds a value that is not finite")
            self.columns[_key(name)] = values

    def names(self):
        return list(self.columns)

    def voltage(self, name, times):
        key = _key(name)
        if key not in self.columns:
            raise ValueError(f"no vector {name} in waveform (has {', '.join(self.columns)})")
        times = np.asarray(times, dtype=float)
        if np.any(times < self.time[0]) or np.any(times > self.time[-1]):
            raise ValueError(
                f"time outside the waveform ({self.time[0]:.4g} to {self.time[-1]:.4g} s)"
            )
        return np.interp(times, self.time, self.columns[key])

    def logic(self, name, times, vdd):
        vdd = np.asarray(vdd, dtype=float)
        if not np.all(vdd > 0):
            raise ValueError("vdd must be positive")
        return (self.voltage(name, times) > vdd / 2).astype(np.int64)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Waveform from a wrdata text file; raises ValueError if it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: waveform file is empty")

    # header
    header = None
    if not all(_is_number(field) for field in lines[0]):
        header = lines.pop(0)
        if not lines:
            raise ValueError(f"{path}: header without data")

    # numbers
    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: field that is not a number") from None
    data = np.array(rows)

    # layout
    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header names {len(header)} columns, data has {width}")
        scales = [i for i, name in enumerate(header) if _key(name) == header[0].lower()]
        if scales == list(range(0, width, 2)) and width % 2 == 0 and width > 2:
            vectors = header[1::2]
            paired = True
        else:
            vectors = header[1:]
            paired = False
    else:
        if names is None:
            raise ValueError(f"{path}: no header, so the vector names must be given")
        vectors = list(names)
        if width == 2 * len(vectors):
            paired = True
        elif width == 1 + len(vectors):
            paired = False
            if any(np.array_equal(data[:, 0], data[:, i]) for i in range(1, width)):
                raise ValueError(f"{path}: a data column repeats time, so the names do not fit")
        else:
            raise ValueError(f"{path}: {width} columns do not fit {len(vectors)} vectors")
    if names is not None and [_key(n) for n in names] != [_key(v) for v in vectors]:
        raise ValueError(f"{path}: vectors {vectors} differ from the names given")

    if paired:
        time = data[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], time):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        values = data[:, 1::2]
    else:
        time = data[:, 0]
        values = data[:, 1:]
    if values.shape[1] == 0:
        raise ValueError(f"{path}: no vectors")
    if len({_key(name) for name in vectors}) != len(vectors):
        raise ValueError(f"{path}: a vector name repeats")
    try:
        return Waveform(time, {name: values[:, i] for i, name in enumerate(vectors)})
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
