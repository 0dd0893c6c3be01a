import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import report, spice, stress  # noqa: E402
from wescgm.vco import LEVELS, MODES, ROOT, Point, run  # noqa: E402

TOP = ["xdut vdd 0 vt iref en mode b0 b1 s0 s1 s2 lop lon vco_analog"]


def main():
    vdd = spice.corner().vdd
    texts = [open(spice.netlist()).read()]
    texts += [open(os.path.join(ROOT, level)).read() for level in LEVELS]
    devices = stress.devices("\n".join(texts), TOP)
    saves = tuple(stress.save_list(devices))
    # band 0 at full slope swings widest, with every bank switch open
    points = [Point(mode=m, band=0, slope=7, vt=vt, vdd=vdd, saves=saves)
              for m in MODES for vt in (0.0, vdd)]
    worst = {}
    for r in run(points, "stress", keep=True):
        for cls, found in stress.largest(devices, r.waves).items():
            if cls not in worst or found[0] > worst[cls][0]:
                worst[cls] = found
    for cls, (volts, path, pair) in worst.items():
        print(f"largest {cls}: {volts:.3f} V on {path} between {pair}", file=sys.stderr)
    report.figure("thin_max_v", worst["thin"][0])
    report.figure("thick_max_v", worst["thick"][0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
