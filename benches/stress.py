import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import report, spice, stress  # noqa: E402
from wescgm.vco import LEVELS, MODES, ROOT, WINDOW, Point, run, vt_pin_current  # noqa: E402

OFF_TSTOP = 20e-9
# en falls once the oscillation has settled, and the run follows it for 50 ns
FALL_AT = 150e-9
FALL_TSTOP = 200e-9
# en rises from standby, and the run follows it for 120 ns
RISE_AT = 5e-9
RISE_TSTOP = 125e-9
# peaks are read off the samples, so half the benches' step
PEAK_STEP = 5e-12
TOP = ["xdut vdd 0 vt iref en mode b0 b1 s0 s1 s2 lop lon vco_analog"]


def main():
    vdd = spice.corner().vdd
    texts = [open(spice.netlist()).read()]
    texts += [open(os.path.join(ROOT, level)).read() for level in LEVELS]
    devices = stress.devices("\n".join(texts), TOP)
    saves = tuple(stress.save_list(devices)) + ("v(vt)", "v(vt_src)")
    # band 0 at full slope swings widest, with every bank switch open
    # each settled run ends with en falling
    points = [Point(mode=m, band=0, slope=7, vt=vt, vdd=vdd, saves=saves, step=PEAK_STEP,
                    tstop=FALL_TSTOP, disable_at=FALL_AT)
              for m in MODES for vt in (0.0, vdd)]
    points += [Point(mode=m, band=0, slope=7, vt=vt, vdd=vdd, saves=saves, step=PEAK_STEP,
                     tstop=RISE_TSTOP, window=RISE_TSTOP / 2, enable_at=RISE_AT)
               for m in MODES for vt in (0.0, vdd)]
    # en held low for the whole run, vt at 0 where the c-gm input sees the most
    points.append(Point(mode="low", band=0, slope=7, vt=0.0, vdd=vdd, saves=saves, step=PEAK_STEP,
                        tstop=OFF_TSTOP, window=OFF_TSTOP / 2, enable_at=1.0))
    worst, off, edge = {}, {}, {}
    vt_out = []
    for r in run(points, "stress", keep=True):
        into = off if r.point.tstop == OFF_TSTOP else edge
        if r.point.disable_at is not None:
            # the wells rectify the 2 f0 ripple and push current out of the pin, most near vt = 0 in high mode
            vt_out.append((vt_pin_current(r.waves, FALL_AT - WINDOW, FALL_AT), r.point.name()))
        for cls, found in stress.largest(devices, r.waves).items():
            for table in (worst, into):
                if cls not in table or found[0] > table[cls][0]:
                    table[cls] = found
    for name, table in (("", worst), (" in the runs with an en edge", edge)):
        for cls, (volts, path, pair) in table.items():
            print(f"largest {cls}{name}: {volts:.3f} V on {path} between {pair}", file=sys.stderr)
    report.figure("thin_max_v", worst["thin"][0], 5)
    report.figure("thick_max_v", worst["thick"][0])
    report.figure("thin_en_low_v", off["thin"][0], 5)
    report.figure("thin_edge_v", edge["thin"][0], 5)
    amps, name = max(vt_out)
    print(f"largest current out of the vt pin: {amps * 1e6:.2f} ua at {name}", file=sys.stderr)
    report.figure("vt_out_ua", amps * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
