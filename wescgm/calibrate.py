import sys

from wescgm import trim
from wescgm.vco import MODES

# bank capacitance per side at each band code, from the tank bench at tt
STEPS_PF = [0.0, 0.121, 0.242, 0.363]
REF_BAND = 1
REF_SLOPE = 4
TOLERANCE_HZ = 3e6
ROUNDS = 6


def note(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def band(runner):
    vdd = runner.vdd
    runner.batch([(trim.REF_MODE, REF_BAND, REF_SLOPE, vt) for vt in (0.0, vdd)])

    def simulate(code, mode, vt):
        r = runner.one(mode, code, REF_SLOPE, vt)
        return r.f_hz if r.oscillates else 0

    def ends(code):
        runner.batch([(m, code, REF_SLOPE, vt) for m in MODES for vt in (0.0, vdd)])

    low = runner.one(trim.REF_MODE, REF_BAND, REF_SLOPE, 0.0)
    high = runner.one(trim.REF_MODE, REF_BAND, REF_SLOPE, vdd)
    if low.oscillates and high.oscillates:
        ends(trim.rank_codes(low.f_hz, high.f_hz, REF_BAND, STEPS_PF)[0])
    try:
        rec = trim.trim_band(simulate, REF_BAND, STEPS_PF, MODES, vdd)
        note(f"band code {rec.code} after {rec.simulations} simulations")
        return rec.code, True
    except trim.TrimError as e:
        note(str(e))
        if not (low.oscillates and high.oscillates):
            raise
        code = trim.rank_codes(low.f_hz, high.f_hz, REF_BAND, STEPS_PF)[0]
        note(f"measuring at the best predicted code {code}")
        return code, False


def _next_vt(readings, target):
    pts = sorted((r.point.vt, r.f_hz) for r in readings)
    below = [p for p in pts if p[1] < target]
    if not below:
        return None
    lo = below[-1]
    above = [p for p in pts if p[0] > lo[0] and p[1] >= target]
    if not above:
        return None
    hi = above[0]
    span = hi[0] - lo[0]
    if lo[1] <= 0:
        return lo[0] + 0.5 * span
    # interpolate in tank capacitance, 1/f squared
    c_lo, c_hi, c_t = lo[1] ** -2, hi[1] ** -2, target ** -2
    vt = lo[0] + (c_lo - c_t) / (c_lo - c_hi) * span
    return min(max(vt, lo[0] + 0.15 * span), hi[0] - 0.15 * span)


def find_vt(runner, targets, band, slope):
    vdd = runner.vdd
    runner.batch([(m, band, slope, vt) for m in {m for m, _ in targets} for vt in (0.0, vdd)])
    found = {}
    for _ in range(ROUNDS):
        wanted = []
        for mode, f in targets:
            if (mode, f) in found:
                continue
            have = runner.readings(band, slope, mode)
            near = [r for r in have if r.oscillates and abs(r.f_hz - f) <= TOLERANCE_HZ]
            if near:
                found[(mode, f)] = min(near, key=lambda r: abs(r.f_hz - f))
                continue
            vt = _next_vt(have, f)
            if vt is None:
                found[(mode, f)] = None
                continue
            wanted.append((mode, band, slope, vt))
        if not wanted:
            break
        runner.batch(wanted)
    for mode, f in targets:
        if (mode, f) not in found:
            have = [r for r in runner.readings(band, slope, mode) if r.oscillates]
            found[(mode, f)] = min(have, key=lambda r: abs(r.f_hz - f)) if have else None
    return found


def slope(runner, band):
    vdd = runner.vdd
    ref = runner.batch([("low", band, REF_SLOPE, vt) for vt in (0.0, vdd)])
    if not all(r.oscillates for r in ref):
        raise trim.TrimError(f"low mode at band code {band} does not oscillate at both VT ends")
    amps = tuple(r.tank_v for r in ref)
    other = 7 if amps[0] < amps[1] else 1
    alt = runner.batch([("low", band, other, vt) for vt in (0.0, vdd)])
    if not all(r.oscillates for r in alt):
        raise trim.TrimError(f"no oscillation at slope code {other}")
    code = trim.choose_slope({REF_SLOPE: amps, other: tuple(r.tank_v for r in alt)})
    note(f"slope code {code} from amplitudes {tuple(round(a, 4) for a in amps)} at S={REF_SLOPE} "
         f"and {tuple(round(r.tank_v, 4) for r in alt)} at S={other}, both VT ends")
    return code


def full(runner):
    b, covered = band(runner)
    s = slope(runner, b)
    return b, s, covered
