import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import measure, report, spice  # noqa: E402
from wescgm.vco import MODES, TSTOP, WINDOW, Point, run  # noqa: E402

# the default codes and VT of the lo bench, run ten times as long as a bench reads
LONG = 1.5e-6
FAILED = {"settle_pct": 99}


def main():
    vdd = spice.corner().vdd
    points = [Point(mode=m, band=1, slope=4, vt=round(0.5 * vdd, 4), vdd=vdd,
                    tstop=LONG, window=WINDOW) for m in MODES]
    # two long runs, side by side
    readings = run(points, "settle", keep=True, workers=len(points))
    drifts = []
    for r in readings:
        w = r.waves
        t = w["time"]
        tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
        early = t <= TSTOP
        try:
            f_bench = measure.frequency(t[early], tank[early], TSTOP - WINDOW)
            # the run's own reading covers its last window
            f_long = r.f_hz if r.oscillates else 0.0
            drift = measure.drift_pct(f_bench, f_long)
        except measure.MeasureError as e:
            report.fail(FAILED, f"{r.point.mode} mode: {e}")
            return 0
        print(f"settle: {r.point.mode} mode, {f_bench / 1e6:.3f} MHz at {TSTOP * 1e9:.0f} ns, "
              f"{f_long / 1e6:.3f} MHz at {LONG * 1e9:.0f} ns, {drift:.3f}%", file=sys.stderr)
        drifts.append(drift)
    report.figure("settle_pct", measure.worst(drifts, "max"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
