import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, measure, report, spice, trim  # noqa: E402
from wescgm.vco import Point, Runner, run  # noqa: E402

# enable rises after the gate bias has settled from the operating point
ENABLE_AT = 10e-9
# long enough that the lo amplitude has stopped moving, which the final amplitude needs
TSTOP = 800e-9
WINDOW = 40e-9
STILL = 0.005
FAILED = {"t90_ns": 9999}


def main():
    vdd = spice.corner().vdd
    runner = Runner(vdd, "trim")
    try:
        band, slope, _ = calibrate.full(runner)
    except trim.TrimError as e:
        report.fail(FAILED, str(e))
        return 0

    p = Point(mode="low", band=band, slope=slope, vt=0.0, vdd=vdd, tstop=TSTOP,
              window=WINDOW, enable_at=ENABLE_AT)
    r = run([p], "startup", keep=True)[0]
    w = r.waves
    lo = w["v(lop)"] - w["v(lon)"]
    try:
        t90 = measure.settle_time(w["time"], lo, ENABLE_AT, 0.9, WINDOW, still=STILL)
    except measure.MeasureError as e:
        report.fail(FAILED, str(e))
        return 0
    report.figure("band_code", band)
    report.figure("slope_code", slope)
    report.figure("tank_v", r.tank_v)
    report.figure("lo_mv", r.lo_v * 1e3)
    report.figure("t90_ns", t90 * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
