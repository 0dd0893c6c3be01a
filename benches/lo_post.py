import os
import sys

sys.path.insert(0, os.getcwd())

from wescgm import ctrl, measure, report, spice, stress, vco  # noqa: E402

# the last 40 ns of a 360 ns run, after the start from enable has settled
WINDOW = 40e-9
# the clock that takes the codes falls at 21 ns, and the flops' own kicks die out by 22 ns
LOADED = 22e-9
TANK = ["v(xdut.xanalog.tp)", "v(xdut.xanalog.tn)"]
LO = ["v(lop)", "v(lon)"]
CODES = {pin: f"v(xdut.{pin}_r)" for pin in ctrl.OUTPUTS}


def main():
    vdd = spice.corner().vdd
    path = os.path.join(spice.workdir(), "waves.txt")
    w = measure.read_wrdata(path, TANK + LO + list(CODES.values()))
    t = w["time"]
    start = t[-1] - WINDOW
    last = t >= start

    # the registers' output stages, from the load to the end, enable and start included
    volts, net, side, when = stress.output_stage(t, {node: w[node] for node in CODES.values()},
                                                 vdd, LOADED)
    print(f"largest code stress: {volts:.7f} V on {net}, {side}, at {when * 1e9:.3f} ns",
          file=sys.stderr)
    # seven digits, so that 1 uV shows at the 1.98 V rating
    report.figure("code_stress_v", volts, 7)

    # the registers must hold the default codes that the deck loads
    held = {pin: ctrl.level(w[node][last], vdd) for pin, node in CODES.items()}
    if held != ctrl.RESET.bits():
        report.fail(vco.LO_FAILED, f"the registers hold {held}, not the default codes {ctrl.RESET.bits()}")
        return 0

    tank = w[TANK[0]] - w[TANK[1]]
    lo = w[LO[0]] - w[LO[1]]
    vco.report_lo(t, tank, lo, start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
