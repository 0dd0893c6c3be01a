import math
from dataclasses import dataclass, field

import numpy as np

L_SIDE = 12.5e-9
F_LOW = 740e6
F_HIGH = 830e6
REF_MODE = "low"
SLOPES = range(1, 8)


class TrimError(Exception):
    pass


@dataclass
class Trim:
    code: int
    points: dict = field(default_factory=dict)
    simulations: int = 0
    tried: list = field(default_factory=list)
    predicted: list = field(default_factory=list)


def _positive(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {x!r}") from None
    if not (math.isfinite(x) and x > 0):
        raise TrimError(f"{what} {x} is not positive and finite")
    return x


def cap_from_freq(f):
    f = _positive(f, "frequency")
    return 1.0 / ((2 * math.pi * f) ** 2 * L_SIDE)


def freq_from_cap(c):
    c = _positive(c, "capacitance")
    return 1.0 / (2 * math.pi * math.sqrt(L_SIDE * c))


def _steps(steps_pf, ref_code):
    if steps_pf is None:
        raise TrimError("no band steps given")
    steps = [float(s) for s in steps_pf]
    if not steps or not all(math.isfinite(s) for s in steps):
        raise TrimError(f"band steps {steps_pf} are empty or not finite")
    if any(b <= a for a, b in zip(steps, steps[1:])):
        raise TrimError(f"band steps {steps_pf} do not rise with the code")
    if ref_code not in range(len(steps)):
        raise TrimError(f"reference code {ref_code} is outside 0..{len(steps) - 1}")
    return steps


def predict(f_low, f_high, ref_code, steps_pf):
    steps = _steps(steps_pf, ref_code)
    c_low, c_high = cap_from_freq(f_low), cap_from_freq(f_high)
    out = []
    for s in steps:
        dc = (s - steps[ref_code]) * 1e-12
        out.append((freq_from_cap(c_low + dc), freq_from_cap(c_high + dc)))
    return out


def margin(f_low, f_high):
    return min(F_LOW - f_low, f_high - F_HIGH)


def rank_codes(f_low, f_high, ref_code, steps_pf):
    pred = predict(f_low, f_high, ref_code, steps_pf)
    return sorted(range(len(pred)), key=lambda b: -margin(*pred[b]))


def _mhz(f):
    return f"{f / 1e6:.1f}"


def trim_band(simulate, ref_code=1, steps_pf=None, modes=("low", "high"), supply=None):
    steps = _steps(steps_pf, ref_code)
    if supply is None:
        raise TrimError("no supply given for the upper VT end")
    supply = _positive(supply, "supply")
    if not modes:
        raise TrimError("no modes given")
    rec = Trim(code=-1)

    def sim(code, mode, vt):
        key = (code, mode, vt)
        if key not in rec.points:
            f = simulate(code, mode, vt)
            rec.simulations += 1
            if f is None or f == 0:
                raise TrimError(f"no oscillation at code {code}, mode {mode}, VT {vt:g} V")
            try:
                f = float(f)
            except (TypeError, ValueError):
                raise TrimError(f"code {code}, mode {mode}, VT {vt:g} V gave {f!r}") from None
            if not (math.isfinite(f) and f > 0):
                raise TrimError(f"code {code}, mode {mode}, VT {vt:g} V gave {f} Hz")
            rec.points[key] = f
        return rec.points[key]

    f_low = sim(ref_code, REF_MODE, 0.0)
    f_high = sim(ref_code, REF_MODE, supply)
    rec.predicted = predict(f_low, f_high, ref_code, steps)
    code = rank_codes(f_low, f_high, ref_code, steps)[0]

    def check(code):
        lows = [sim(code, m, 0.0) for m in modes]
        highs = [sim(code, m, supply) for m in modes]
        rec.tried.append(code)
        seen = ", ".join(f"{m} {_mhz(a)} to {_mhz(b)} MHz" for m, a, b in zip(modes, lows, highs))
        return max(lows) <= F_LOW, min(highs) >= F_HIGH, seen

    low_ok, high_ok, seen = check(code)
    if low_ok and high_ok:
        rec.code = code
        return rec
    if not low_ok and not high_ok:
        raise TrimError(f"code {code} misses both band ends ({seen}); no code covers "
                        f"{_mhz(F_LOW)} to {_mhz(F_HIGH)} MHz")
    first, first_seen = code, seen
    code = code + 1 if not low_ok else code - 1
    side = "low" if not low_ok else "high"
    if code not in range(len(steps)):
        raise TrimError(f"code {first} misses the {side} band end ({first_seen}) and code "
                        f"{code} is outside 0..{len(steps) - 1}")
    if code in rec.tried:
        raise TrimError(f"code {first} misses the {side} band end ({first_seen}) and code "
                        f"{code} was already tried")
    low_ok, high_ok, seen = check(code)
    if low_ok and high_ok:
        rec.code = code
        return rec
    raise TrimError(f"no code covers {_mhz(F_LOW)} to {_mhz(F_HIGH)} MHz: code {first} "
                    f"misses the {side} end ({first_seen}), code {code} gives {seen}")


def choose_slope(points):
    items = list(points.items()) if isinstance(points, dict) else list(points)
    if len(items) < 2:
        raise TrimError(f"{len(items)} slope codes measured, at least 2 needed")
    codes, diffs = [], []
    for s, pair in items:
        if s not in SLOPES:
            raise TrimError(f"slope code {s!r} is outside 1..7")
        try:
            a_low, a_high = pair
        except (TypeError, ValueError):
            raise TrimError(f"slope code {s}: {pair!r} is not a pair of amplitudes") from None
        a_low = _positive(a_low, f"amplitude at slope code {s}")
        a_high = _positive(a_high, f"amplitude at slope code {s}")
        codes.append(float(s))
        diffs.append(a_low - a_high)
    if len(set(codes)) < 2:
        raise TrimError(f"slope codes {sorted(set(codes))} are too few to fit a line")
    slope, offset = np.polyfit(codes, diffs, 1)
    return min(SLOPES, key=lambda s: (abs(offset + slope * s), s))
