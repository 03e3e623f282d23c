import math
from pathlib import Path

import numpy as np

RING_BANDS = 16
PUMP_CODES = range(1, 16)
MIN_POINTS = 5
SCALARS = ("vdd", "vlo", "v1", "vmid", "v2", "vhi", "thr_vlo", "thr_v1", "thr_v2", "thr_vhi",
           "pfd_reset", "phwin_threshold", "r2", "c2", "c1", "r3", "c3", "force_settle", "bias_settle")
LOOP_SCALARS = ("vlo", "vhi", "r2", "c2", "c1", "r3", "c3")

# the window taps may lie this far outside a band's measured points (rounding of the taps); the curve
# is extended along its end segment
WINDOW_EXTEND = 0.01


class TableError(ValueError):
    pass


def read_rows(path, columns, numeric=None):
    """Data lines of a table file as a list of (line number, fields), checked for count and value."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            if rows:
                raise TableError(f"{path}:{number}: comment after the first data line")
            continue
        fields = stripped.split()
        if len(fields) != columns:
            raise TableError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
        values = []
        for index, field in enumerate(fields):
            if numeric is not None and not numeric[index]:
                values.append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: '{field}' is not finite")
            values.append(value)
        rows.append((number, values))
    if not rows:
        raise TableError(f"{path}: no data lines")
    return rows


def _integer(path, number, value, name):
    if value != int(value):
        raise TableError(f"{path}:{number}: {name} {value} is not an integer")
    return int(value)


def _curves(path, rows, key, name, wanted, columns):
    groups = {}
    for number, values in rows:
        index = _integer(path, number, values[0], name)
        if index not in wanted:
            raise TableError(f"{path}:{number}: {name} {index} is out of range")
        groups.setdefault(index, []).append((number, values[1:]))
    for index in wanted:
        points = groups.get(index, [])
        if len(points) < MIN_POINTS:
            raise TableError(f"{path}: {name} {index} has {len(points)} points, fewer than {MIN_POINTS}")
        volts = np.array([values[0] for _, values in points])
        order = np.argsort(volts, kind="stable")
        if np.any(np.diff(volts[order]) <= 0):
            raise TableError(f"{path}: {name} {index} repeats a control voltage")
        table = np.array([values for _, values in points])[order]
        groups[index] = tuple(table[:, column] for column in range(columns))
    return groups


def ring(directory):
    """{band: (vctrl, freq)} from ring.txt, 16 bands of five or more points, frequencies positive."""
    path = Path(directory) / "ring.txt"
    rows = read_rows(path, 3)
    for number, values in rows:
        if values[2] <= 0:
            raise TableError(f"{path}:{number}: frequency {values[2]} is not positive")
    return _curves(path, rows, 0, "band", range(RING_BANDS), 2)


def pump(directory):
    """{code: (vctrl, iup, idn)} from pump.txt, codes 1 to 15 of five or more points."""
    path = Path(directory) / "pump.txt"
    rows = read_rows(path, 4)
    for number, values in rows:
        if values[2] < 0 or values[3] < 0:
            raise TableError(f"{path}:{number}: currents are magnitudes, found a negative one")
    return _curves(path, rows, 0, "code", PUMP_CODES, 3)


def scalars(directory, required=SCALARS):
    path = Path(directory) / "scalars.txt"
    rows = read_rows(path, 2, numeric=(False, True))
    values = {}
    for number, (name, value) in rows:
        if name in values:
            raise TableError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    for name in ("r2", "c2", "c1", "r3", "c3"):
        if name in values and values[name] <= 0:
            raise TableError(f"{path}: {name} must be positive, found {values[name]}")
    if "vlo" in values and "vhi" in values and values["vhi"] <= values["vlo"]:
        raise TableError(f"{path}: vhi {values['vhi']} is not above vlo {values['vlo']}")
    return values


def calibration(directory):
    """Entries (n, band, phase, code, vlock, locked) with their line numbers."""
    path = Path(directory) / "calibration.txt"
    entries = []
    for number, values in read_rows(path, 6):
        n, band, phase, code = (_integer(path, number, values[index], name)
                                for index, name in enumerate(("n", "band", "phase", "code")))
        locked = _integer(path, number, values[5], "locked")
        if locked not in (0, 1):
            raise TableError(f"{path}:{number}: locked must be 0 or 1, found {locked}")
        entries.append({"line": number, "n": n, "band": band, "phase": phase, "code": code,
                        "vlock": values[4], "locked": locked})
    return path, entries


def curve_at(volts, values, vctrl, what):
    """Linear interpolation inside the points, and along the end segment up to WINDOW_EXTEND outside."""
    if vctrl < volts[0] - WINDOW_EXTEND or vctrl > volts[-1] + WINDOW_EXTEND:
        raise TableError(f"{what}: {vctrl:.4f} V lies outside the table ({volts[0]:.4f} to {volts[-1]:.4f} V)")
    if vctrl < volts[0]:
        return values[0] + (vctrl - volts[0]) * (values[1] - values[0]) / (volts[1] - volts[0])
    if vctrl > volts[-1]:
        return values[-1] + (vctrl - volts[-1]) * (values[-1] - values[-2]) / (volts[-1] - volts[-2])
    return float(np.interp(vctrl, volts, values))


def slope_at(volts, values, vctrl, what):
    """Local slope: the derivative of the shape-preserving cubic through the points."""
    from scipy.interpolate import PchipInterpolator

    curve_at(volts, values, vctrl, what)
    inside = min(max(vctrl, volts[0]), volts[-1])
    return float(PchipInterpolator(volts, values).derivative()(inside))
