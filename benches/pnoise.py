import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from wescgm import calibrate, measure, pnoise, report, spice, stress, trim  # noqa: E402
from wescgm.vco import COIL_R, LEVELS, MODES, ROOT, Point, Runner, circuit, run  # noqa: E402

F_CARRIER = 800e6
F_OFF = 10e6
L_TANK = 2 * trim.L_SIDE
PAIR = "m" + pnoise.THICK_NFET
# bias moves for the tuning slopes, small against each bias
TAIL_STEP = 0.05
BIAS_STEP_A = 4e-6
VT_STEP = 0.02
MOVES = ("tail", "vb", "vbh", "vg", "vt")
BLOCKS = {"xcoil": None, "xbuf": "buffer", "xref": "ref", "xcgm": "cgm",
          "xdwp": "varbias", "xdwn": "varbias"}
# the tail current's own parts, whose sum is the part tail_dc
TAIL = ("leg_base", "leg_mode", "tail_in", "ref")
PARTS = ("coil", "loss", "pair", "buffer", "tail_2f0", "tail_dc", "cgm", "varbias", "gatebias",
         "other")
# printed when no estimate can be made, each on the failing side of its row
FAILED = {"pn_high_dbc": 0, "pn_low_dbc": 0, "pn_delta_db": -99}


def note(text):
    print(f"pnoise: {text}", file=sys.stderr, flush=True)


def _instances(sub):
    for tok in sub.body:
        plain = [t for t in tok if "=" not in t]
        if tok[0].startswith("x") and len(plain) >= 3:
            yield plain[0], plain[1:-1], plain[-1]


def netlist_map():
    texts = [open(spice.netlist()).read()]
    texts += [open(os.path.join(ROOT, level)).read() for level in LEVELS]
    subckts, _ = stress.parse("\n".join(texts))
    for name in ("vco_core", "vco_gbias", "vco_tail"):
        if name not in subckts:
            raise pnoise.NoiseError(f"the netlist has no {name}")
    core = list(_instances(subckts["vco_core"]))

    pair = {}
    for name, nodes, model in core:
        if model == pnoise.THICK_NFET and nodes[0] in ("tp", "tn") and nodes[2] == "tail":
            if nodes[0] in pair:
                raise pnoise.NoiseError(f"two pair devices on {nodes[0]}")
            pair[nodes[0]] = name
    if set(pair) != {"tp", "tn"}:
        raise pnoise.NoiseError(f"pair devices found on {sorted(pair)}, not on tp and tn")

    # varactor gates by their bias resistor, near gates also by their coupling capacitor
    caps = [set(nodes[:2]) for _, nodes, model in core if "cap_mim" in model]
    gates = {}
    for name, nodes, model in core:
        if not model.startswith("sky130_fd_pr__res_high_po"):
            continue
        for bias, group in (("vb", "a"), ("vbh", "b")):
            if bias not in nodes[:2]:
                continue
            node = nodes[1] if nodes[0] == bias else nodes[0]
            tank = {n for c in caps if node in c for n in c} & {"tp", "tn"}
            if len(tank) > 1:
                raise pnoise.NoiseError(f"varactor gate {node} couples to both tank nodes")
            side = {"tp": "p", "tn": "n"}[tank.pop()] if tank else "m"
            if (group, side) in gates:
                raise pnoise.NoiseError(f"two varactor gates of group {group}, side {side}")
            gates[(group, side)] = f"xdut.xcore.{node}"
    if len(gates) != 6:
        raise pnoise.NoiseError(f"found varactor gates {sorted(gates)}, not three a group")

    # bias resistors of the varactors and the pair, whose noise reaches the frequency
    resistors = {name for name, nodes, model in core if model.startswith("sky130_fd_pr__res_high_po")
                 and {"vb", "vbh", "vt", "vg"} & set(nodes[:2])}
    groups = {}
    for name, nodes, model in core:
        if name in pair.values():
            groups[name] = "pair"
        elif "vg" in nodes:
            groups[name] = "gatebias"
        elif {"vb", "vbh", "vt", "wp", "wn"} & set(nodes) or model == "sky130_fd_pr__pfet_g5v0d10v5":
            groups[name] = "varbias"
        else:
            groups[name] = "other"
    bias = {name: "gatebias" if {"vg", "vs_rep"} & set(nodes) else "varbias"
            for name, nodes, _ in _instances(subckts["vco_gbias"])}
    tail = pnoise.tail_groups(list(_instances(subckts["vco_tail"])))

    def group_of(path):
        parts = path.split(".")
        if parts[0] != "xdut" or len(parts) < 3:
            return None
        if parts[1] == "xcore":
            return groups.get(parts[2], "other")
        if parts[1] == "xgbias":
            return bias.get(parts[2], "varbias")
        if parts[1] == "xtail":
            return tail.get(parts[2], "tail_in")
        return BLOCKS.get(parts[1], "other")

    return pair, gates, resistors, group_of


