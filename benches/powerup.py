import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from wescgm import measure, report, spice  # noqa: E402
from wescgm.vco import ENABLE_WAIT, Point, run  # noqa: E402

# the codes that vco_ctrl holds after reset, before any trim
BAND, SLOPE, MODE = 1, 4, "low"
RAMP = 5e-9
SOON = 25e-9
# the wait from VDD up to EN that the datasheet states
WAIT = 2e-6
# the amplitude overshoots by up to 30% and settles over some 2 us after it starts
SETTLED = 3e-6
LONG = 1.5e-6
WINDOW = 40e-9
STILL = 0.005
DRIFT_WINDOW = 50e-9
STILL_F_PCT = 0.01
FAILED = {"t90_on_ns": 9999, "t90_soon_ns": 9999, "vdd_t90_ns": 9999, "t90_wait_ns": 9999,
          "f_drift_pct": 99}


def main():
    vdd = spice.corner().vdd
    cases = {"on": None, "soon": RAMP + SOON, "wait": RAMP + WAIT}
    points = [Point(mode=MODE, band=BAND, slope=SLOPE, vt=0.0, vdd=vdd, ramp=RAMP, enable_at=en,
                    tstop=RAMP + max(SETTLED, WAIT + LONG), window=WINDOW) for en in cases.values()]
    # side by side, since one after another they took over 30 minutes on an idle machine
    readings = run(points, "powerup", keep=True, workers=len(points))
    # from vdd up, each record read after its own en edge
    t90 = {}
    for (case, en), r in zip(cases.items(), readings):
        w = r.waves
        t = w["time"]
        lo = w["v(lop)"] - w["v(lon)"]
        edge = RAMP if en is None else en
        try:
            t90[case] = measure.start_after(t, lo, RAMP, edge, 0.9, WINDOW, still=STILL) + edge - RAMP
        except measure.MeasureError as e:
            report.fail(FAILED, f"en {case}: {e}")
            return 0
        for at in (100e-9, 200e-9, 400e-9, 600e-9, 800e-9, 1e-6, 1.5e-6, 2e-6, 3e-6):
            if RAMP + at > t[-1]:
                break
            near = (t > RAMP + at - 3e-9) & (t <= RAMP + at)
            print(f"powerup: en {case}, {at * 1e9:.0f} ns after vdd, lo {np.ptp(lo[near]) / 2 * 1e3:.1f} mV, "
                  f"supply {-w['i(vdd)'][near].mean() * 1e3:.3f} mA", file=sys.stderr)
        print(f"powerup: en {case}, lo at 90% {t90[case] * 1e9:.1f} ns after vdd, "
              f"{(t90[case] + RAMP - edge) * 1e9:.1f} ns after en", file=sys.stderr)

    w = readings[2].waves
    t = w["time"]
    tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
    first = RAMP + WAIT + ENABLE_WAIT
    try:
        starts, f = measure.window_readings(t, tank, first, DRIFT_WINDOW, measure.frequency)
        drift = measure.settled_drift_pct(f, STILL_F_PCT)
    except measure.MeasureError as e:
        report.fail(FAILED, f"en wait: {e}")
        return 0
    for a, fa in zip(starts, f):
        print(f"powerup: en wait, {(a - RAMP - WAIT) * 1e9:.0f} ns after en, {fa / 1e6:.3f} MHz", file=sys.stderr)
    report.figure("wait_ns", WAIT * 1e9)
    report.figure("t90_on_ns", t90["on"] * 1e9)
    report.figure("t90_soon_ns", t90["soon"] * 1e9)
    report.figure("vdd_t90_ns", measure.worst([t90["on"], t90["soon"]], "max") * 1e9)
    report.figure("t90_wait_ns", (t90["wait"] - WAIT) * 1e9)
    report.figure("f_drift_pct", drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
