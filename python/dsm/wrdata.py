# ============================================================
# wrdata.py -- reader of ngspice wrdata tables
# ============================================================

from pathlib import Path

import numpy as np

from .measure import MeasurementError


def read_table(path, wanted=()):
    """{name: column} of a table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such simulation output")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines)} lines, no table")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not have the {len(names)} columns of the header")
    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in table]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return table
