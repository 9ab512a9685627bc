import io
import math
import warnings
from pathlib import Path

import numpy as np

from .errors import MeasureError


class Waveform:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data
        self.time = data[:, 0]
        self._index = {name: position for position, name in enumerate(self.names)}

    def __getitem__(self, name):
        if name not in self._index:
            raise MeasureError(f"{self.path}: no column {name}")
        return self.data[:, self._index[name]]


def read(path, columns=(), minimum_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    with open(path, encoding="ascii", errors="replace") as stream:
        text = stream.read()

    # header
    lines = io.StringIO(text)
    header_line = 0
    names = []
    for header_line, line in enumerate(lines, start=1):
        names = line.split()
        if names:
            break
    if not names:
        raise MeasureError(f"{path}: empty file")
    if any(_is_number(name) for name in names):
        raise MeasureError(
            f"{path}: line {header_line} holds numbers where column names belong (wr_vecnames not set)"
        )
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears twice")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # read with numpy for speed, and again line by line only to name what numpy rejected
    data = _read_fast(text, header_line, len(names), minimum_rows)
    if data is None:
        data = _read_checked(path, text, header_line, names, minimum_rows)
    return Waveform(path, names, data)


def _read_fast(text, header_line, width, minimum_rows):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(text), skiprows=header_line, comments=None, ndmin=2, dtype=float)
    except ValueError:
        return None
    sound = (
        data.shape[0] >= minimum_rows
        and data.shape[1] == width
        and np.isfinite(data).all()
        and not (np.diff(data[:, 0]) < 0).any()
    )
    return data if sound else None


def _read_checked(path, text, header_line, names, minimum_rows):
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    numbered = [(number, fields) for number, fields in numbered[header_line:] if fields]

    rows = []
    last_line = numbered[-1][0] if numbered else 0
    for number, fields in numbered:
        if len(fields) != len(names):
            where = "last row" if number == last_line else "row"
            cut = " (file cut short)" if number == last_line and len(fields) < len(names) else ""
            raise MeasureError(
                f"{path}: line {number}: {where} has {len(fields)} fields, the header has {len(names)}{cut}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            position = next(i for i, field in enumerate(fields) if not _is_number(field))
            raise MeasureError(
                f"{path}: line {number}: non-numeric value '{fields[position]}' in column {names[position]}"
            ) from None
        for position, value in enumerate(row):
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {fields[position]} in column {names[position]}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")
    data = np.array(rows, dtype=float)

    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        row = backwards[0] + 1
        raise MeasureError(
            f"{path}: line {numbered[row][0]}: time goes backwards, "
            f"{data[row, 0]:.7g} s after {data[row - 1, 0]:.7g} s"
        )
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
