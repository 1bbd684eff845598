# ----------------------------------------------------------------------------
# wrdata.py  --  reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
import pathlib

import numpy as np

from .error import MeasureError


def _parse_row(line, number, path):
    try:
        return [float(field) for field in line.split()]
    except ValueError:
        raise MeasureError(f"{path}:{number}: non-numeric line "
                           f"{line.strip()[:60]!r}") from None


def read_wrdata(path, names):
    """Read `wrdata FILE a b ...` into {'time': t, 'a': ..., 'b': ...}.

    Both layouts are accepted and told apart by the column count: a time
    column before every vector (the default) or one time column
    (`set wr_singlescale`). A first line of names (`set wr_vecnames`) is
    skipped. With one vector the two layouts coincide.
    """
    if names is None or isinstance(names, str):
        raise MeasureError(f"read_wrdata: names must be a list, got {names!r}")
    names = list(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise MeasureError("read_wrdata: names must be non-empty strings")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"read_wrdata: names repeat or use 'time': {names}")

    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # optional name line
    rows = []
    header = None
    first_line = True
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if first_line and fields[0].lower() == "time":
            header = fields
            first_line = False
            continue
        first_line = False
        rows.append(_parse_row(line, number, path))

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need 2")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows have {sorted(widths)} columns")
    width = widths.pop()
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: {len(header)} names over {width} columns")
    table = np.array(rows)

    # layout by column count
    count = len(names)
    if width == 2 * count:
        time = table[:, 0]
        for index in range(1, count):
            if not np.allclose(table[:, 2 * index], time, rtol=1e-6,
                               atol=0.0):
                raise MeasureError(f"{path}: time column {2 * index + 1} "
                                   "differs from the first")
        columns = [table[:, 2 * index + 1] for index in range(count)]
    elif width == count + 1:
        time = table[:, 0]
        columns = [table[:, index + 1] for index in range(count)]
    else:
        raise MeasureError(f"{path}: {width} columns for {count} vectors "
                           f"(expected {count + 1} or {2 * count})")

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time spans nothing")

    result = {"time": time}
    result.update(zip(names, columns))
    return result

