import math
import re
from pathlib import Path

import numpy as np

from .errors import BadRecord

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None

    # Lines that begin with * are comments, which ngspice never writes but a hand-made record may hold.
    rows = [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    if len(rows) < 2:
        raise BadRecord(f"{path}: no data rows")
    names = rows[0]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise BadRecord(f"{path}: the first line is not a header of distinct vector names")

    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        table = None
    if table is None or table.ndim != 2 or table.shape[1] != len(names):
        raise BadRecord(f"{path}: every data row must hold {len(names)} numbers")
    if not np.all(np.isfinite(table)):
        raise BadRecord(f"{path}: holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_values(text):
    """The "name = number" lines of a log or of printed output, by name in lower case.

    A name printed with something other than a number, or printed twice with different numbers, raises.
    """
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not _is_number(word) or not math.isfinite(float(word)):
            raise BadRecord(f"'{line.strip()}': {name} is not a finite number")
        if name in found and found[name] != float(word):
            raise BadRecord(f"{name} is printed twice, as {found[name]:g} and {float(word):g}")
        found[name] = float(word)
    return found


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
