import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, measure, report, spice, trim  # noqa: E402
from wescgm.vco import ENABLE_WAIT, Point, Runner, coil_current, run  # noqa: E402

# en rises out of standby after the gate bias has settled from the operating point
ENABLE_AT = 10e-9
LONG = 1.5e-6
WINDOW = 50e-9
# the last two windows must agree within a tenth of the row's limit, or the run is too short
STILL_F_PCT = 0.01
STILL_TAIL_PCT = 0.1
FAILED = {"f_drift_pct": 99, "tail_drift_pct": 99}


def main():
    vdd = spice.corner().vdd
    runner = Runner(vdd, "enable")
    try:
        band, slope, _ = calibrate.full(runner)
    except trim.TrimError as e:
        report.fail(FAILED, str(e))
        return 0

    # high mode at the top of vt carries the largest tail and the c-gm's full share
    points = [Point(mode="high", band=band, slope=slope, vt=vdd, vdd=vdd, tstop=ENABLE_AT + LONG,
                    window=WINDOW, enable_at=ENABLE_AT)]
    readings = run(points, "enable", keep=True, workers=1)
    f_drifts, tail_drifts = [], []
    for r in readings:
        w = r.waves
        t = w["time"]
        tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
        tail = coil_current(w, vdd)
        first = ENABLE_AT + ENABLE_WAIT
        name = f"{r.point.mode} mode at VT = {r.point.vt:.2f} V"
        try:
            starts, f = measure.window_readings(t, tank, first, WINDOW, measure.frequency)
            _, amp = measure.window_readings(t, tank, first, WINDOW, measure.amplitude)
            # whole cycles only, since the tail carries a ripple at twice the frequency
            _, i = measure.window_readings(t, tail, first, WINDOW, measure.cycle_mean, tank)
            f_drifts.append(measure.settled_drift_pct(f, STILL_F_PCT))
            tail_drifts.append(measure.settled_drift_pct(i, STILL_TAIL_PCT))
        except measure.MeasureError as e:
            report.fail(FAILED, f"{name}: {e}")
            return 0
        for a, fa, aa, ia in zip(starts, f, amp, i):
            print(f"enable: {name}, {(a - ENABLE_AT) * 1e9:.0f} ns after en, {fa / 1e6:.3f} MHz, "
                  f"tank {aa:.4f} V, tail {ia * 1e3:.4f} mA", file=sys.stderr)
        print(f"enable: {name}, frequency drift {f_drifts[-1]:.4f}%, tail drift {tail_drifts[-1]:.3f}%",
              file=sys.stderr)
    report.figure("band_code", band)
    report.figure("slope_code", slope)
    report.figure("wait_ns", ENABLE_WAIT * 1e9)
    report.figure("f_drift_pct", measure.worst(f_drifts, "max"))
    report.figure("tail_drift_pct", measure.worst(tail_drifts, "max"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
