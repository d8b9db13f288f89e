from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give a figure."""


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError("the file is empty")
    header = lines[0][1]
    rows = lines[1:]

    # HEADER
    if all(map(_is_number, header)):
        raise MeasureError("line 1 holds numbers, not vector names (the deck must set wr_vecnames)")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)} (the header has {' '.join(header)})")
    for name in names:
        if header.count(name) > 1:
            raise MeasureError(f"column {name} appears twice in the header")
    if len(rows) < 2:
        raise MeasureError("fewer than two rows of data")

    # ROWS
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"line {number} has {len(fields)} values for {len(header)} columns")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} is not numeric ({' '.join(fields)[:60]})") from None

    columns = {name: table[:, header.index(name)] for name in names}
    for name, values in columns.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"line {rows[bad[0]][0]} has a value of {name} that is not finite")
    return columns
