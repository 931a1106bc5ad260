import io
from pathlib import Path

import numpy as np

STOP_COLUMN = "v(stoptime)"

# A transient ends on its stop time, printed with at least 9 significant digits.
STOP_TOLERANCE = 1e-8


class RecordError(ValueError):
    pass


class Record:
    """Columns of one wrdata record by the names written in the deck, time first."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = tuple(names)
        self._columns = {name: data[:, index] for index, name in enumerate(names)}

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise RecordError(f"{self.path}: no column {name!r} (has {', '.join(self.names)})") from None

    @property
    def time(self):
        return self._columns["time"]

    @property
    def stop_time(self):
        return float(self[STOP_COLUMN][0])

    def __len__(self):
        return self.time.size


def garbled_line(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise RecordError(f"{path}, line {number}: {len(fields)} values for {width} columns")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise RecordError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    raise RecordError(f"{path}: no table of numbers below the names")


def parse(path, text, columns=(), stop_column=STOP_COLUMN):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    # NAMES
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the first line must name the columns, starting with time "
                          "(set wr_singlescale and wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: a column name repeats in {' '.join(names)}")
    wanted = [name.lower() for name in columns]
    if stop_column is not None:
        wanted.append(stop_column.lower())
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")

    # VALUES
    if len(lines) < 2:
        raise RecordError(f"{path}: no table of numbers below the names")
    try:
        data = np.loadtxt(io.StringIO("\n".join(lines[1:])), ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        garbled_line(path, lines, len(names))
    if data.shape[0] < 2:
        raise RecordError(f"{path}: {data.shape[0]} time points, two or more needed")
    if not np.all(np.isfinite(data)):
        number = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 2
        raise RecordError(f"{path}, line {number}: a value is not finite")

    # TIME AND STOP
    time = data[:, 0]
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        index = falls[0] + 1
        raise RecordError(f"{path}: time does not rise at point {index} ({time[index - 1]:.12g} s, "
                          f"then {time[index]:.12g} s)")
    if stop_column is not None:
        stop = data[:, names.index(stop_column.lower())]
        # The stop source's node is solved with the rest, so its last digits can move (1e-13 seen).
        if stop[0] <= 0 or np.ptp(stop) > STOP_TOLERANCE * stop[0]:
            raise RecordError(f"{path}: column {stop_column} must hold one positive stop time")
        if time[-1] < stop[0] * (1 - STOP_TOLERANCE):
            raise RecordError(f"{path}: record ends at {time[-1]:.9g} s, short of its stop time "
                              f"{stop[0]:.9g} s (the transient stopped early)")
    return Record(path, names, data)


def read(path, columns=(), stop_column=STOP_COLUMN):
    """Read a raw wrdata record and check that it reached its stop time.

    The deck writes it after `set wr_singlescale` and `set wr_vecnames`, without
    linearize, so the first line holds the names as the deck wrote them and each
    row is one time point of the transient. columns lists the names that must be
    there; stop_column names the constant column holding the stop time.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror or error}") from error
    return parse(path, text, columns, stop_column)
