import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import report, spice, stress  # noqa: E402
from wescgm.vco import LEVELS, MODES, ROOT, Point, run  # noqa: E402

OFF_TSTOP = 20e-9
# peaks are read off the samples, so half the benches' step
PEAK_STEP = 5e-12
TOP = ["xdut vdd 0 vt iref en mode b0 b1 s0 s1 s2 lop lon vco_analog"]


def main():
    vdd = spice.corner().vdd
    texts = [open(spice.netlist()).read()]
    texts += [open(os.path.join(ROOT, level)).read() for level in LEVELS]
    devices = stress.devices("\n".join(texts), TOP)
    saves = tuple(stress.save_list(devices))
    # band 0 at full slope swings widest, with every bank switch open
    points = [Point(mode=m, band=0, slope=7, vt=vt, vdd=vdd, saves=saves, step=PEAK_STEP)
              for m in MODES for vt in (0.0, vdd)]
    # en held low for the whole run, vt at 0 where the c-gm input sees the most
    points.append(Point(mode="low", band=0, slope=7, vt=0.0, vdd=vdd, saves=saves, step=PEAK_STEP,
                        tstop=OFF_TSTOP, window=OFF_TSTOP / 2, enable_at=1.0))
    worst, off = {}, {}
    for r in run(points, "stress", keep=True):
        into = off if r.point.enable_at is not None else worst
        for cls, found in stress.largest(devices, r.waves).items():
            for table in (worst, into):
                if cls not in table or found[0] > table[cls][0]:
                    table[cls] = found
    for cls, (volts, path, pair) in worst.items():
        print(f"largest {cls}: {volts:.3f} V on {path} between {pair}", file=sys.stderr)
    report.figure("thin_max_v", worst["thin"][0], 5)
    report.figure("thick_max_v", worst["thick"][0])
    report.figure("thin_en_low_v", off["thin"][0], 5)
    return 0


if __name__ == "__main__":
    sys.exit(main())
