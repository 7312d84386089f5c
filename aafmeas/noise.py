# ==============================================================================
# noise.py                   Output noise shares from an ngspice raw file
# ==============================================================================

import math
from pathlib import Path

TOTAL = "onoise_total"

# first match wins; the source resistors count with the network
GROUPS = [
    ("op1", (".xop1.",)),
    ("op2", (".xop2.",)),
    ("op3", (".xop3.",)),
    ("op4", (".xop4.",)),
    ("res", (".xnet.", "_rsrcp", "_rsrcn")),
]


class RawError(ValueError):
    pass


def read_ascii_raw(path):
    """Names and values of a one-point ASCII raw file, such as an integrated noise plot or an op."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file; the deck writes it only after its guard passed")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise RawError(f"{path}: {points} points, expected the one point of an integrated plot "
                       "or an operating point")

    names = []
    for line in lines[start:start + count]:
        # names may hold spaces (rppd's "body thermal noise"), so split on tabs
        words = line.strip().split("\t")
        if len(words) < 2:
            raise RawError(f"{path}: garbled variable line {line!r}")
        name = words[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)

    values = []
    for line in lines[values_at:]:
        if line.strip():
            try:
                values.append(float(line.split()[-1]))
            except ValueError:
                raise RawError(f"{path}: garbled value line {line!r}") from None
    if len(values) != count:
        raise RawError(f"{path}: {len(values)} values for {count} variables")
    return list(zip(names, values))


def shares(entries, groups=GROUPS, devices=None):
    """Integrated output noise of each group, in V rms, from the individual noise sources.

    ngspice also lists a total for each device, which is wrong for compiled (OSDI) devices,
    so only leaf entries (no other name extends them by '_') are summed in power. A device
    whose own source names extend one another (the model's op1 and op1_flicker) needs its
    total named in `devices` instead.
    """
    noise = [(name, value) for name, value in entries if name.startswith(TOTAL + "_")]
    total = [value for name, value in entries if name == TOTAL]
    if len(total) != 1 or not noise:
        raise RawError(f"expected one {TOTAL} and its contributions")

    names = {name for name, _ in noise}
    if devices is None:
        parents = {name[:cut] for name in names for cut in range(len(name)) if name[cut] == "_"} & names
    else:
        parents = set(devices)
        if not parents <= names:
            raise RawError(f"no device total {sorted(parents - names)} among the contributions")
    power = {group: 0.0 for group, _ in groups}
    power["other"] = 0.0
    for name, value in noise:
        if name in parents:
            continue
        group = next((group for group, marks in groups if any(mark in name for mark in marks)), "other")
        power[group] += value * value

    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total[0], rel_tol=0.01):
        raise RawError(f"the sources sum to {summed:.4g} V, not the total {total[0]:.4g} V")
    return total[0], {group: math.sqrt(value) for group, value in power.items()}
