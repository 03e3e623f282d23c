"""Measurements on simulated waveforms and block tables: edges, frequency, lock, spur, band overlap."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {'time': t, name: values}; one (time, value) pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]} "
                           f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time goes backwards")
    # ngspice repeats a time point at breakpoints: keep the later value
    keep = np.append(step > 0, True)
    time, value = time[keep], value[keep]

    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from rising-edge times: (edges - 1) periods over their span."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("frequency needs at least two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges are not increasing")
    return (edges.size - 1) / span


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge with a feedback edge within half a period: (ref time, fb - ref)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    if period <= 0:
        raise MeasureError("period must be positive")
    index = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(index - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(index, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    error = nearest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def lock_time(ref_times, errors, window, hold):
    """Time of the first reference edge after which |error| stays within window to the end.

    Lock needs at least `hold` such edges at the end; returns (locked, time). An error outside the
    window on the last edge means not locked.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_times.size != errors.size or ref_times.size == 0:
        raise MeasureError("lock needs equal, non-empty edge and error lists")
    if window <= 0 or hold < 1:
        raise MeasureError("lock window and hold must be positive")
    outside = np.nonzero(np.abs(errors) > window)[0]
    first = outside[-1] + 1 if outside.size else 0
    held = ref_times.size - first
    if held < hold:
        return False, math.nan
    return True, float(ref_times[first])


def spur_dbc(edges, offset):
    """Sideband at `offset` from the carrier, in dBc, from the phase of the output's rising edges.

    The edges should span a whole number of offset periods. Phase is taken against a straight-line
    fit of edge time on edge count, so a small frequency error drops out. For narrow-band phase
    modulation of amplitude A (rad) each sideband is A/2 of the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise MeasureError("spur needs at least 16 edges")
    if offset <= 0:
        raise MeasureError("offset must be positive")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    if slope <= 0:
        raise MeasureError("edges are not increasing")
    phase = 2 * math.pi * (edges - (slope * count + intercept)) / slope
    ideal = slope * count + intercept
    component = 2 * np.mean(phase * np.exp(-2j * math.pi * offset * ideal))
    amplitude = abs(component)
    if amplitude == 0:
        return -300.0
    return 20 * math.log10(amplitude / 2)


def read_table(path, columns):
    """Whitespace table with a fixed column count; a short or garbled line is an error."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


def band_curves(table):
    """{band: (vctrl array, freq array)} from rows of band, vctrl, frequency, sorted by vctrl."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
        raise MeasureError("band table needs rows of band, vctrl, frequency")
    dead = table[table[:, 2] <= 0]
    if dead.size:
        points = ", ".join(f"band {int(row[0])} at {row[1]:.3f} V" for row in dead[:4])
        raise MeasureError(f"ring did not oscillate at {dead.shape[0]} table points ({points})")
    curves = {}
    for band in np.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        order = np.argsort(rows[:, 1])
        if rows.shape[0] < 2:
            raise MeasureError(f"band {int(band)} has fewer than two points")
        curves[int(band)] = (rows[order, 1], rows[order, 2])
    bands = sorted(curves)
    if bands != list(range(len(bands))):
        raise MeasureError(f"bands must run 0..{len(bands) - 1} without gaps, found {bands}")
    return curves


def band_overlap_min_pct(table, low, high):
    """Smallest overlap of adjacent bands (band b faster than b + 1) whose overlap or gap meets [low, high].

    Overlap of b and b + 1 is (f[b+1](vhi) - f[b](vlo)) / f[b](vlo), in percent; a gap is negative.
    """
    curves = band_curves(table)
    worst = None
    for band in sorted(curves)[:-1]:
        fast_low = curves[band][1][0]
        slow_high = curves[band + 1][1][-1]
        if fast_low <= 0:
            raise MeasureError(f"band {band} has a non-positive frequency")
        lower, upper = min(fast_low, slow_high), max(fast_low, slow_high)
        if upper < low or lower > high:
            continue
        overlap = 100 * (slow_high - fast_low) / fast_low
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise MeasureError(f"no pair of adjacent bands meets {low:g}..{high:g}")
    return worst


def pick_band(table, target, vctrl):
    """Band whose frequency at vctrl lies nearest target, and the control voltage for target in it.

    Returns (band, vlock, relative gain K/f at vlock in 1/V). vlock is interpolated on the band's curve
    and must lie on it.
    """
    curves = band_curves(table)
    best = None
    for band, (volts, freqs) in curves.items():
        if np.any(np.diff(freqs) <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with vctrl")
        at = float(np.interp(vctrl, volts, freqs))
        distance = abs(at - target)
        if best is None or distance < best[0]:
            best = (distance, band)
    band = best[1]
    volts, freqs = curves[band]
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"band {band} does not reach {target:g}")
    vlock = float(np.interp(target, freqs, volts))
    segment = min(max(np.searchsorted(volts, vlock), 1), volts.size - 1)
    slope = (freqs[segment] - freqs[segment - 1]) / (volts[segment] - volts[segment - 1])
    return band, vlock, slope / target


def spread(values):
    """Largest minus smallest of a non-empty list."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("spread needs finite values")
    return max(values) - min(values)
