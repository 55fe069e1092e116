"""ngspice vector files."""

import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError

MIN_ROWS = 2
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_vectors(path, names):
    """Read a transient written by ngspice's wrdata and return its vectors.

    The file must be written with both ``set wr_singlescale`` and
    ``set wr_vecnames`` in force, for example::

        set wr_singlescale
        set wr_vecnames
        option numdgt=12
        wrdata vectors.txt v(vout) i(vload)

    Its first line is then the header ``time v(vout) i(vload)`` and every
    following line holds one time point and one value for each vector,
    separated by blanks.  numdgt=12 is needed because the default eight
    digits can print two close time points as the same number, which is
    rejected here.

    ``names`` are matched against the header without regard to case, as
    ngspice folds node names to lower case.  The result maps ``"time"`` and
    each requested name (as given) to a float array.  Anything else in the
    file, a malformed or truncated row, a time that does not strictly
    increase or a value that is not finite raises MeasurementError, and no
    partial data is ever returned.
    """
    path = Path(path)
    names = list(names)

    # read the whole file
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not an ngspice text file") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is truncated (no end of line)")
    lines = text[:-1].split("\n")

    # parse the header
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(
            f"{path}: first line must be a header starting with 'time' "
            "(write with wr_singlescale and wr_vecnames)"
        )
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            raise MeasurementError(f"{path}: vector '{name}' appears twice in the header")
        columns[name] = index
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(
            f"{path}: no vector {', '.join(missing)} (header has {' '.join(header[1:])})"
        )

    # parse every data row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}"
            )
        rows.append([_field(path, number, field) for field in fields])
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")
    data = np.array(rows, dtype=float)

    # check the time axis
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasurementError(f"{path}:{number}: time does not strictly increase")

    vectors = {"time": time}
    for name in names:
        vectors[name] = data[:, columns[name.lower()]].copy()
    return vectors


def _field(path, number, field):
    if NUMBER.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
        raise MeasurementError(f"{path}:{number}: value '{field}' overflows")
    if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise MeasurementError(f"{path}:{number}: value '{field}' is not finite")
    raise MeasurementError(f"{path}:{number}: field '{field}' is not a number")
