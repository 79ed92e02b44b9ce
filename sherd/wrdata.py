"""Reads the columns that ngspice's wrdata writes, with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


def read(path, names, error):
    """The table of `names` columns in `path`, raising `error` on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such curve file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # the header of wrdata's vector names, which holds no number
            if number == 1 and not any(_number(field) for field in fields):
                continue
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != len(names):
            raise error(f"{path}:{number}: expected {len(names)} columns ({', '.join(names)}), found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: a value is not finite: {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise error(f"{path}: no curve data")
    return np.array(rows)


def _number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
