import math

import numpy as np


class MeasureError(Exception):
    pass


class NoOscillation(MeasureError):
    pass


MIN_CYCLES = 4
FLOOR = 1e-3


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, columns):
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    if _is_float(header[0]):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    keys = [_key(h) for h in header]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path} repeats a vector name in its header (set wr_singlescale)")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 needed")
    for n, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(
                f"{path} line {n} has {len(row)} fields, the header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        bad = next(f for row in rows for f in row if not _is_float(f))
        raise MeasureError(f"{path} has a non-numeric field {bad!r}") from None
    index = {k: i for i, k in enumerate(keys)}
    out = {header[0]: data[:, 0]}
    for col in columns:
        i = index.get(_key(col))
        if i is None:
            raise MeasureError(f"{path} has no column {col!r} (header: {' '.join(header)})")
        out[col] = data[:, i]
    for name, arr in out.items():
        if not np.all(np.isfinite(arr)):
            raise MeasureError(f"{path} column {name!r} holds a value that is not finite")
    return out


def _is_float(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    t, v = _wave(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def envelope(t, v):
    t, v = _wave(t, v)
    edges = crossings(t, v, 0.0, "rise")
    mids, amps = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        seg = v[(t >= a) & (t <= b)]
        if seg.size == 0:
            continue
        mids.append(0.5 * (a + b))
        amps.append(0.5 * (seg.max() - seg.min()))
    return np.array(mids), np.array(amps)


def _check_oscillation(t, v, start, floor, cycles):
    after = v[t >= start]
    peak = 0.5 * (after.max() - after.min()) if after.size else 0.0
    if peak < floor:
        raise NoOscillation(
            f"peak amplitude {peak * 1e3:.3g} mV after {start:.4g} s is below {floor * 1e3:.3g} mV")
    if cycles < MIN_CYCLES:
        raise NoOscillation(
            f"{cycles} whole cycles after {start:.4g} s, at least {MIN_CYCLES} needed")


def frequency(t, v, start=0.0, floor=FLOOR):
    t, v = _wave(t, v)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    _check_oscillation(t, v, start, floor, max(edges.size - 1, 0))
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(t, v, start=0.0, floor=FLOOR):
    t, v = _wave(t, v)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    _check_oscillation(t, v, start, floor, max(edges.size - 1, 0))
    amps = []
    for a, b in zip(edges[:-1], edges[1:]):
        seg = v[(t >= a) & (t <= b)]
        amps.append(0.5 * (seg.max() - seg.min()))
    return float(np.mean(amps))


def settle_time(t, v, t0, fraction=0.9, window=20e-9, floor=FLOOR, still=None):
    """Time from t0 until the envelope reaches the fraction of its final amplitude, the mean over
    the last window. With still given, the window before the last must lie within that fraction of
    the final amplitude, or the record ends before the amplitude has stopped moving."""
    t, v = _wave(t, v)
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction {fraction} is outside (0, 1]")
    mids, amps = envelope(t, v)
    peak = amps.max() if amps.size else 0.0
    if amps.size < MIN_CYCLES or peak < floor:
        raise NoOscillation(
            f"the record never oscillates ({amps.size} cycles, peak {peak * 1e3:.3g} mV)")
    last = mids >= t[-1] - window
    if np.count_nonzero(last) < 3:
        raise MeasureError(
            f"the last {window:.4g} s hold {np.count_nonzero(last)} cycles, at least 3 needed")
    final = float(np.mean(amps[last]))
    if final < floor:
        raise NoOscillation(f"final amplitude {final * 1e3:.3g} mV is below {floor * 1e3:.3g} mV")
    if still is not None:
        before = (mids >= t[-1] - 2 * window) & ~last
        if np.count_nonzero(before) < 3:
            raise MeasureError(
                f"the window before the last holds {np.count_nonzero(before)} cycles, at least 3 needed")
        moved = abs(float(np.mean(amps[before])) / final - 1)
        if moved > still:
            raise MeasureError(
                f"the amplitude moves by {moved:.2%} over the last {window:.4g} s, more than {still:.2%}, "
                "so the record ends before it has settled")
    target = fraction * final
    for k in np.nonzero(mids >= t0)[0]:
        if amps[k] < target:
            continue
        if k == 0 or amps[k - 1] >= target:
            return float(max(mids[k] - t0, 0.0))
        m0, m1, a0, a1 = mids[k - 1], mids[k], amps[k - 1], amps[k]
        hit = m0 + (target - a0) * (m1 - m0) / (a1 - a0)
        return float(max(hit - t0, 0.0))
    raise MeasureError(
        f"the envelope never reaches {fraction:.0%} of its final {final * 1e3:.3g} mV after {t0:.4g} s")


def start_after(t, v, t0, edge, fraction=0.9, window=20e-9, floor=FLOOR, still=None):
    """Time from an edge at or after t0 until the envelope reaches the fraction of its final
    amplitude, looked for from t0, so that a record which gets there before the edge fails."""
    if edge < t0:
        raise MeasureError(f"the edge at {edge:.4g} s comes before the start at {t0:.4g} s")
    reach = settle_time(t, v, t0, fraction, window, floor, still)
    if t0 + reach < edge:
        raise MeasureError(f"the envelope reaches {fraction:.0%} of its final amplitude at {t0 + reach:.4g} s, "
                           f"before the edge at {edge:.4g} s")
    return t0 + reach - edge


def _positive(values, what):
    vals = [float(x) for x in values]
    if not vals:
        raise MeasureError(f"no {what} given")
    for x in vals:
        if not (math.isfinite(x) and x > 0):
            raise MeasureError(f"{what} {x} is not positive and finite")
    return vals


def spread_db(values):
    vals = _positive(values, "amplitude")
    return 20 * math.log10(max(vals) / min(vals))


def drop_db(edge, mid):
    e, m = _positive([edge, mid], "amplitude")
    return 20 * math.log10(m / e)


def least_slope(points):
    pts = []
    for p in points:
        try:
            x, y = (float(v) for v in p)
        except (TypeError, ValueError):
            raise MeasureError(f"{p!r} is not a pair of numbers") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasureError(f"point {p!r} is not finite")
        pts.append((x, y))
    if len(pts) < 2:
        raise MeasureError(f"{len(pts)} points, at least 2 needed for a slope")
    pts.sort()
    if any(b[0] == a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("two points share one abscissa")
    return min((b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(pts, pts[1:]))


def drift_pct(reading, settled):
    """How far a reading lies from the settled value, in percent of the settled value."""
    try:
        a, b = float(reading), float(settled)
    except (TypeError, ValueError):
        raise MeasureError(f"readings {reading!r} and {settled!r} are not numbers") from None
    if not (math.isfinite(a) and math.isfinite(b)) or a <= 0 or b <= 0:
        raise MeasureError(f"readings {a} and {b} must be positive and finite")
    return 100.0 * abs(a - b) / b


def window_readings(t, v, start, window, read, ref=None):
    """Readings of a waveform in back-to-back windows from start to the end of the record, each
    taken by read(t, v, window_start) on that window's samples, or by read(t, v, ref, window_start)
    where a reference waveform is given."""
    t, v = _wave(t, v)
    if ref is not None:
        _, ref = _wave(t, ref)
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"window {window} is not positive and finite")
    count = int(math.floor((t[-1] - start) / window * (1 + 1e-9)))
    if count < 2:
        raise MeasureError(f"the record from {start:.4g} s to {t[-1]:.4g} s holds {max(count, 0)} "
                           f"windows of {window:.4g} s, at least 2 needed")
    starts = start + window * np.arange(count)
    values = []
    for a in starts:
        inside = (t >= a) & (t <= a + window)
        if ref is None:
            values.append(float(read(t[inside], v[inside], a)))
        else:
            values.append(float(read(t[inside], v[inside], ref[inside], a)))
    return starts, np.array(values)


def cycle_mean(t, v, ref, start=0.0, floor=FLOOR):
    """Time average of v over the whole cycles of the reference after start, so that ripple at
    the reference's harmonics does not leave a partial period in the average."""
    t, v = _wave(t, v)
    _, ref = _wave(t, ref)
    edges = crossings(t, ref, 0.0, "rise")
    edges = edges[edges >= start]
    _check_oscillation(t, ref, start, floor, max(edges.size - 1, 0))
    a, b = edges[0], edges[-1]
    grid = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (b - a))


def settled_drift_pct(values, still_pct):
    """Worst drift of a run of readings against the last one, in percent of the last. The last
    two readings must agree within still_pct, or the record ends before the value has settled."""
    try:
        vals = _positive(values, "reading")
    except (TypeError, ValueError):
        raise MeasureError(f"readings {values!r} are not numbers") from None
    if len(vals) < 2:
        raise MeasureError(f"{len(vals)} readings, at least 2 needed")
    final = vals[-1]
    moving = drift_pct(vals[-2], final)
    if moving > still_pct:
        raise MeasureError(f"the last two readings differ by {moving:.3g}%, more than {still_pct:g}%, "
                           "so the record ends before the value has settled")
    return max(drift_pct(x, final) for x in vals)


def worst(values, key="max"):
    vals = [float(x) for x in values]
    if not vals:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(x) for x in vals):
        raise MeasureError(f"a value is not finite: {vals}")
    if key == "max":
        return max(vals)
    if key == "min":
        return min(vals)
    raise ValueError(f"key must be 'max' or 'min', not {key!r}")


def band_spread_db(t, v, f_low, f_high, start=0.0):
    """Spread of the per-cycle amplitude over the cycles whose frequency lies in the band, which the
    sweep must cross from below its lower edge to above its upper one."""
    t, v = _wave(t, v)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise NoOscillation(f"{max(edges.size - 1, 0)} whole cycles after {start:g} s")
    freqs = 1.0 / np.diff(edges)
    # a sweep that stops inside the band would leave out the cycles that it never reached
    if not (freqs.min() < f_low and freqs.max() > f_high):
        raise MeasureError(f"the frequency runs from {freqs.min():g} to {freqs.max():g} Hz "
                           f"and does not cross {f_low:g} to {f_high:g} Hz")
    amps = []
    for a, b, f in zip(edges[:-1], edges[1:], freqs):
        if f_low <= f <= f_high:
            seg = v[(t >= a) & (t <= b)]
            amps.append(0.5 * (seg.max() - seg.min()))
    if len(amps) < 3:
        raise MeasureError(f"{len(amps)} cycles between {f_low:g} and {f_high:g} Hz")
    return spread_db(amps)