def device(path, param):
    return f"@m.xdut.xcore.{path}.{PAIR}[{param}]"


def points(found, band, slope, vdd, pair):
    saves = tuple(device(pair[s], p) for s in ("tp", "tn") for p in ("gm", "id"))
    saves += ("v(xdut.gp)", "v(xdut.gn)", "v(xdut.vb)", "v(xdut.vbh)", "v(xdut.wp)", "v(xdut.wn)")
    out = []
    for mode in MODES:
        r = found[mode]
        vt = r.point.vt
        # the bench pushes a current into one bias node at a time
        step = {
            "base": ((), vt),
            "tail": ((f"imove xdut.tail 0 dc {TAIL_STEP * r.tail_a:.4e}",), vt),
            "vb": ((f"imove 0 xdut.vb dc {BIAS_STEP_A:.4e}",), vt),
            "vbh": ((f"imove 0 xdut.vbh dc {BIAS_STEP_A:.4e}",), vt),
            "vg": ((f"imove 0 xdut.vg dc {BIAS_STEP_A:.4e}",), vt),
            "vt": ((), round(vt + VT_STEP, 4)),
        }
        for key, (extra, v) in step.items():
            out.append(((mode, key), Point(mode=mode, band=band, slope=slope, vt=v, vdd=vdd,
                                           saves=saves, extra=extra)))
    return out


def operating(r, vdd):
    w = r.waves
    t = w["time"]
    tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
    t0, t1, cycles = pnoise.window(t, tank, r.point.tstop - r.point.window)
    f = cycles / (t1 - t0)
    coil = ((vdd - w["v(xdut.xcoil.mid_p)"]) + (vdd - w["v(xdut.xcoil.mid_n)"])) / COIL_R
    biases = [coil, w["v(xdut.vb)"], w["v(xdut.vbh)"], 0.5 * (w["v(xdut.gp)"] + w["v(xdut.gn)"]),
              0.5 * (w["v(xdut.wp)"] + w["v(xdut.wn)"])]
    return {"t": t, "tank": tank, "span": (t0, t1), "f": f,
            "bias": [pnoise.average(t, x, t0, t1) for x in biases]}


def carrier(r, op, pair):
    w = r.waves
    t = op["t"]
    t0, t1 = op["span"]
    f = op["f"]
    g_tank, amp = pnoise.tank_conductance(
        t, w["v(xdut.tp)"], w["v(xdut.tn)"], w[device(pair["tp"], "id")],
        w[device(pair["tn"], "id")], f, t0, t1)
    gate = abs(pnoise.phasor(t, w["v(xdut.gp)"] - w["v(xdut.gn)"], f, t0, t1))
    s = pnoise.steering(w[device(pair["tp"], "gm")], w[device(pair["tn"], "gm")])
    return {"g_tank": g_tank, "amp": amp, "tap": amp / gate,
            "c2": pnoise.isf_harmonic(t, op["tank"], s, f, t0, t1, 2),
            "hold": [pnoise.average(t, w[f"v(xdut.{n})"], t0, t1) for n in ("tp", "tn")],
            "tail_v": pnoise.average(t, w["v(xdut.tail)"], t0, t1)}


