# ==============================================================================
# wrdata.py                  Reader for ngspice wrdata files
# ==============================================================================

from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read(path, count):
    """The scale and `count` real vectors of a wrdata file, which repeats the scale before each vector."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file; the deck writes it only after its guard passed")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DataError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 * count:
            raise DataError(f"{path}:{number}: {len(values)} columns, expected {2 * count} for {count} real vectors")
        rows.append(values)
    if len(rows) < 4:
        raise DataError(f"{path}: {len(rows)} rows, too few to measure")

    table = np.array(rows)
    scale = table[:, 0]
    if not np.allclose(table[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise DataError(f"{path}: the vectors do not share one scale")
    if not np.all(np.diff(scale) > 0):
        raise DataError(f"{path}: the scale does not rise monotonically")
    return scale, [table[:, 2 * index + 1] for index in range(count)]
