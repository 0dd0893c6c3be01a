import math
import re

import numpy as np

from .measure import MIN_CYCLES, MeasureError, NoOscillation, crossings

BOLTZMANN = 1.380649e-23
# the kit reads a fully-on device of this model as negative thermal noise
THICK_NFET = "sky130_fd_pr__nfet_g5v0d10v5"


class NoiseError(MeasureError):
    pass


def kelvin(celsius):
    return celsius + 273.15


def dbc(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise NoiseError(f"noise ratio {ratio} is not positive and finite")
    return 10 * math.log10(ratio)


def signal_power(amp, g_tank):
    return amp ** 2 * g_tank / 2


def loaded_q(g_tank, f0, l_tank):
    return 1 / (2 * math.pi * f0 * l_tank * g_tank)


def leeson(f_off, f0, r_tank, amp, q_loaded, noise_factor, temp_k):
    p_sig = signal_power(amp, 1 / r_tank)
    return 2 * noise_factor * BOLTZMANN * temp_k / p_sig * (f0 / (2 * q_loaded * f_off)) ** 2


def thermal(g, temp_k):
    return 4 * BOLTZMANN * temp_k * g


def coil_conductance(r_side, l_side, f0):
    r = 2 * r_side
    x = 2 * math.pi * f0 * 2 * l_side
    return r / (r ** 2 + x ** 2)


def tank_impedance(f_off, f0, l_tank):
    # the tank without loss, which the pair cancels
    return (2 * math.pi * f0) ** 2 * l_tank / (2 * 2 * math.pi * f_off)


def from_tank(s_i, f_off, f0, l_tank, amp, c=1.0):
    # current density at the tank, through harmonic c of the impulse sensitivity
    return c ** 2 * s_i * tank_impedance(f_off, f0, l_tank) ** 2 / amp ** 2


def from_tuning(s_f, f_off):
    # frequency density, narrowband fm
    return s_f / (2 * f_off ** 2)


def leg_density(s_f, k_i):
    # a tail current noise density from its frequency noise, through the tail sensitivity
    if not (math.isfinite(k_i) and k_i != 0):
        raise NoiseError(f"tail sensitivity {k_i} is zero or not finite")
    if not (math.isfinite(s_f) and s_f >= 0):
        raise NoiseError(f"frequency noise {s_f} is negative or not finite")
    return math.sqrt(s_f) / abs(k_i)


def pair_density(s_op, gm_op, tap, g_tank):
    # the pair holds the amplitude with G_m = 2 n G_T, not its small-signal gm
    return s_op * 2 * tap * g_tank / gm_op


def noise_factor(ratio, f_off, f0, l_tank, amp, g_tank, temp_k):
    return ratio / from_tank(thermal(g_tank, temp_k), f_off, f0, l_tank, amp)


def window(t, v, start):
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise NoOscillation(f"{max(edges.size - 1, 0)} whole cycles after {start:.4g} s, "
                            f"at least {MIN_CYCLES} needed")
    return float(edges[0]), float(edges[-1]), edges.size - 1


def _span(t, x, t0, t1):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1:
        raise NoiseError(f"time and value differ in shape: {t.shape} and {x.shape}")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise NoiseError(f"window {t0:.4g} to {t1:.4g} s lies outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return tt, xx


def average(t, x, t0, t1):
    tt, xx = _span(t, x, t0, t1)
    return float(np.trapezoid(xx, tt) / (t1 - t0))


def phasor(t, x, f, t0, t1, m=1):
    tt, xx = _span(t, x, t0, t1)
    turn = np.exp(-2j * np.pi * m * f * (tt - t0))
    return complex(2 * np.trapezoid(xx * turn, tt) / (t1 - t0))


def tank_conductance(t, v_p, v_n, i_p, i_n, f, t0, t1):
    # power that the pair's drains give the tank, against the fundamental
    ac_p = np.asarray(v_p) - average(t, v_p, t0, t1)
    ac_n = np.asarray(v_n) - average(t, v_n, t0, t1)
    power = -(average(t, ac_p * np.asarray(i_p), t0, t1) + average(t, ac_n * np.asarray(i_n), t0, t1))
    amp = abs(phasor(t, np.asarray(v_p) - np.asarray(v_n), f, t0, t1))
    return 2 * power / amp ** 2, amp


def steering(g_p, g_n):
    # differential share of a tail current step, from the pair's transconductances
    g_p = np.asarray(g_p, dtype=float)
    g_n = np.asarray(g_n, dtype=float)
    if np.any(g_p + g_n <= 0):
        raise NoiseError("the pair's transconductance falls to zero within the window")
    return (g_n - g_p) / (2 * (g_p + g_n))


def isf_harmonic(t, v_diff, s, f, t0, t1, m):
    # the tank's isf is the sine in quadrature with its voltage, here weighted by s
    theta = np.angle(phasor(t, v_diff, f, t0, t1))
    gamma = np.sin(2 * np.pi * f * (np.asarray(t) - t0) + theta)
    return abs(phasor(t, gamma * np.asarray(s), f, t0, t1, m))


def slopes(moves, shifts):
    # each run moves one bias, and a little of the others
    m = np.asarray(moves, dtype=float)
    f = np.asarray(shifts, dtype=float)
    if m.ndim != 2 or m.shape[0] != m.shape[1] or f.shape != (m.shape[0],):
        raise NoiseError(f"moves {m.shape} and shifts {f.shape} do not form a square system")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(f))):
        raise NoiseError("a bias move or a frequency shift is not finite")
    own = np.abs(np.diag(m))
    if np.any(own == 0):
        raise NoiseError("a run did not move its own bias")
    scaled = m / own[None, :]
    if np.linalg.cond(scaled) > 1e3:
        raise NoiseError("the bias moves are too close to one another to separate")
    return np.linalg.solve(m, f)


LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")
SUMMARY = ("onoise_spectrum", "onoise_total")


def read_values(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NoiseError(f"cannot read {path}: {e.strerror}") from None
    values = {}
    for n, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line:
            continue
        m = LINE.match(line)
        if not m:
            raise NoiseError(f"{path} line {n} is not 'name = value': {raw!r}")
        name, text = m.groups()
        try:
            x = float(text)
        except ValueError:
            raise NoiseError(f"{path} line {n} holds {text!r}, not a number") from None
        if name in values:
            raise NoiseError(f"{path} repeats {name}")
        values[name] = x
    if not values:
        raise NoiseError(f"{path} is empty")
    return values


def read_noise(path, frequency):
    values = read_values(path)
    for key in ("frequency", "onoise_spectrum"):
        if key not in values:
            raise NoiseError(f"{path} has no {key}")
    if not math.isclose(values["frequency"], frequency, rel_tol=1e-6):
        raise NoiseError(f"{path} is at {values['frequency']:.6g} Hz, not {frequency:.6g} Hz")
    return values


def device_totals(values):
    # a device's own entry holds the sum of the generators listed under it
    names = {k for k in values if k.startswith("onoise") and k not in SUMMARY}
    totals = {}
    for k in names:
        under = any(k[i] in "._" and k[:i] in names for i in range(len("onoise") + 1, len(k)))
        if not under:
            rest = k[len("onoise") + 1:]
            _, _, path = rest.partition(".")
            totals[path or rest] = values[k]
    if not totals:
        raise NoiseError("no device contributions in the noise output")
    return totals


def contributions(values, group_of, kept=("pair",)):
    sums, aside = {}, {}
    for path, x in device_totals(values).items():
        group = group_of(path)
        if group is None:
            continue
        if not math.isfinite(x) or x < 0:
            if THICK_NFET in path and group not in kept:
                aside[path] = x
                continue
            raise NoiseError(f"{path} reads {x} in the noise output")
        sums[group] = sums.get(group, 0.0) + x
    return sums, aside


def silent(values, instances):
    # instances whose devices add up to no noise at all
    totals = device_totals(values)
    out = []
    for inst in instances:
        mine = [x for path, x in totals.items() if path.startswith(inst + ".")]
        if not (mine and sum(mine) > 0):
            out.append(inst)
    return out


def _is_res(model):
    return model.startswith("sky130_fd_pr__res_")


def _other(nodes, node):
    # a MOS's drain and source are one another's mirror in an extracted netlist
    d, _, s = nodes[:3]
    return s if d == node else d if s == node else None


def tail_groups(instances, vss="vss", out="tail", into="isum", vdd="vdd", mode="mode"):
    # each output leg is a cascode on the tail node over its mirror devices and their source
    # resistors; the leg that owns a gate line no other chain shares is the one the mode switches
    mos = [(n, nodes, m) for n, nodes, m in instances if "fet" in m and len(nodes) >= 4]
    chains = {out: [], into: []}
    for top in (out, into):
        for name, nodes, _ in mos:
            inner = _other(nodes, top)
            if inner is None or inner == top or inner == vss:
                continue
            chains[top].append({"top": name, "inner": inner, "gates": {nodes[1]}, "top_gate": nodes[1]})
    for chain in chains[out] + chains[into]:
        below = [(n, _other(nodes, chain["inner"]), nodes[1]) for n, nodes, _ in mos
                 if n != chain["top"] and _other(nodes, chain["inner"]) not in (None, chain["inner"])]
        if not below and chain in chains[out]:
            raise NoiseError(f"the cascode {chain['top']} of the tail has no device under it")
        sources = {src for _, src, _ in below}
        chain["members"] = [chain["top"]] + [n for n, _, _ in below]
        chain["gates"] |= {g for _, _, g in below}
        chain["members"] += [n for n, nodes, m in instances if _is_res(m)
                             and set(nodes[:2]) & sources and set(nodes[:2]) - sources <= {vss}]
    legs = {}
    for chain in chains[out]:
        leg = legs.setdefault(chain["inner"], {"members": [], "gates": set(), "top_gates": set()})
        leg["members"] += chain["members"]
        leg["gates"] |= chain["gates"]
        leg["top_gates"].add(chain["top_gate"])
    legs = list(legs.values())
    if len(legs) != 2:
        raise NoiseError(f"the tail has {len(legs)} output legs on its {out} node, not 2")
    # the input unit is a diode, the device under its cascode has its gate on the input node
    inputs = set().union(*(c["gates"] for c in chains[into] if into in c["gates"] - {c["top_gate"]}))
    own = [i for i, leg in enumerate(legs) if leg["gates"] - legs[1 - i]["gates"] - inputs]
    if len(own) == 2:
        # both legs own a line, as when the input unit's cascode has its own; the mode leg's
        # cascode line is then the one that only devices switched from the mode input touch
        driven = {mode} | {x for _, nodes, _ in mos if nodes[1] == mode for x in (nodes[0], nodes[2])}
        driven -= {vss, vdd}

        def mode_only(leg):
            lines = leg["top_gates"]
            touching = [nodes[1] for _, nodes, _ in mos if {nodes[0], nodes[2]} & lines]
            return bool(touching) and set(touching) <= driven

        own = [i for i in own if mode_only(legs[i])]
    if len(own) != 1:
        raise NoiseError("no single output leg of the tail has a gate line of its own, "
                         "so the mode leg can't be told from the base leg")
    groups = {}
    for i, leg in enumerate(legs):
        for n in leg["members"]:
            groups[n] = "leg_mode" if i == own[0] else "leg_base"
    for name, _, _ in instances:
        groups.setdefault(name, "tail_in")
    return groups