def noise_deck(p, hold, weights, f0, pair):
    lines = circuit(p) + [
        "* tank held at its mean level, so each pair device carries half the mean tail current",
        f"vhp xdut.tp 0 {hold[0]:.6f}",
        f"vhn xdut.tn 0 {hold[1]:.6f}",
        "* pair current into the tank, differential, and the tail current, both as volts",
        "hdp dif_p 0 vhp 0.5",
        "hdn dif dif_p vhn -0.5",
        "hsp sum_p 0 vhp 1",
        "hsn sum sum_p vhn 1",
        "* frequency deviation, each bias node through its own tuning slope",
    ]
    last = "0"
    for i, (node, k) in enumerate(weights):
        here = "fm" if i == len(weights) - 1 else f"fm{i}"
        lines.append(f"efm{i} {here} {last} {node} 0 {k:.6e}")
        last = here
    gms = " ".join(device(pair[s], "gm") for s in ("tp", "tn"))
    lines += [
        "* noise input, isolated",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "* klu has no noise analysis",
        ".option sparse",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "op",
        f"print {gms} v(xdut.tail) > op.txt",
        f"noise v(dif) vnin lin 1 {f0:.6e} {f0:.6e} 1",
        "print all > noise_f0.txt",
        f"noise v(sum) vnin lin 1 {2 * f0:.6e} {2 * f0:.6e} 1",
        "print all > noise_2f0.txt",
        f"noise v(fm) vnin lin 1 {F_OFF:.6e} {F_OFF:.6e} 1",
        "print all > noise_off.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def weights(k, gates):
    k_i, k_b, k_bh, k_g, k_w = k
    # by symmetry a near gate moves a quarter of its group, the shared far gates half
    out = [("sum", k_i)]
    for group, kg in (("a", k_b), ("b", k_bh)):
        out += [(gates[(group, "p")], kg / 4), (gates[(group, "n")], kg / 4),
                (gates[(group, "m")], kg / 2)]
    out += [("xdut.gp", k_g / 2), ("xdut.gn", k_g / 2), ("xdut.wp", k_w / 2), ("xdut.wn", k_w / 2)]
    return out


def estimate(mode, c, f0, folder, group_of, pair, resistors, temp_k):
    amp, g_tank = c["amp"], c["g_tank"]
    at_f0 = pnoise.read_noise(os.path.join(folder, "noise_f0.txt"), f0)
    at_2f0 = pnoise.read_noise(os.path.join(folder, "noise_2f0.txt"), 2 * f0)
    at_off = pnoise.read_noise(os.path.join(folder, "noise_off.txt"), F_OFF)
    op = pnoise.read_values(os.path.join(folder, "op.txt"))
    gms = [op.get(device(pair[s], "gm"), 0.0) for s in ("tp", "tn")]
    if not all(g > 0 for g in gms):
        raise pnoise.NoiseError(f"{mode} mode: the pair's gm at the mean bias reads {gms}")
    gm_op = float(np.mean(gms))
    note(f"{mode} mode: tail node at {op.get('v(xdut.tail)', float('nan')):.3f} V at the mean bias, "
         f"{c['tail_v']:.3f} V on average while oscillating")

    # the kit reads fully-on band switches and logic pulldowns as negative noise, so they are set
    # aside, and the band switches' loss stays in the measured tank conductance at 4kT G
    s0, aside0 = pnoise.contributions(at_f0, group_of)
    s2, aside2 = pnoise.contributions(at_2f0, group_of)
    sf, asidef = pnoise.contributions(at_off, group_of)
    for aside in (aside0, aside2, asidef):
        for path, x in aside.items():
            note(f"{mode} mode: {path} reads {x:.3g}, a fully-on switch, left out")

    # the poly resistors that bias the varactors and the pair must make noise
    quiet = pnoise.silent(at_off, [f"xdut.xcore.{name}" for name in sorted(resistors)])
    if quiet:
        raise pnoise.NoiseError(f"{mode} mode: bias resistors {', '.join(quiet)} read no noise "
                                f"in .noise")

    g_coil = pnoise.coil_conductance(COIL_R, trim.L_SIDE, f0)
    if g_tank <= g_coil:
        raise pnoise.NoiseError(f"{mode} mode: tank conductance {g_tank * 1e3:.3f} mS is not above "
                                f"the coil's {g_coil * 1e3:.3f} mS")

    def tank(s_i, c2=1.0):
        return pnoise.from_tank(s_i, F_OFF, f0, L_TANK, amp, c2)

    parts = {
        "coil": tank(pnoise.thermal(g_coil, temp_k)),
        "loss": tank(pnoise.thermal(g_tank - g_coil, temp_k)),
        "pair": tank(pnoise.pair_density(s0.get("pair", 0.0), gm_op, c["tap"], g_tank)),
        "buffer": tank(s0.get("buffer", 0.0)),
        "tail_2f0": tank(sum(s2.get(g, 0.0) for g in TAIL), c["c2"]),
        "tail_dc": pnoise.from_tuning(sum(sf.get(g, 0.0) for g in TAIL), F_OFF),
        "cgm": tank(s2.get("cgm", 0.0), c["c2"]) + pnoise.from_tuning(sf.get("cgm", 0.0), F_OFF),
        "varbias": pnoise.from_tuning(sf["varbias"], F_OFF),
        "gatebias": pnoise.from_tuning(sf["gatebias"], F_OFF),
        "other": pnoise.from_tuning(sum(sf.get(g, 0.0) for g in ("pair", "buffer", "other")), F_OFF),
    }
    if parts["pair"] <= 0:
        raise pnoise.NoiseError(f"{mode} mode: the pair reads no noise at the carrier")
    left = sum(x for g, x in s0.items() if g not in ("pair", "buffer"))
    note(f"{mode} mode: at the carrier the other devices read {left:.3g} A^2/Hz at the tank, "
         f"against {pnoise.thermal(g_tank - g_coil, temp_k):.3g} A^2/Hz from the tank's other loss "
         f"at 4kT G, which the estimate uses")
    total = sum(parts.values())
    factor = pnoise.noise_factor(total, F_OFF, f0, L_TANK, amp, g_tank, temp_k)
    tail = {g: sf.get(g, 0.0) for g in TAIL}
    return parts, total, factor, gm_op, tail


def main():
    corner = spice.corner()
    vdd = corner.vdd
    if corner.temp is None:
        report.fail(FAILED, "the corner gives no temperature")
        return 0
    temp_k = pnoise.kelvin(corner.temp)
    note("estimate from ngspice .noise at the mean bias and the transient amplitude, "
         "with no periodic noise analysis")

    runner = Runner(vdd, "pnoise")
    try:
        band, slope, _ = calibrate.full(runner)
    except trim.TrimError as e:
        report.fail(FAILED, str(e))
        return 0
    got = calibrate.find_vt(runner, [(m, F_CARRIER) for m in MODES], band, slope)
    found = {m: got[(m, F_CARRIER)] for m in MODES}
    for m, r in found.items():
        if r is None or abs(r.f_hz - F_CARRIER) > calibrate.TOLERANCE_HZ:
            report.fail(FAILED, f"{m} mode does not reach {F_CARRIER / 1e6:.0f} MHz "
                                f"at band code {band}, slope code {slope}")
            return 0

    try:
        pair, gates, resistors, group_of = netlist_map()
    except (pnoise.NoiseError, stress.NetlistError) as e:
        report.fail(FAILED, str(e))
        return 0

    batch = points(found, band, slope, vdd, pair)
    readings = dict(zip([key for key, _ in batch], run([p for _, p in batch], "pnoise", keep=True)))
    sims = runner.count + len(batch)

    try:
        ops = {key: operating(r, vdd) for key, r in readings.items()}
        carriers, slopes_ = {}, {}
        for m in MODES:
            base = ops[(m, "base")]
            carriers[m] = carrier(readings[(m, "base")], base, pair)
            moves = [np.subtract(ops[(m, key)]["bias"], base["bias"]) for key in MOVES]
            shifts = [ops[(m, key)]["f"] - base["f"] for key in MOVES]
            slopes_[m] = pnoise.slopes(moves, shifts)
    except measure.MeasureError as e:
        report.fail(FAILED, str(e))
        return 0

    jobs, folders = [], {}
    for m in MODES:
        folder = os.path.join(spice.workdir(), f"pnoise_noise_{m}")
        os.makedirs(folder, exist_ok=True)
        p = readings[(m, "base")].point
        deck = noise_deck(p, carriers[m]["hold"], weights(slopes_[m], gates), ops[(m, "base")]["f"],
                          pair)
        jobs.append((deck, "noise", folder))
        folders[m] = folder
    spice.run_many(jobs, workers=len(jobs))

    results = {}
    try:
        for m in MODES:
            results[m] = estimate(m, carriers[m], ops[(m, "base")]["f"], folders[m], group_of,
                                  pair, resistors, temp_k)
    except measure.MeasureError as e:
        report.fail(FAILED, str(e))
        return 0

    for m in MODES:
        parts = results[m][0]
        top = max(parts, key=parts.get)
        note(f"{m} mode: estimate {pnoise.dbc(results[m][1]):.1f} dBc/Hz at {F_OFF / 1e6:.0f} MHz, "
             f"largest part {top} at {pnoise.dbc(parts[top]):.1f} dBc/Hz")
    note(f"band code {band}, slope code {slope}, {sims} transients")
    report.figure("band_code", band)
    report.figure("slope_code", slope)
    for m in MODES:
        parts, total, factor, gm_op, tail = results[m]
        c = carriers[m]
        k_i, k_b, k_bh, k_g, k_w = slopes_[m]
        f0 = ops[(m, "base")]["f"]
        report.figure(f"pn_{m}_dbc", pnoise.dbc(total))
        for name in PARTS:
            report.figure(f"pn_{m}_{name}_dbc", pnoise.dbc(parts[name]))
        report.figure(f"f_{m}_mhz", f0 / 1e6, 6)
        report.figure(f"vt_{m}_v", found[m].point.vt)
        report.figure(f"amp_{m}_v", c["amp"])
        report.figure(f"gtank_{m}_ms", c["g_tank"] * 1e3)
        report.figure(f"q_{m}", pnoise.loaded_q(c["g_tank"], f0, L_TANK))
        report.figure(f"tap_{m}", c["tap"])
        report.figure(f"gm_{m}_ms", gm_op * 1e3)
        report.figure(f"c2_{m}", c["c2"])
        report.figure(f"nf_{m}_db", 10 * np.log10(factor))
        report.figure(f"ki_{m}_mhz_per_ma", k_i / 1e9)
        # the tail's parts at the offset, each leg also as a current density through K_I
        for g in TAIL:
            report.figure(f"pn_{m}_{g}_dbc", pnoise.dbc(pnoise.from_tuning(tail[g], F_OFF)))
        for g in ("leg_base", "leg_mode"):
            report.figure(f"in_{m}_{g}_pa", pnoise.leg_density(tail[g], k_i) * 1e12)
        report.figure(f"kin_legs_{m}_hz", (tail["leg_base"] + tail["leg_mode"]) ** 0.5)
        report.figure(f"kvt_{m}_mhz_per_v", (ops[(m, "vt")]["f"] - f0) / VT_STEP / 1e6)
        report.figure(f"kb_{m}_mhz_per_v", k_b / 1e6)
        report.figure(f"kbh_{m}_mhz_per_v", k_bh / 1e6)
        report.figure(f"kg_{m}_mhz_per_v", k_g / 1e6)
        report.figure(f"kw_{m}_mhz_per_v", k_w / 1e6)
    report.figure("pn_delta_db", pnoise.dbc(results["low"][1]) - pnoise.dbc(results["high"][1]))
    report.figure("simulations", sims)
    return 0


if __name__ == "__main__":
    sys.exit(main())
