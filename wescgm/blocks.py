import os
import re
from dataclasses import dataclass

import numpy as np

from wescgm import measure, spice
from wescgm.vco import KICK_V, ROOT, STEP, TSTOP, WINDOW

WIRES = os.path.join(ROOT, "spice/vco_wires.spice")
MODES = ("low", "high")
# the tail node held inside the span where the cascoded tail is flat (tail_dc)
TAIL_V = 0.5
CV_START = 5e-9
CV_CYCLES = 8
MODEL_TSTOP = 22e-9
MODEL_CYCLES = 10


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class CorePoint:
    vt: float
    i_tail: float
    band: int


def _head(title):
    return [title, f".include {spice.header()}", f".include {spice.netlist()}"]


def _bits(band, vdd):
    return (vdd if band & 1 else 0.0), (vdd if band & 2 else 0.0)


def _tank(vdd, band, vt, i_tail, bits=None):
    b0, b1 = bits or _bits(band, vdd)
    return [
        f".include {WIRES}",
        f"vdd vdd 0 {vdd}",
        f"vvt vt 0 {vt}",
        f"vb0 b0 0 {b0}",
        f"vb1 b1 0 {b1}",
        f"ven en 0 {vdd}",
        "xg vdd 0 vg vb vbh vref vco_gbias",
        "* ideal tail current into the tail block's own shunt",
        f"itail tail 0 {i_tail}",
        "xct1 tail 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5",
        "xct2 tail 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5",
        "xct3 tail 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5",
        "xct4 tail 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5",
        "xcore tp tn tail gp gn vg vb vbh vt b0 b1 wp wn vdd 0 vco_core",
        "* well junctions, as in vco_analog",
        "xdwp 0 wp sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001",
        "xdwn 0 wn sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001",
        "* buffer with its reference share and the mixer load",
        "ibuf vdd ibuf 20u",
        "xbuf vdd 0 gp gn lop lon ibuf vco_buf",
        "xwires lop lon 0 vco_wires",
        "cload_p lop 0 200f",
        "cload_n lon 0 200f",
    ]


