import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, report, spice, trim  # noqa: E402
from wescgm.vco import Point, Runner, run  # noqa: E402

OFF_TSTOP = 20e-9

FAILED = {"idd_high_ma": 99, "tail_ratio": 9, "tail_min_v": 0}


def main():
    vdd = spice.corner().vdd
    runner = Runner(vdd, "supply")
    try:
        band, slope, _ = calibrate.full(runner)
    except trim.TrimError as e:
        report.fail(FAILED, str(e))
        return 0

    vts = (0.0, 0.5 * vdd, vdd)
    low = runner.batch([("low", band, slope, vt) for vt in vts])
    high = runner.batch([("high", band, slope, vt) for vt in vts])
    # en held low for the whole run
    off = run([Point(mode="low", band=band, slope=slope, vt=0.0, vdd=vdd, tstop=OFF_TSTOP,
                     window=OFF_TSTOP / 2, enable_at=1.0)], "supply_off")[0]
    if not all(r.oscillates for r in low + high):
        print("supply: a point does not oscillate", file=sys.stderr)
    for r in low + high:
        print(f"point: {r.point.mode} VT {r.point.vt:.2f} V, supply {r.idd_a * 1e3:.2f} mA, "
              f"tail {r.tail_a * 1e3:.3f} mA, tail node {r.tail_min_v:.3f} V", file=sys.stderr)
    report.figure("band_code", band)
    report.figure("slope_code", slope)
    report.figure("idd_high_ma", max(r.idd_a for r in high) * 1e3)
    report.figure("idd_low_ma", max(r.idd_a for r in low) * 1e3)
    report.figure("tail_ratio", max(a.tail_a / b.tail_a for a, b in zip(low, high)))
    report.figure("tail_min_v", min(r.tail_min_v for r in high))
    report.figure("idd_en_low_ua", off.idd_a * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
