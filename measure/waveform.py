# ============================================================================
# waveform.py  --  reader for ngspice wrdata records
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 2


class MeasureError(ValueError):
    """An input that cannot be measured: the figure must fail, not read zero."""


class Record:
    """Columns of one wrdata file (wr_singlescale, wr_vecnames), by vector name."""

    def __init__(self, path, names, values):
        self.path = Path(path)
        self.names = list(names)
        self._columns = {name: values[:, i] for i, name in enumerate(self.names)}

    @property
    def time(self):
        return self._columns[self.names[0]]

    def __getitem__(self, name):
        try:
            return self._columns[name]
        except KeyError:
            raise MeasureError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})"
            ) from None

    def __contains__(self, name):
        return name in self._columns

    def __len__(self):
        return len(self.time)


def read(path, minimum_rows=MINIMUM_ROWS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty record")

    # header
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no line of vector names (set wr_vecnames)")
    if len(names) < 2:
        raise MeasureError(f"{path}: a time column and at least one vector are needed")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_line}: repeated vector name")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)

    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    values = np.array(rows)
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{path}: time does not increase after row {first + 1} "
            f"({values[first, 0]:.9g} s to {values[first + 1, 0]:.9g} s)"
        )

    return Record(path, names, values)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_command(main, argv=None):
    """Runs a command-line entry and turns a measurement error into exit status 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
