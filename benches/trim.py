import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, report, spice, trim  # noqa: E402
from wescgm.vco import Runner  # noqa: E402


def main():
    runner = Runner(spice.corner().vdd, "trim")
    try:
        band, covered = calibrate.band(runner)
    except trim.TrimError as e:
        report.fail({"band_covered": 0, "f_ref_low_mhz": 0, "f_ref_high_mhz": 0}, str(e))
        return 0
    # the reference runs, cached, so that a sample shows its own frequencies
    vdd = runner.vdd
    ref = runner.batch([(trim.REF_MODE, calibrate.REF_BAND, calibrate.REF_SLOPE, vt) for vt in (0.0, vdd)])
    for name, r in zip(("f_ref_low_mhz", "f_ref_high_mhz"), ref):
        report.figure(name, r.f_hz / 1e6 if r.oscillates else 0.0)
    report.figure("band_code", band)
    report.figure("band_covered", int(covered))
    report.figure("simulations", runner.count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