def core_deck(p, vdd):
    lines = _head(f"wescgm core transient vt {p.vt:.4f} itail {p.i_tail:.4g}")
    lines += _tank(vdd, p.band, p.vt, p.i_tail)
    lines += [
        "xcoil tp tn vdd vco_coil",
        f".ic v(tp)={vdd + KICK_V} v(tn)={vdd - KICK_V}",
        ".save v(tp) v(tn)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.4g} {TSTOP:.4g} 0 {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(tp) v(tn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_core(folder):
    w = measure.read_wrdata(os.path.join(folder, "waves.txt"), ["v(tp)", "v(tn)"])
    t = w["time"]
    tank = w["v(tp)"] - w["v(tn)"]
    start = TSTOP - WINDOW
    return measure.frequency(t, tank, start), measure.amplitude(t, tank, start)


def cv_deck(points, vdd, i_tail):
    """Tank driven differentially, its common mode free through the coil.

    One run per point (band, vt, amp, f0)."""
    if not points:
        raise BlockError("a C-V deck needs at least one point")
    band, vt, amp, f0 = points[0]
    lines = _head(f"wescgm core c-v at {i_tail:.4g} A")
    lines += [f".param vtp={vt:.6g} amp={amp:.6g} fd={f0:.6g} b0p=0 b1p=0"]
    lines += _tank(vdd, band, "{vtp}", i_tail, ("{b0p}", "{b1p}"))
    lines += [
        "* the coil carries the common mode only, both halves from cm to vdd",
        "xcoil cm cm vdd vco_coil",
        "vp tp cm dc 0 sin(0 {amp/2} {fd})",
        "vn tn cm dc 0 sin(0 {-amp/2} {fd})",
        ".save i(vp) i(vn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for k, (band, vt, amp, f0) in enumerate(points):
        b0, b1 = _bits(band, vdd)
        t1 = CV_START + CV_CYCLES / f0
        lines += [
            f"alterparam vtp={vt:.6g}",
            f"alterparam amp={amp:.6g}",
            f"alterparam fd={f0:.6g}",
            f"alterparam b0p={b0}",
            f"alterparam b1p={b1}",
            "reset",
            f"tran 5p {t1:.6g} {CV_START:.6g} 5p",
            f"wrdata cv{k:02d}.txt i(vp) i(vn)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_from_current(t, i_diff, amp, f0):
    """Capacitance per side from the differential drive current over whole cycles of a sine drive."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_diff, dtype=float)
    if t.size < 16 or t.shape != i.shape:
        raise measure.MeasureError(f"a C-V record of {t.size} points, at least 16 needed")
    if not (amp > 0 and f0 > 0):
        raise measure.MeasureError(f"drive of {amp} V at {f0} Hz")
    span = t[-1] - t[0]
    cycles = round(span * f0)
    if cycles < 1 or abs(span * f0 - cycles) > 0.02:
        raise measure.MeasureError(f"the record spans {span * f0:.3f} cycles, not a whole number")
    w = 2 * np.pi * f0
    q = np.trapezoid(i * np.cos(w * t), t)
    return float(2 * q / (amp * w * span))


def read_cv(folder, points):
    out = []
    for k, (_, _, amp, f0) in enumerate(points):
        d = measure.read_wrdata(os.path.join(folder, f"cv{k:02d}.txt"), ["i(vp)", "i(vn)"])
        out.append(cap_from_current(d["time"], d["i(vn)"] - d["i(vp)"], amp, f0))
    return out


def tail_deck(vdd, vts, slopes):
    """C-gm with its reference, gate bias and tail at DC, the tail node held, VT swept in each mode."""
    lines = _head("wescgm tail current against vt")
    lines += [
        f"vdd vdd 0 {vdd}",
        "* reference pin and logic drive impedances",
        "iref vdd iref 20u",
        "rref vdd iref 10meg",
        f"ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "vmode mode_src 0 0",
        "rmode mode_src mode 1k",
        "vs0 s0_src 0 0",
        "rs0 s0_src s0 1k",
        "vs1 s1_src 0 0",
        "rs1 s1_src s1 1k",
        "vs2 s2_src 0 0",
        "rs2 s2_src s2 1k",
        "vvt vt 0 0",
        "xg vdd 0 vg vb vbh vref vco_gbias",
        "xref vdd 0 iref en isum icgm ibuf itail ihold icas fast vco_ref",
        "xcgm vdd 0 vt vref icgm en s0 s1 s2 isum vco_cgm",
        "xtail vdd 0 isum itail ihold icas tail mode en fast vco_tail",
        f"vtail tail 0 {TAIL_V}",
        "* the buffer's sink diode",
        "xlb ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    step = (vts[-1] - vts[0]) / (len(vts) - 1)
    for mode in MODES:
        for s in slopes:
            lines += [
                f"alter vmode dc={vdd if mode == 'high' else 0.0}",
                f"alter vs0 dc={vdd if s & 1 else 0.0}",
                f"alter vs1 dc={vdd if s & 2 else 0.0}",
                f"alter vs2 dc={vdd if s & 4 else 0.0}",
                f"dc vvt {vts[0]:.6g} {vts[-1] + 0.01 * step:.6g} {step:.6g}",
                "let it_ma = -i(vtail)*1e3",
                f"wrdata tail_{mode}_s{s}.txt it_ma",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tail(folder, vts, slopes):
    out = {}
    for mode in MODES:
        for s in slopes:
            path = os.path.join(folder, f"tail_{mode}_s{s}.txt")
            d = measure.read_wrdata(path, ["it_ma"])
            v = next(iter(d.values()))
            if v.size != len(vts) or not np.allclose(v, vts, atol=1e-6):
                raise measure.MeasureError(f"{path} holds {v.size} VT points, not the {len(vts)} swept")
            out[(mode, s)] = d["it_ma"]
    return out


def model_card(name, params):
    return f".model {name} wescgm " + " ".join(f"{k}={v:.7g}" for k, v in params.items())


def model_deck(params, vdd, mode, band, slope, vts):
    """The fitted model in ngspice, one short transient per VT, frequency and amplitude measured."""
    lines = ["wescgm model at its fitted parameters", model_card("wescgm_fit", params)]
    pins = {"en": 1, "mode": mode == "high", "b0": band & 1, "b1": band & 2,
            "s0": slope & 1, "s1": slope & 2, "s2": slope & 4}
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append("vvt vt 0 0")
    lines += [f"v{p} {p} 0 {vdd if bit else 0.0}" for p, bit in pins.items()]
    lines += [
        "nvco vdd 0 vt en mode b0 b1 s0 s1 s2 outp outn wescgm_fit",
        "* mixer gate load",
        "cload_p outp 0 200f",
        "cload_n outn 0 200f",
        ".control",
        "set num_threads=1",
    ]
    for k, vt in enumerate(vts):
        lines += [
            f"alter vvt dc={vt:.6g}",
            f"tran 5p {MODEL_TSTOP:.4g} 0 5p",
            "let d = v(outp)-v(outn)",
            f"meas tran ta{k} when d=0 rise=2",
            f"meas tran tb{k} when d=0 rise={2 + MODEL_CYCLES}",
            f"meas tran hi{k} max d from=1n",
            f"meas tran lo{k} min d from=1n",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_VALUE = re.compile(r"^\s*(ta|tb|hi|lo)(\d+)\s*=\s*(\S+)", re.M)


def read_model(text, count):
    found = {}
    for kind, k, value in _VALUE.findall(text):
        try:
            found[(kind, int(k))] = float(value)
        except ValueError:
            raise measure.MeasureError(f"model run: {kind}{k} = {value!r} is not a number") from None
    out = []
    for k in range(count):
        missing = [kind for kind in ("ta", "tb", "hi", "lo") if (kind, k) not in found]
        if missing:
            raise measure.MeasureError(f"model run: point {k} has no {', '.join(missing)}")
        ta, tb, hi, lo = (found[(kind, k)] for kind in ("ta", "tb", "hi", "lo"))
        if not tb > ta > 0:
            raise measure.MeasureError(f"model run: point {k} crossings at {ta} and {tb} s")
        out.append((MODEL_CYCLES / (tb - ta), 0.5 * (hi - lo)))
    return out
