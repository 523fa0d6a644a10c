# ---------------------------------------------------------------------------
# spice_io.py    Readers for ngspice data and printed figures
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]()#]*)\s*=\s*({NUMBER})(?=\s|$)")


# ---------------------------------------------------------------------------
# Waveforms from wrdata
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a wrdata file into arrays keyed by "time" and the given names.

    Both layouts are accepted: a time column before every vector (the
    default) or a single time column (set wr_singlescale), each with or
    without the header line of set wr_vecnames. The names are given in the
    order of the vectors in the wrdata command.
    """
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"{path}: vector names must be unique and not 'time': {names}")

    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from error

    paired = 2 * len(names)
    single = 1 + len(names)
    columns = None
    rows = []
    line_numbers = []

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"

        # header of wr_vecnames
        if columns is None and not any(map(_is_number, fields)):
            columns = _header_columns(fields, paired, single, where)
            continue

        if columns is None:
            columns = len(fields)
            if columns not in (paired, single):
                raise ValueError(
                    f"{where}: {columns} columns fit neither {paired} (time and value "
                    f"pairs) nor {single} (one time column) for {len(names)} vectors")
        if len(fields) != columns:
            raise ValueError(f"{where}: {len(fields)} columns, expected {columns}")

        values = []
        for field in fields:
            if not _is_number(field):
                raise ValueError(f"{where}: '{field}' is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{where}: '{field}' is not a finite number")
            values.append(value)
        rows.append(values)
        line_numbers.append(number)

    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    if columns == single:
        vectors = data[:, 1:].T
    else:
        # Every vector carries its own scale. They must agree, or the vectors
        # came from different plots and cannot share one time axis.
        differ = np.flatnonzero(np.any(data[:, 2::2] != data[:, :1], axis=1))
        if differ.size:
            raise ValueError(
                f"{path}:{line_numbers[differ[0]]}: time columns differ between vectors")
        vectors = data[:, 1::2].T

    result = {"time": data[:, 0].copy()}
    for name, vector in zip(names, vectors):
        result[name] = vector.copy()
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _header_columns(fields, paired, single, where):
    count = len(fields)
    if count not in (paired, single):
        raise ValueError(
            f"{where}: header has {count} names, expected {paired} or {single}")

    # A header with the scale repeated before every vector belongs to the
    # paired layout, which tells the two apart when the counts alone would not.
    repeated = count == paired and all(name == fields[0] for name in fields[0::2])
    if count == paired and count != single and not repeated:
        raise ValueError(f"{where}: header does not repeat '{fields[0]}' before every vector")
    if count == single and count != paired and fields[0] in fields[1:]:
        raise ValueError(f"{where}: header repeats '{fields[0]}' but has one time column")
    return count


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def read_figures(text):
    """Collect lines of the form "name = number" from ngspice output.

    Anything after the number (the targ= and trig= of a meas line) is
    ignored. A name printed twice keeps its last value. Lines whose value
    is not a number, such as a failed meas, are skipped.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names):
    """Return the named figures, or raise ValueError listing every one missing."""
    names = [names] if isinstance(names, str) else list(names)
    missing = [name for name in names if name not in figures]
    if missing:
        found = ", ".join(sorted(figures)) or "none"
        raise ValueError(
            f"missing figures: {', '.join(missing)} (found: {found}); "
            "a failed meas prints no number")
    return {name: figures[name] for name in names}
