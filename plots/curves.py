import csv
import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import report, spice  # noqa: E402
from wescgm.vco import MODES, Point, run  # noqa: E402

# every band code in each mode at the reference slope code, as the datasheet plots them
SLOPE = 4
STEPS = 19


def main():
    vdd = spice.corner().vdd
    vts = [round(vdd * k / (STEPS - 1), 4) for k in range(STEPS)]
    points = [Point(mode=m, band=b, slope=SLOPE, vt=vt, vdd=vdd)
              for m in MODES for b in range(4) for vt in vts]
    readings = run(points, "curve")
    path = os.path.join(spice.workdir(), "curves.csv")
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["mode", "band", "slope", "vt", "f_mhz", "tank_v", "lo_v"])
        for r in readings:
            p = r.point
            out.writerow([p.mode, p.band, p.slope, p.vt, f"{r.f_hz / 1e6:.3f}" if r.oscillates else "",
                          f"{r.tank_v:.4f}" if r.oscillates else "", f"{r.lo_v:.4f}" if r.oscillates else ""])
    report.figure("points", len(readings))
    report.figure("oscillating", sum(r.oscillates for r in readings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
