import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import measure, report, spice, trim  # noqa: E402

# the ramp starts at 30 ns, the first cycles are the kick settling
START = 30e-9


def spread(name):
    w = measure.read_wrdata(os.path.join(spice.workdir(), name),
                            ["v(xdut.tp)", "v(xdut.tn)", "v(vt)"])
    tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
    return measure.band_spread_db(w["time"], tank, trim.F_LOW, trim.F_HIGH, START)


def main():
    figures = {}
    for label, name in (("flat_off_db", "waves_off.txt"), ("flat_on_db", "waves_on.txt")):
        try:
            figures[label] = spread(name)
        except measure.MeasureError as e:
            print(f"{label}: {e}", file=sys.stderr)
            figures[label] = 99.0
    for label, value in figures.items():
        report.figure(label, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
