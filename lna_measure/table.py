"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Return the columns of a wrdata file whose header must read exactly `names`.

    A name may be a tuple of accepted spellings. The first column is the
    scale (frequency or time) and must rise strictly.
    """
    spellings = [(name,) if isinstance(name, str) else name for name in names]
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")

    # header
    header_number, header_line = numbered[0]
    header = header_line.split()
    matches = len(header) == len(spellings) and all(
        found.lower() in [name.lower() for name in accepted]
        for found, accepted in zip(header, spellings))
    if not matches:
        expected = " ".join("|".join(accepted) for accepted in spellings)
        raise MeasureError(
            f"{path}: header on line {header_number} is '{' '.join(header)[:200]}', "
            f"expected '{expected}' (wrdata with wr_singlescale and wr_vecnames)")
    rows = numbered[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # rows
    try:
        data = np.loadtxt([line for _, line in rows], comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {first_bad_row(rows, len(names))}")
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise MeasureError(f"{path}: line {rows[int(np.argmin(finite))][0]} holds nan or inf")

    # scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}: {header[0]} does not increase at line {number}")

    return data.T


def covers(scale, low, high):
    tolerance = 1e-7 * max(abs(low), abs(high))
    return scale[0] <= low + tolerance and scale[-1] >= high - tolerance


def first_bad_row(rows, count):
    for number, line in rows:
        fields = line.split()
        if len(fields) != count:
            return f"line {number} has {len(fields)} columns, expected {count}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"line {number} is not numeric"
    return "data rows do not parse"
