import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, measure, report, spice, trim  # noqa: E402
from wescgm.vco import MODES, Runner  # noqa: E402

# printed when the part can't be trimmed, each on the failing side of its row
FAILED = {"f_low_mhz": 9999, "f_high_mhz": 0, "flat_db": 99, "lo_min_mv": 0, "drop_db": 99,
          "band_points": 0, "slope_min_mhz_per_v": -9999}
MID = 0.5 * (trim.F_LOW + trim.F_HIGH)


def main():
    vdd = spice.corner().vdd
    runner = Runner(vdd, "tune")
    try:
        band, slope, covered = calibrate.full(runner)
    except trim.TrimError as e:
        report.fail(FAILED, str(e))
        return 0

    targets = [(m, f) for m in MODES for f in (trim.F_LOW, MID, trim.F_HIGH)]
    found = calibrate.find_vt(runner, targets, band, slope)
    ends = {(m, vt): r for m in MODES for vt, r in
            zip((0.0, vdd), runner.batch([(m, band, slope, 0.0), (m, band, slope, vdd)]))}

    lows = [ends[(m, 0.0)] for m in MODES]
    highs = [ends[(m, vdd)] for m in MODES]
    f_low = 9999e6 if not all(r.oscillates for r in lows) else max(r.f_hz for r in lows)
    f_high = min(r.f_hz for r in highs)

    final = runner.readings(band, slope)
    tol = calibrate.TOLERANCE_HZ
    inband = [r.tank_v for r in final if r.point.mode == "low" and r.oscillates
              and trim.F_LOW - tol <= r.f_hz <= trim.F_HIGH + tol]
    missing = [k for k, r in found.items() if r is None or abs(r.f_hz - k[1]) > tol]
    if missing:
        print(f"tune: band points not reached: {missing}", file=sys.stderr)
    edges = [("low", f) for f in (trim.F_LOW, MID, trim.F_HIGH)]
    if any(k in missing for k in edges):
        flat = 99.0
    else:
        flat = measure.spread_db(inband)
    drops = [measure.drop_db(found[(m, trim.F_LOW)].tank_v, found[(m, MID)].tank_v)
             for m in MODES if (m, trim.F_LOW) not in missing and (m, MID) not in missing]
    drop = measure.worst(drops, "max") if len(drops) == len(MODES) else 99.0
    points = len(targets) - len(missing)
    lo_min = min((r.lo_v if r.oscillates else 0.0) for r in final)
    # least tuning slope between adjacent tune points, the worse mode (design review R14)
    slopes = []
    for m in MODES:
        pts = [(r.point.vt, r.f_hz / 1e6) for r in final if r.point.mode == m]
        if all(r.oscillates for r in final if r.point.mode == m):
            slopes.append(measure.least_slope(pts))
        else:
            slopes.append(-9999.0)
    slope_min = measure.worst(slopes, "min")

    for r in sorted(final, key=lambda r: (r.point.mode, r.point.vt)):
        print(f"point: {r.point.mode} VT {r.point.vt:.3f} V, {r.f_hz / 1e6:.1f} MHz, "
              f"tank {r.tank_v:.3f} V, LO {r.lo_v * 1e3:.0f} mV", file=sys.stderr)
    report.figure("band_code", band)
    report.figure("slope_code", slope)
    report.figure("band_covered", int(covered))
    report.figure("simulations", runner.count)
    report.figure("f_low_mhz", f_low / 1e6)
    report.figure("f_high_mhz", f_high / 1e6)
    report.figure("flat_db", flat)
    report.figure("lo_min_mv", lo_min * 1e3)
    report.figure("drop_db", drop)
    report.figure("band_points", points)
    report.figure("slope_min_mhz_per_v", slope_min)
    return 0


if __name__ == "__main__":
    sys.exit(main())
