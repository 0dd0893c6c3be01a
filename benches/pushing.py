import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import report, spice  # noqa: E402
from wescgm.vco import Point, run  # noqa: E402

STEP = 0.05


def main():
    vdd = spice.corner().vdd
    points = [Point(mode="low", band=1, slope=4, vt=0.5 * vdd, vdd=vdd + d) for d in (-STEP, STEP)]
    down, up = run(points, "pushing")
    if not (down.oscillates and up.oscillates):
        report.fail({"mhz_per_v": 9999}, "no oscillation")
        return 0
    report.figure("mhz_per_v", abs(up.f_hz - down.f_hz) / (2 * STEP) / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
