import warnings
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# TABLE READING

def _key(name):
    return "".join(name.split()).lower()


def read_table(path, names, scale="time"):
    """Read an ngspice wrdata table written with wr_vecnames set.

    Names match case-insensitively and without spaces, because ngspice keeps
    the spelling used in the wrdata command (V(DIV) stays V(DIV)). Without
    wr_singlescale every vector has its own time column, and the first one is
    used. A DC sweep's table starts with its sweep (scale="v-sweep"), and that
    column is returned under "time" too.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: empty file")
    header = lines[0].split()
    if header[0].lower() != scale:
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not {scale} (set wr_vecnames)")

    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(_key(name), index)
    missing = [name for name in names if _key(name) not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)} (has {' '.join(header)})")

    data = _parse_rows(path, lines[1:], len(header))

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 1
        raise MeasurementError(f"{path}: {scale} does not increase at data row {row + 1}")

    table = {"time": time.copy()}
    for name in names:
        table[name] = data[:, columns[_key(name)]].copy()
    return table


def _parse_rows(path, lines, width):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(lines, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: bad data ({error})") from error

    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    if data.shape[1] != width:
        raise MeasurementError(f"{path}: {data.shape[1]} values a row for {width} names")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasurementError(f"{path}: NaN or infinite value in data row {row + 1}")
    return data

